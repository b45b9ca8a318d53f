#include "liberty/liberty.h"
#include "measure/flow.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>

using namespace poram;

namespace {

const char* macro = "sky130_sram_1kbyte_1rw1r_8x1024_8";

measure::Setup setup()
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root)
        throw std::runtime_error("PDK_ROOT is not set");
    measure::Setup result;
    result.pdk_root = pdk_root;
    result.macro = macro;
    result.decks = std::string(PORAM_SOURCE_DIR) + "/decks";
    return result;
}

// A library whose dout tables rise by 1 ns a slew step and 0.1 ns a load step, and whose pins are all 2 fF
std::string library_file(const std::string& folder)
{
    auto model = measure::build_model(setup(), measure::corner("ss_100C_1v60"), [] {
        measure::Measured measured;
        measured.corner = "ss_100C_1v60";
        measured.slews_ns = {0.00125, 0.005, 0.04};
        measured.loads_pf = {0.0017225, 0.00689, 0.02756};
        std::vector<std::vector<double>> table(3, std::vector<double>(3));
        for (int slew = 0; slew < 3; ++slew)
            for (int load = 0; load < 3; ++load)
                table[slew][load] = 2 + slew + 0.1 * load;
        measured.rise_delay = measured.rise_transition = measured.fall_delay = measured.fall_transition = {table, table};
        for (const char* bus : {"din0[0]", "addr0[0]", "addr1[0]", "wmask0[0]", "csb0", "csb1", "web0", "clk0", "clk1"})
            measured.capacitance_pf[bus] = 0.002;
        return measured;
    }());
    std::string path = folder + "/bench.lib";
    std::ofstream(path) << liberty::write_library(model);
    return path;
}

std::pair<double, double> bounds_of(const std::string& toml, const std::string& name)
{
    std::smatch match;
    std::regex row("name = \"" + name + "\"\\nfigure = \"[^\"]+\"\\nmin = (\\S+)\\nmax = (\\S+)\\n");
    if (!std::regex_search(toml, match, row))
        throw std::runtime_error("no row " + name);
    return {std::stod(match[1]), std::stod(match[2])};
}

}  // namespace

TEST(Bench, RowsHoldTheLibraryValues)
{
    std::string folder = testing::TempDir();
    auto bench = measure::signoff_bench(setup(), measure::corner("ss_100C_1v60"), library_file(folder), folder);

    // Grid point: slew 0.005 ns, load 0.00689 pF holds 2 + 1 + 0.1 = 3.1 ns; 5 percent is 0.155 ns
    auto grid = bounds_of(bench.spec_toml, "read_ss_100C_1v60_grid.rise_delay_0_3_grid");
    EXPECT_NEAR(grid.first, 2.945e-9, 1e-15);
    EXPECT_NEAR(grid.second, 3.255e-9, 1e-15);

    // Between: slew 0.0225 ns (half way to 0.04), load 0.017225 pF (half way to 0.02756): 2 + 1.5 + 0.15 = 3.65 ns
    auto between = bounds_of(bench.spec_toml, "read_ss_100C_1v60_between.fall_transition_1_7_between");
    EXPECT_NEAR(between.first, 3.65e-9 * 0.95, 1e-15);
    EXPECT_NEAR(between.second, 3.65e-9 * 1.05, 1e-15);

    // Capacitance: 2 fF within a factor of 1.35
    auto capacitance = bounds_of(bench.spec_toml, "capacitance_ss_100C_1v60.capacitance_0");
    EXPECT_NEAR(capacitance.first, 2e-15 / 1.35, 1e-21);
    EXPECT_NEAR(capacitance.second, 2e-15 * 1.35, 1e-21);

    // Last point: slew 0.04, load 0.02756 holds 2 + 2 + 0.2 = 4.2 ns; the last interval's middle 2 + 1.5 + 0.15 = 3.65 ns
    EXPECT_NEAR(bounds_of(bench.spec_toml, "read_ss_100C_1v60_corner.rise_delay_1_0_corner").first, 4.2e-9 * 0.95, 1e-15);
    EXPECT_NEAR(bounds_of(bench.spec_toml, "read_ss_100C_1v60_last.rise_delay_1_0_last").second, 3.65e-9 * 1.05, 1e-15);

    // The read of 0 stays under 10 percent of 1.6 V
    EXPECT_NEAR(bounds_of(bench.spec_toml, "read_ss_100C_1v60_grid.zero_peak_0_0_grid").second, 0.16, 1e-12);

    // The decks measure what the rows name, each bit at the point's own load
    ASSERT_EQ(bench.decks.size(), 5u);
    const std::string& grid_deck = bench.decks[0].second;
    const std::string& between_deck = bench.decks[1].second;
    EXPECT_EQ(bench.decks[0].first, "read_ss_100C_1v60_grid");
    EXPECT_NE(grid_deck.find("meas tran rise_delay_0_3_grid "), std::string::npos);
    EXPECT_NE(between_deck.find("alter cload1_7 = 1.7225e-14"), std::string::npos);
    EXPECT_NE(bench.decks[4].second.find("print capacitance_0"), std::string::npos);
    EXPECT_EQ(grid_deck.find(".include"), std::string::npos);

    // Thresholds of the library's header at 1.6 V: delays at 0.8 V, slews from 0.16 V to 1.44 V
    EXPECT_NE(grid_deck.find("meas tran rise_delay_0_0_grid trig v(clk0) val=0.8 "), std::string::npos);
    EXPECT_NE(grid_deck.find("meas tran rise_transition_0_0_grid trig v(dout0[0]) val=0.16 "), std::string::npos);
    EXPECT_NE(grid_deck.find("targ v(dout0[0]) val=1.44 "), std::string::npos);
}

TEST(Bench, SmallTablesThrow)
{
    std::string folder = testing::TempDir();
    std::string path = folder + "/small.lib";
    std::ofstream(path) << std::ifstream(std::string(PORAM_SOURCE_DIR) + "/tests/cases/liberty/published.lib").rdbuf();
    EXPECT_THROW(measure::signoff_bench(setup(), measure::corner("ss_100C_1v60"), path, folder), measure::Error);
}
