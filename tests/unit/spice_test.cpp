#include "netlist/flat.h"
#include "netlist/spice.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace poram::netlist;

namespace {

std::string cases(const std::string& name)
{
    return std::string(PORAM_SOURCE_DIR) + "/tests/cases/netlist/" + name;
}

std::string error_of(const std::string& path)
{
    try {
        read_spice(path);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}  // namespace

TEST(Spice, ReadsGoodNetlist)
{
    const Netlist netlist = read_spice(cases("good.sp"));
    EXPECT_EQ(netlist.order, (std::vector<std::string>{"inverter", "buffer"}));

    const Subckt& buffer = netlist.subckt("buffer");
    EXPECT_EQ(buffer.ports, (std::vector<std::string>{"din0[0]", "din0[1]", "dout0[0]", "dout0[1]", "vccd1", "vssd1"}));
    EXPECT_EQ(buffer.pin_info.at("din0[1]"), 'I');
    EXPECT_EQ(buffer.pin_info.at("dout0[0]"), 'O');
    EXPECT_EQ(buffer.pin_info.at("vssd1"), 'G');

    // continuation after a comment line
    ASSERT_EQ(buffer.instances.size(), 2u);
    const Instance& second = buffer.instances[1];
    EXPECT_EQ(second.master, "inverter");
    EXPECT_EQ(second.nodes, (std::vector<std::string>{"din0[1]", "dout0[1]", "vccd1", "vssd1"}));

    const Subckt& inverter = netlist.subckt("inverter");
    ASSERT_EQ(inverter.instances.size(), 2u);
    const Instance& pullup = inverter.instances[1];
    EXPECT_EQ(pullup.nodes.size(), 4u);
    EXPECT_EQ(pullup.params, (std::vector<std::pair<std::string, std::string>>{{"w", "0.42"}, {"l", "0.15"}, {"m", "2"}}));
}

TEST(Spice, FlattenMapsPassToLatch)
{
    const Flat flat = flatten(read_spice(cases("good.sp")), "buffer");
    ASSERT_EQ(flat.devices.size(), 4u);
    EXPECT_EQ(flat.power, flat.net(0, "vccd1"));
    EXPECT_EQ(flat.ground, flat.net(0, "vssd1"));

    int pullups = 0;
    for (const Device& device : flat.devices) {
        EXPECT_NE(device.model, "sky130_fd_pr__special_pfet_pass");
        if (device.name != "X1")
            continue;
        ++pullups;
        EXPECT_EQ(device.model, "sky130_fd_pr__special_pfet_latch");
        EXPECT_EQ(device.multiplier, 2);
        EXPECT_EQ(device.params.size(), 2u);
    }
    EXPECT_EQ(pullups, 2);
}

TEST(Spice, ParsesNumbersWithSuffixes)
{
    EXPECT_DOUBLE_EQ(parse_number("1u"), 1e-6);
    EXPECT_DOUBLE_EQ(parse_number("0.15"), 0.15);
    EXPECT_DOUBLE_EQ(parse_number("2meg"), 2e6);
    EXPECT_DOUBLE_EQ(parse_number("10f"), 1e-14);
    EXPECT_THROW(parse_number("0.4.2"), Error);
    EXPECT_THROW(parse_number("wide"), Error);
}

TEST(Spice, UnterminatedSubcktNamesFileAndLine)
{
    const std::string path = cases("unterminated.sp");
    const std::string message = error_of(path);
    EXPECT_TRUE(contains(message, path + ":1:")) << message;
    EXPECT_TRUE(contains(message, "inverter")) << message;
}

TEST(Spice, UnknownSubcktNamesFileAndLine)
{
    const std::string path = cases("unknown_subckt.sp");
    const std::string message = error_of(path);
    EXPECT_TRUE(contains(message, path + ":2:")) << message;
    EXPECT_TRUE(contains(message, "missing_cell")) << message;
}

TEST(Spice, BadWidthNamesFileAndLine)
{
    const std::string path = cases("bad_width.sp");
    const std::string message = error_of(path);
    EXPECT_TRUE(contains(message, path + ":3:")) << message;
    EXPECT_TRUE(contains(message, "0.8.4")) << message;
}

TEST(Spice, NodeCountMismatchNamesFileAndLine)
{
    const std::string path = cases("node_count.sp");
    const std::string message = error_of(path);
    EXPECT_TRUE(contains(message, path + ":7:")) << message;
    EXPECT_TRUE(contains(message, "Xbit0")) << message;
}

TEST(Spice, MissingFileNamesPath)
{
    const std::string path = cases("absent.sp");
    const std::string message = error_of(path);
    EXPECT_TRUE(contains(message, path)) << message;
}

TEST(Spice, NodeNamesIgnoreCase)
{
    // The kit's dff arrays call VDD, GND and CLK what their own ports name vdd, gnd and clk
    const Netlist netlist = parse_spice(".SUBCKT inv A Z VDD GND\n"
                                        "X1 Z A GND GND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15\n"
                                        "X2 Z A VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=0.15\n"
                                        ".ENDS\n"
                                        ".SUBCKT top in out vdd gnd\n"
                                        "Xinv in out VDD GND inv\n"
                                        ".ENDS\n",
                                        "inline");
    const Flat flat = flatten(netlist, "top");
    ASSERT_EQ(flat.devices.size(), 2u);
    EXPECT_EQ(flat.devices[0].nets[2], flat.ground);
    EXPECT_EQ(flat.devices[1].nets[2], flat.power);
    EXPECT_EQ(flat.net_names.size(), 4u);
}

TEST(Spice, SubcircuitInstanceWithParametersFails)
{
    // m on a primitive multiplies it; on a subcircuit instance it would be lost, so it must fail
    const std::string cells = ".SUBCKT inv A Z VDD GND\n"
                              "X1 Z A GND GND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2\n"
                              ".ENDS\n";
    const Netlist good = parse_spice(cells + ".SUBCKT top in out vdd gnd\nXinv in out vdd gnd inv\n.ENDS\n", "inline");
    EXPECT_EQ(flatten(good, "top").devices.at(0).multiplier, 2);
    const Netlist bad = parse_spice(cells + ".SUBCKT top in out vdd gnd\nXinv in out vdd gnd inv m=4\n.ENDS\n", "inline");
    EXPECT_THROW(flatten(bad, "top"), Error);
}

TEST(Spice, IncludeInsideSubcircuitNamesFileAndLine)
{
    try {
        parse_spice(".SUBCKT top a\n.include \"cells.sp\"\nX1 a a a a sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ENDS\n", "inline.sp");
        FAIL() << "an .include inside a subcircuit was accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("inline.sp:2"), std::string::npos) << error.what();
    }
}
