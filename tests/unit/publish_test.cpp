#include "compare/publish.h"
#include "netlist/cut.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

using namespace poram;

namespace {

std::string slurp(const std::string& path)
{
    std::ifstream stream(path);
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

}  // namespace

TEST(Publish, PendingRowMatchesWholeKeyOnly)
{
    const std::string pending = "# comment\nmacro:liberty:tt_025C_1v80/present  withheld, median 40 percent\nother:row  reason\n";
    EXPECT_TRUE(compare::pending_has(pending, "macro:liberty:tt_025C_1v80/present"));
    EXPECT_FALSE(compare::pending_has(pending, "macro:liberty:tt_025C_1v80"));
    EXPECT_FALSE(compare::pending_has(pending, "macro:liberty:ss_100C_1v60/present"));
    EXPECT_FALSE(compare::pending_has("", "other:row"));
}

TEST(Publish, VerilogDelaysFromTheSecondGridPoint)
{
    // published.lib is in ps; its second slew and load hold 2629 ps (dout0 rise), 3315, 3430 and 3314 ps
    const std::string cases = std::string(PORAM_SOURCE_DIR) + "/tests/cases/liberty/";
    EXPECT_EQ(compare::verilog_view("{rise0} {fall0} {rise1} {fall1} {corner}", {cases + "published.lib"}), "2.629 3.315 3.43 3.314 published");
    EXPECT_THROW(compare::verilog_view("{rise0}", {}), std::runtime_error);
    EXPECT_THROW(compare::verilog_view("{rise0}", {cases + "ours.lib"}), std::runtime_error);  // 1 x 4 tables, no dout1 return to 0
}

TEST(Publish, SignoffStartMatchesTheCut)
{
    // The configuration's start map names every live cell of the cut with its start level
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr);
    auto spice = netlist::read_spice(std::string(pdk_root) + "/sky130A/libs.ref/sky130_sram_macros/spice/sky130_sram_1kbyte_1rw1r_8x1024_8.spice");
    auto cut = netlist::cut_macro(netlist::flatten(spice, "sky130_sram_1kbyte_1rw1r_8x1024_8"), netlist::CutOptions{});

    const std::string config = slurp(std::string(PORAM_SOURCE_DIR) + "/signoff/sky130_sram_1kbyte_1rw1r_8x1024_8.toml");
    std::smatch line;
    ASSERT_TRUE(std::regex_search(config, line, std::regex(R"(\nstart = \{([^}]*)\})")));
    std::map<std::string, std::string> start;
    const std::string entries = line[1];
    const std::regex pair(R"((\w+) = \"(\w+)\")");
    for (std::sregex_iterator entry(entries.begin(), entries.end(), pair), end; entry != end; ++entry)
        start[(*entry)[1]] = (*entry)[2];
    ASSERT_EQ(start.size(), cut.state.size());
    for (const auto& node : cut.state)
        EXPECT_EQ(start[node.net], node.level ? "vdd" : "0") << node.net;
}
