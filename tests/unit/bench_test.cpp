#include "liberty/liberty.h"
#include "measure/flow.h"

#include <gtest/gtest.h>

#include <cmath>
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

// Tables that rise by 1 ns a slew step and 0.1 ns a load step. Port 0 after a read of 0 with port 1
// idle is 0.5 ns slower than every other history, and after a read of 1 with port 1 reading its slew
// is 0.4 ns larger; the return to 0 after a write is 0.3 ns earlier.
measure::Measured measured()
{
    measure::Measured result;
    result.corner = "ss_100C_1v60";
    result.slews_ns = {0.00125, 0.005, 0.04};
    result.loads_pf = {0.0017225, 0.00689, 0.02756};
    measure::Grid table(3, std::vector<double>(3));
    for (int slew = 0; slew < 3; ++slew)
        for (int load = 0; load < 3; ++load)
            table[slew][load] = 2 + slew + 0.1 * load;
    auto shifted = [&](double by) {
        measure::Grid values = table;
        for (auto& row : values)
            for (double& value : row)
                value += by;
        return values;
    };
    result.histories.resize(2);
    for (const auto& read : measure::histories(measure::read_sequence())) {
        measure::HistoryTables tables{read.name, table, table, table, table};
        if (read.port == 0 && read.name == "zero_idle")
            tables.rise_delay = shifted(0.5);
        if (read.port == 0 && read.name == "one_read")
            tables.rise_transition = shifted(0.4);
        if (read.port == 0 && read.name == "write_idle")
            tables.fall_delay = shifted(-0.3);
        result.histories[read.port].push_back(tables);
    }
    for (const char* bus : {"din0[0]", "addr0[0]", "addr1[0]", "wmask0[0]", "csb0", "csb1", "web0", "clk0", "clk1"})
        result.capacitance_pf[bus] = 0.002;
    return result;
}

std::string library_file(const std::string& folder)
{
    auto model = measure::build_model(setup(), measure::corner("ss_100C_1v60"), measured());
    std::string path = folder + "/bench.lib";
    std::ofstream(path) << liberty::write_library(model);
    return path;
}

// Lower and upper bound of a row; a bound that the row does not have is NaN
std::pair<double, double> bounds_of(const std::string& toml, const std::string& name)
{
    const std::string start = "name = \"" + name + "\"\n";
    const size_t at = toml.find(start);
    if (at == std::string::npos)
        throw std::runtime_error("no row " + name);
    const std::string row = toml.substr(at, toml.find("[[spec]]", at) - at);
    std::smatch match;
    double low = std::nan(""), high = std::nan("");
    if (std::regex_search(row, match, std::regex("\nmin = (\\S+)\n")))
        low = std::stod(match[1]);
    if (std::regex_search(row, match, std::regex("\nmax = (\\S+)\n")))
        high = std::stod(match[1]);
    return {low, high};
}

int rows(const std::string& toml)
{
    int found = 0;
    for (size_t at = toml.find("[[spec]]"); at != std::string::npos; at = toml.find("[[spec]]", at + 1))
        ++found;
    return found;
}

}  // namespace

TEST(Bench, RowsHoldTheLibraryValues)
{
    std::string folder = testing::TempDir();
    auto bench = measure::signoff_bench(setup(), measure::corner("ss_100C_1v60"), library_file(folder), measured(), folder);

    // Grid point: slew 0.005 ns, load 0.00689 pF holds 2 + 1 + 0.1 + 0.5 = 3.6 ns after zero_idle; 5 percent is 0.18 ns
    auto grid = bounds_of(bench.spec_toml, "read_ss_100C_1v60_grid.rise_delay_0_3_zero_idle_grid");
    EXPECT_NEAR(grid.first, 3.42e-9, 1e-15);
    EXPECT_NEAR(grid.second, 3.78e-9, 1e-15);

    // Between: slew 0.0225 ns (half way to 0.04), load 0.017225 pF (half way to 0.02756): 2 + 1.5 + 0.15 = 3.65 ns
    auto between = bounds_of(bench.spec_toml, "read_ss_100C_1v60_between.fall_transition_1_7_zero_read_between");
    EXPECT_NEAR(between.first, 3.65e-9 * 0.95, 1e-15);
    EXPECT_NEAR(between.second, 3.65e-9 * 1.05, 1e-15);

    // Capacitance: 2 fF within a factor of 1.35
    auto capacitance = bounds_of(bench.spec_toml, "capacitance_ss_100C_1v60.capacitance_0");
    EXPECT_NEAR(capacitance.first, 2e-15 / 1.35, 1e-21);
    EXPECT_NEAR(capacitance.second, 2e-15 * 1.35, 1e-21);

    // Last point: slew 0.04, load 0.02756 holds 2 + 2 + 0.2 = 4.2 ns; the last interval's middle 2 + 1.5 + 0.15 = 3.65 ns
    EXPECT_NEAR(bounds_of(bench.spec_toml, "read_ss_100C_1v60_corner.rise_delay_1_0_zero_read_corner").first, 4.2e-9 * 0.95, 1e-15);
    EXPECT_NEAR(bounds_of(bench.spec_toml, "read_ss_100C_1v60_last.rise_delay_1_0_one_idle_last").second, 3.65e-9 * 1.05, 1e-15);

    // Every read of 0 stays under 10 percent of 1.6 V (cycle 7 reads 0 on port 0)
    EXPECT_NEAR(bounds_of(bench.spec_toml, "read_ss_100C_1v60_grid.zero_peak_0_0_c7_grid").second, 0.16, 1e-12);

    // The decks measure what the rows name, each bit at the point's own load
    ASSERT_EQ(bench.decks.size(), 5u);
    const std::string& grid_deck = bench.decks[0].second;
    const std::string& between_deck = bench.decks[1].second;
    EXPECT_EQ(bench.decks[0].first, "read_ss_100C_1v60_grid");
    EXPECT_NE(grid_deck.find("meas tran rise_delay_0_3_zero_idle_grid "), std::string::npos);
    EXPECT_NE(grid_deck.find("meas tran zero_peak_0_0_c7_grid "), std::string::npos);
    EXPECT_NE(between_deck.find("alter cload1_7 = 1.7225e-14"), std::string::npos);
    EXPECT_NE(bench.decks[4].second.find("print capacitance_0"), std::string::npos);
    EXPECT_EQ(grid_deck.find(".include"), std::string::npos);

    // Thresholds of the library's header at 1.6 V: delays at 0.8 V, slews from 0.16 V to 1.44 V
    EXPECT_NE(grid_deck.find("meas tran rise_delay_0_0_one_read_grid trig v(clk0) val=0.8 "), std::string::npos);
    EXPECT_NE(grid_deck.find("meas tran rise_transition_0_0_one_read_grid_start when v(dout0[0])=0.16 rise=1 "), std::string::npos);
    EXPECT_NE(grid_deck.find("meas tran rise_transition_0_0_one_read_grid_end when v(dout0[0])=1.44 rise=LAST "), std::string::npos);
    EXPECT_NE(grid_deck.find("print rise_transition_0_0_one_read_grid\n"), std::string::npos);
}

