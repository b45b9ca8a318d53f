#include "liberty/liberty.h"

#include <gtest/gtest.h>

#include <fstream>
#include <functional>

using namespace poram::liberty;

namespace {

const std::string shipped =
    "/opt/pdk/sky130A/libs.ref/sky130_sram_macros/lib/sky130_sram_1kbyte_1rw1r_8x1024_8_TT_1p8V_25C.lib";

std::string cases(const std::string& name)
{
    return std::string(PORAM_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

const Arc& arc_of(const Library& library, const std::string& pin, const std::string& timing_type)
{
    for (const Arc& arc : library.arcs)
        if (arc.pin == pin && arc.timing_type == timing_type)
            return arc;
    throw Error("no arc " + pin + " " + timing_type);
}

// Not a plane: the twist v11 - v10 - v01 + v00 of the first cell is 7 - 2 - 3 + 1 = 3.
Table grid()
{
    Table table;
    table.name = "cell_rise";
    table.index_1 = {1, 2, 4};
    table.index_2 = {10, 20, 40};
    table.values = {{1, 3, 8}, {2, 7, 9}, {5, 6, 15}};
    return table;
}

Model small_model()
{
    Model model;
    model.header = read_header(shipped);
    model.library_name = "poram_small_lib";
    model.cell = "poram_small";
    model.area = 1234.5;
    model.address_width = 10;
    model.word_width = 8;
    model.slew_index_ns = {0.01, 0.1};
    model.load_index_pf = {0.002, 0.02};
    model.bus_types = {{"data", 8, 7, 0}, {"addr", 10, 9, 0}};
    model.pg_pins = {{"vccd1", "VCCD1", "primary_power"}, {"vssd1", "VSSD1", "primary_ground"}};

    InputPin din{"din0", "data", 0.0069, false, "addr0", "clk0", 0};
    InputPin addr{"addr0", "addr", 0.007, false, "", "", 0.04};
    InputPin clk{"clk0", "", 0.0071, true, "", "", 0};
    model.inputs = {din, addr, clk};

    OutputPin dout{"dout0", "data", "addr0", 0.03, 0.002, {}};
    dout.arcs.push_back({"clk0", "falling_edge", "non_unate", "cell_rise", "rise_transition",
                         {{0.41, 0.52}, {0.43, 0.55}}, {{0.011, 0.032}, {0.013, 0.034}}});
    dout.arcs.push_back({"clk0", "rising_edge", "non_unate", "cell_fall", "fall_transition",
                         {{0.61, 0.72}, {0.63, 0.75}}, {{0.021, 0.042}, {0.023, 0.044}}});
    model.outputs = {dout};
    return model;
}

Library written_and_read(const Model& model, const std::string& name)
{
    const std::string path = ::testing::TempDir() + name;
    std::ofstream(path) << write_library(model);
    return read_library(path);
}

}  // namespace

// HEADER
TEST(LibertyHeader, ReadsShippedMacro)
{
    const Header header = read_header(shipped);
    EXPECT_EQ(header.library_name, "sky130_sram_1kbyte_1rw1r_8x1024_8_TT_1p8V_25C_lib");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.capacitive_load_name, "pF");
    EXPECT_DOUBLE_EQ(header.time_scale(), 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_scale(), 1e-12);
    EXPECT_EQ(header.operating_conditions, "OC");
    EXPECT_DOUBLE_EQ(header.voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.temperature, 25);
    EXPECT_DOUBLE_EQ(header.threshold("input_threshold_pct_rise"), 50);
    EXPECT_DOUBLE_EQ(header.threshold("slew_lower_threshold_pct_fall"), 10);
    EXPECT_DOUBLE_EQ(header.threshold("slew_upper_threshold_pct_rise"), 90);
    ASSERT_EQ(header.voltage_map.size(), 2u);
    EXPECT_EQ(header.voltage_map[0].first, "VCCD1");
    EXPECT_DOUBLE_EQ(header.voltage_map[0].second, 1.8);
}

TEST(LibertyHeader, ReadsPicosecondsAndFemtofarads)
{
    const Header header = read_header(cases("ours.lib"));
    EXPECT_EQ(header.time_unit, "1ps");
    EXPECT_EQ(header.capacitive_load_name, "ff");
    EXPECT_EQ(header.current_unit, "1uA");
    EXPECT_DOUBLE_EQ(header.time_scale(), 1e-12);
    EXPECT_DOUBLE_EQ(header.capacitance_scale(), 1e-15);
    EXPECT_EQ(header.operating_conditions, "typical");
    EXPECT_DOUBLE_EQ(header.threshold("slew_lower_threshold_pct_rise"), 20);
}

TEST(LibertyHeader, ScalesUnits)
{
    Header header;
    header.time_unit = "100ps";
    header.capacitive_load_scale = 10;
    header.capacitive_load_name = "fF";
    EXPECT_DOUBLE_EQ(header.time_scale(), 1e-10);
    EXPECT_DOUBLE_EQ(header.capacitance_scale(), 1e-14);

    header.time_unit = "1xs";
    EXPECT_THROW(header.time_scale(), Error);
    header.capacitive_load_name = "nokit";
    EXPECT_THROW(header.capacitance_scale(), Error);
    EXPECT_THROW(header.threshold("input_threshold_pct_rise"), Error);
}

// LIBRARY
TEST(LibertyLibrary, ReadsShippedArcs)
{
    const Library library = read_library(shipped);
    EXPECT_EQ(library.cell, "sky130_sram_1kbyte_1rw1r_8x1024_8");
    EXPECT_DOUBLE_EQ(library.area, 203273.238);
    EXPECT_DOUBLE_EQ(library.capacitance.at("din0"), 0.006889999999999999);
    EXPECT_DOUBLE_EQ(library.capacitance.at("clk0"), 0.006889999999999999);

    const Arc& read = arc_of(library, "dout0", "falling_edge");
    EXPECT_EQ(read.related_pin, "clk0");
    EXPECT_EQ(read.timing_sense, "non_unate");
    const Table* delay = read.table("cell_rise");
    ASSERT_NE(delay, nullptr);
    EXPECT_EQ(delay->template_name, "CELL_TABLE");
    EXPECT_EQ(delay->index_1, (std::vector<double>{0.00125, 0.005, 0.04}));
    ASSERT_EQ(delay->index_2.size(), 3u);
    EXPECT_DOUBLE_EQ(delay->index_2[2], 0.027559999999999998);
    EXPECT_DOUBLE_EQ(delay->values[1][2], 0.508);

    const Arc& pulse = arc_of(library, "clk0", "min_pulse_width");
    ASSERT_NE(pulse.table("rise_constraint"), nullptr);
    EXPECT_DOUBLE_EQ(pulse.table("rise_constraint")->at(0.3, 0.3), 0.9405);
    EXPECT_EQ(arc_of(library, "addr1", "setup_rising").related_pin, "clk1");
}

TEST(LibertyLibrary, ParsesCommentsAndContinuations)
{
    const Group root = parse_text("/* block\n comment */ library(a){ // line comment\n"
                                  "  index_1(\"1, \\\n 2\") ;\n  area : 3\n  pin(q[3:0]){ }\n}\n",
                                  "inline");
    const Group& library = *root.group("library");
    EXPECT_EQ(library.line, 2);
    EXPECT_EQ(library.attribute("index_1")->values[0].text, "1,  2");
    EXPECT_EQ(library.attribute("area")->values[0].text, "3");
    EXPECT_EQ(library.group("pin")->names[0].text, "q[3:0]");
}

// GARBLED INPUT
TEST(LibertyGarbled, MissingFileFails)
{
    EXPECT_NE(error_of([] { read_library(cases("absent.lib")); }).find("absent.lib"), std::string::npos);
}

TEST(LibertyGarbled, UnterminatedGroupFails)
{
    EXPECT_NE(error_of([] { read_library(cases("unterminated.lib")); }).find("unterminated.lib:1:"),
              std::string::npos);
}

TEST(LibertyGarbled, UnparsedValuesFail)
{
    const std::string message = error_of([] { read_library(cases("bad_values.lib")); });
    EXPECT_NE(message.find("bad_values.lib:26:"), std::string::npos) << message;
    EXPECT_NE(message.find("0.8x"), std::string::npos) << message;
}

TEST(LibertyGarbled, MissingThresholdFails)
{
    const std::string message = error_of([] { read_header(cases("no_threshold.lib")); });
    EXPECT_NE(message.find("no_threshold.lib:1:"), std::string::npos) << message;
    EXPECT_NE(message.find("slew_upper_threshold_pct_rise"), std::string::npos) << message;
}

TEST(LibertyGarbled, UnparsedLineFails)
{
    const std::string message = error_of([] { parse_text("library(a){\n  not liberty at all\n}\n", "inline"); });
    EXPECT_NE(message.find("inline:2:"), std::string::npos) << message;
}

// TABLE INTERPOLATION
TEST(LibertyTable, InterpolatesOffGrid)
{
    // t = (1.5 - 1) / 1 = 0.5, u = (15 - 10) / 10 = 0.5: (1 + 2 + 3 + 7) / 4 = 3.25
    EXPECT_DOUBLE_EQ(grid().at(1.5, 15), 3.25);
}

TEST(LibertyTable, InterpolatesLastInterval)
{
    // t = (3.5 - 2) / 2 = 0.75, u = (25 - 20) / 20 = 0.25:
    // 0.25 * 0.75 * 7 + 0.75 * 0.75 * 6 + 0.25 * 0.25 * 9 + 0.75 * 0.25 * 15 = 1.3125 + 3.375 + 0.5625 + 2.8125
    EXPECT_DOUBLE_EQ(grid().at(3.5, 25), 8.0625);
}

TEST(LibertyTable, HitsGridPoint)
{
    EXPECT_DOUBLE_EQ(grid().at(2, 20), 7);
}

TEST(LibertyTable, ExtrapolatesOutside)
{
    // t = (5 - 2) / 2 = 1.5, u = (50 - 20) / 20 = 1.5:
    // 0.25 * 7 - 0.75 * 6 - 0.75 * 9 + 2.25 * 15 = 1.75 - 4.5 - 6.75 + 33.75
    EXPECT_DOUBLE_EQ(grid().at(5, 50), 24.25);
    // t = (0 - 1) / 1 = -1, u = 0: 2 * 1 - 1 * 2
    EXPECT_DOUBLE_EQ(grid().at(0, 10), 0);
}

TEST(LibertyTable, HandlesSingleRowsAndColumns)
{
    Table row{"cell_rise", "", {0.5}, {10, 20, 40}, {{1, 3, 8}}};
    // 3 + (30 - 20) / 20 * (8 - 3)
    EXPECT_DOUBLE_EQ(row.at(99, 30), 5.5);
    Table column{"cell_rise", "", {1, 2, 4}, {10}, {{1}, {2}, {5}}};
    // 2 + (3 - 2) / 2 * (5 - 2)
    EXPECT_DOUBLE_EQ(column.at(3, -7), 3.5);
    Table single{"cell_rise", "scalar", {}, {}, {{4}}};
    EXPECT_DOUBLE_EQ(single.at(1, 1), 4);
}

// WRITER
TEST(LibertyWriter, RoundTrips)
{
    const Model model = small_model();
    const std::string text = write_library(model);
    EXPECT_EQ(text.find("internal_power"), std::string::npos);
    EXPECT_EQ(text.find("cell_leakage_power"), std::string::npos);
    EXPECT_EQ(text.find("constraint"), std::string::npos);
    EXPECT_NE(text.find("pin(din0[7:0])"), std::string::npos);

    const Library library = written_and_read(model, "round_trip.lib");
    EXPECT_EQ(library.header.library_name, "poram_small_lib");
    EXPECT_EQ(library.header.time_unit, "1ns");
    EXPECT_EQ(library.header.current_unit, "1mA");
    EXPECT_EQ(library.header.capacitive_load_name, "pF");
    EXPECT_EQ(library.header.operating_conditions, "OC");
    EXPECT_DOUBLE_EQ(library.header.voltage, 1.8);
    EXPECT_EQ(library.header.thresholds, model.header.thresholds);
    EXPECT_EQ(library.header.voltage_map, model.header.voltage_map);
    EXPECT_EQ(library.cell, "poram_small");
    EXPECT_DOUBLE_EQ(library.area, 1234.5);
    EXPECT_DOUBLE_EQ(library.capacitance.at("din0"), 0.0069);
    EXPECT_DOUBLE_EQ(library.capacitance.at("clk0"), 0.0071);

    ASSERT_EQ(library.arcs.size(), 2u);
    const Arc& rise = arc_of(library, "dout0", "rising_edge");
    EXPECT_EQ(rise.related_pin, "clk0");
    const Table* delay = rise.table("cell_fall");
    ASSERT_NE(delay, nullptr);
    EXPECT_EQ(delay->index_1, model.slew_index_ns);
    EXPECT_EQ(delay->index_2, model.load_index_pf);
    EXPECT_EQ(delay->values, model.outputs[0].arcs[1].delay_ns);
    ASSERT_NE(rise.table("fall_transition"), nullptr);
    EXPECT_EQ(rise.table("fall_transition")->values, model.outputs[0].arcs[1].transition_ns);
}

TEST(LibertyWriter, WritesHeaderUnits)
{
    Model model = small_model();
    model.header.capacitive_load_name = "ff";
    model.header.time_unit = "1ps";
    const Library library = written_and_read(model, "femtofarads.lib");
    EXPECT_DOUBLE_EQ(library.capacitance.at("din0"), 6.9);
    EXPECT_DOUBLE_EQ(library.capacitance.at("clk0"), 7.1);
    const Table* delay = arc_of(library, "dout0", "falling_edge").table("cell_rise");
    ASSERT_NE(delay, nullptr);
    EXPECT_DOUBLE_EQ(delay->index_1[1], 100);
    EXPECT_DOUBLE_EQ(delay->index_2[1], 20);
    EXPECT_DOUBLE_EQ(delay->values[1][0], 430);
}

TEST(LibertyWriter, RefusesTableOffIndex)
{
    Model model = small_model();
    model.outputs[0].arcs[0].delay_ns.pop_back();
    EXPECT_THROW(write_library(model), Error);
}
