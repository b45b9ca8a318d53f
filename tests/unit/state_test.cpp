#include "netlist/state.h"

#include "netlist/flat.h"
#include "netlist/spice.h"

#include <gtest/gtest.h>

#include <map>
#include <string>
#include <vector>

using namespace poram::netlist;

namespace {

Flat flat_of(const std::string& text, const std::string& top)
{
    return flatten(parse_spice(text, top + ".sp"), top);
}

std::vector<int> settled(const Flat& flat, const std::map<std::string, int>& levels)
{
    std::map<int, int> seeds = {{flat.power, 1}, {flat.ground, 0}};
    for (const auto& [name, level] : levels)
        seeds[flat.net(0, name)] = level;
    return settle(flat, seeds);
}

const std::string chain = R"(.SUBCKT chain in out vdd gnd
Xn1 a in gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xn2 b a gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xn3 out b gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xp3 out b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
)";

const std::string nand = R"(.SUBCKT nand A B Z vdd gnd
Xpa Z A vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xpb Z B vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xna Z A mid gnd sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
Xnb mid B gnd gnd sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ENDS
)";

}  // namespace

TEST(Settle, InverterChainBothWays)
{
    const Flat flat = flat_of(chain, "chain");
    for (int input : {0, 1}) {
        const auto level = settled(flat, {{"in", input}});
        EXPECT_EQ(level[flat.net(0, "a")], 1 - input) << "in " << input;
        EXPECT_EQ(level[flat.net(0, "b")], input) << "in " << input;
        EXPECT_EQ(level[flat.net(0, "out")], 1 - input) << "in " << input;
    }
}

TEST(Settle, NandWithOneInputLowIsHigh)
{
    const Flat flat = flat_of(nand, "nand");
    for (const auto& inputs : {std::map<std::string, int>{{"A", 0}, {"B", 1}}, std::map<std::string, int>{{"A", 1}, {"B", 0}}}) {
        const auto level = settled(flat, inputs);
        EXPECT_EQ(level[flat.net(0, "Z")], 1) << "A " << inputs.at("A");
    }
    EXPECT_EQ(settled(flat, {{"A", 1}, {"B", 1}})[flat.net(0, "Z")], 0);
}

TEST(Settle, UnreachedNetStaysUnknown)
{
    const Flat flat = flat_of(R"(.SUBCKT pass in out enable vdd gnd
Xpass out enable in gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
)",
                              "pass");
    const auto level = settled(flat, {{"in", 1}, {"enable", 0}});
    EXPECT_EQ(level[flat.net(0, "out")], unknown);
}

TEST(Settle, NetReachedByBothLevelsStaysUnknown)
{
    const Flat flat = flat_of(R"(.SUBCKT fight pull push out vdd gnd
Xup out pull vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xdown out push gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xnext far out gnd gnd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
)",
                              "fight");
    const auto level = settled(flat, {{"pull", 0}, {"push", 1}});
    EXPECT_EQ(level[flat.net(0, "out")], unknown);
    EXPECT_EQ(level[flat.net(0, "far")], unknown);
}