TEST(Bench, OtherHistoriesGetOneSidedRows)
{
    std::string folder = testing::TempDir();
    auto bench = measure::signoff_bench(setup(), measure::corner("ss_100C_1v60"), library_file(folder), measured(), folder);
    const std::string& toml = bench.spec_toml;

    // The delay is set by zero_idle and the slew by one_read: each is two-sided on its own history and
    // an upper bound on the other, so a correct library never fails because the two differ
    auto delay_own = bounds_of(toml, "read_ss_100C_1v60_grid.rise_delay_0_3_zero_idle_grid");
    auto delay_other = bounds_of(toml, "read_ss_100C_1v60_grid.rise_delay_0_3_one_read_grid");
    auto slew_own = bounds_of(toml, "read_ss_100C_1v60_grid.rise_transition_0_3_one_read_grid");
    auto slew_other = bounds_of(toml, "read_ss_100C_1v60_grid.rise_transition_0_3_zero_idle_grid");
    EXPECT_FALSE(std::isnan(delay_own.first));
    EXPECT_TRUE(std::isnan(delay_other.first));
    EXPECT_NEAR(delay_other.second, 3.78e-9, 1e-15);
    // slew 3.1 + 0.4 = 3.5 ns
    EXPECT_NEAR(slew_own.first, 3.5e-9 * 0.95, 1e-15);
    EXPECT_NEAR(slew_own.second, 3.5e-9 * 1.05, 1e-15);
    EXPECT_TRUE(std::isnan(slew_other.first));
    EXPECT_NEAR(slew_other.second, 3.5e-9 * 1.05, 1e-15);

    // The return to 0 is set by the earliest history (write_idle, 3.1 - 0.3 = 2.8 ns); the others get a lower bound
    auto fall_own = bounds_of(toml, "read_ss_100C_1v60_grid.fall_delay_0_3_write_idle_grid");
    auto fall_other = bounds_of(toml, "read_ss_100C_1v60_grid.fall_delay_0_3_zero_idle_grid");
    EXPECT_NEAR(fall_own.first, 2.8e-9 * 0.95, 1e-15);
    EXPECT_NEAR(fall_own.second, 2.8e-9 * 1.05, 1e-15);
    EXPECT_NEAR(fall_other.first, 2.8e-9 * 0.95, 1e-15);
    EXPECT_TRUE(std::isnan(fall_other.second));

    // Port 1 has no slower history: every tie is set by its first history
    EXPECT_FALSE(std::isnan(bounds_of(toml, "read_ss_100C_1v60_grid.rise_delay_1_0_zero_read_grid").first));
    EXPECT_TRUE(std::isnan(bounds_of(toml, "read_ss_100C_1v60_grid.rise_delay_1_0_one_idle_grid").first));

    // 4 points x (7 + 5 histories) x 4 figures x 8 bits, 4 points x 11 reads of 0 x 8 bits, and 34 pins
    EXPECT_EQ(rows(toml), 4 * 12 * 4 * 8 + 4 * 11 * 8 + 34);
}

TEST(Bench, MeasuredHistoriesMustMatchTheSequence)
{
    std::string folder = testing::TempDir();
    auto missing = measured();
    missing.histories[1].pop_back();
    EXPECT_THROW(measure::signoff_bench(setup(), measure::corner("ss_100C_1v60"), library_file(folder), missing, folder), measure::Error);
}

TEST(Bench, SmallTablesThrow)
{
    std::string folder = testing::TempDir();
    std::string path = folder + "/small.lib";
    std::ofstream(path) << std::ifstream(std::string(PORAM_SOURCE_DIR) + "/tests/cases/liberty/published.lib").rdbuf();
    EXPECT_THROW(measure::signoff_bench(setup(), measure::corner("ss_100C_1v60"), path, measured(), folder), measure::Error);
}
