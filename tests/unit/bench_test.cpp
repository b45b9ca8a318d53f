#include "liberty/liberty.h"
#include "measure/bench.h"
#include "measure/flow.h"

#include <gtest/gtest.h>

#include <algorithm>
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
// is 0.4 ns larger; the return to 0 of the read after a write is 0.3 ns earlier. The writes of port 0
// have the return to 0 only, and the masked write after a read of 0 is shifted by masked_shift.
measure::Measured measured(double masked_shift = 0)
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
        measure::HistoryTables tables{read.name, table, table, table, table, read.write};
        if (read.write)
            tables.rise_delay = tables.rise_transition = {};
        if (read.port == 0 && read.name == "zero_idle")
            tables.rise_delay = shifted(0.5);
        if (read.port == 0 && read.name == "one_other")
            tables.rise_transition = shifted(0.4);
        if (read.port == 0 && read.name == "write_zero_idle")
            tables.fall_delay = shifted(-0.3);
        if (read.name == "masked_idle_after_zero_then_one")
            tables.fall_delay = shifted(masked_shift);
        result.histories[read.port].push_back(tables);
    }
    for (const char* bus : {"din0[0]", "addr0[0]", "addr1[0]", "wmask0[0]", "csb0", "csb1", "web0", "clk0", "clk1"})
        result.capacitance_pf[bus] = 0.002;
    return result;
}

// Named by the test, because CTest runs the tests of this file side by side in one folder
std::string library_file(const std::string& folder, const measure::Measured& tables = measured())
{
    auto model = measure::build_model(setup(), ngspice::corner("ss_100C_1v60"), tables);
    std::string path = folder + "/bench_" + testing::UnitTest::GetInstance()->current_test_info()->name() + ".lib";
    std::ofstream(path) << liberty::write_library(model);
    return path;
}

bool has_row(const std::string& toml, const std::string& name)
{
    return toml.find("name = \"" + name + "\"\n") != std::string::npos;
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

bool contains_measure(const std::string& deck, const std::string& name)
{
    return deck.find("meas tran " + name + " ") != std::string::npos;
}

// cell_fall of dout0 at the bench's grid point of bit 0 (slew 0.04 ns, load 0.00689 pF), in ns
double library_fall(const std::string& path)
{
    return liberty::arc_table_ns_pf(liberty::read_library(path), "dout0", "rising_edge", "cell_fall").at(0.04, 0.00689);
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
    auto bench = measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), library_file(folder), measured(), folder);

    // Grid point: the last slew, 0.04 ns, and bit 0 at 0.00689 pF hold 2 + 2 + 0.1 + 0.5 = 4.6 ns after zero_idle;
    // 5 percent is 0.23 ns
    auto grid = bounds_of(bench.spec_toml, "read_ss_100C_1v60_grid.rise_delay_0_0_zero_idle_grid");
    EXPECT_NEAR(grid.first, 4.37e-9, 1e-15);
    EXPECT_NEAR(grid.second, 4.83e-9, 1e-15);

    // Fresh sequence: slew 0.0225 ns (half way to 0.04), bit 1 at 0.017225 pF (half way to 0.02756): 2 + 1.5 + 0.15 = 3.65 ns
    auto between = bounds_of(bench.spec_toml, "read_ss_100C_1v60_fresh.fall_transition_1_1_zero_same_fresh");
    EXPECT_NEAR(between.first, 3.65e-9 * 0.95, 1e-15);
    EXPECT_NEAR(between.second, 3.65e-9 * 1.05, 1e-15);

    // Capacitance: 2 fF within a factor of 1.35
    auto capacitance = bounds_of(bench.spec_toml, "capacitance_ss_100C_1v60.capacitance_0");
    EXPECT_NEAR(capacitance.first, 2e-15 / 1.35, 1e-21);
    EXPECT_NEAR(capacitance.second, 2e-15 * 1.35, 1e-21);

    // The table's far corner: bit 6 takes the last load, 0.02756 pF, at the last slew: 2 + 2 + 0.2 = 4.2 ns;
    // between grid points, slew 0.0225 ns and bit 5 at 0.017225 pF: 2 + 1.5 + 0.15 = 3.65 ns
    EXPECT_NEAR(bounds_of(bench.spec_toml, "read_ss_100C_1v60_grid.rise_delay_1_6_zero_same_grid").first, 4.2e-9 * 0.95, 1e-15);
    EXPECT_NEAR(bounds_of(bench.spec_toml, "read_ss_100C_1v60_between.rise_delay_1_5_one_idle_between").second, 3.65e-9 * 1.05, 1e-15);

    // Every read of 0 stays under 10 percent of 1.6 V (cycle 7 reads 0 on port 0)
    EXPECT_NEAR(bounds_of(bench.spec_toml, "read_ss_100C_1v60_grid.zero_peak_0_0_c7_grid").second, 0.16, 1e-12);

    // The decks measure what the rows name, each bit at its own load
    ASSERT_EQ(bench.decks.size(), 7u);
    const std::string& grid_deck = bench.decks[0].second;
    const std::string& fresh_deck = bench.decks[2].second;
    EXPECT_EQ(bench.decks[0].first, "read_ss_100C_1v60_grid");
    EXPECT_EQ(bench.decks[1].first, "read_ss_100C_1v60_between");
    EXPECT_EQ(bench.decks[2].first, "read_ss_100C_1v60_fresh");
    EXPECT_NE(grid_deck.find("meas tran rise_delay_0_0_zero_idle_grid "), std::string::npos);
    EXPECT_NE(grid_deck.find("meas tran zero_peak_0_0_c7_grid "), std::string::npos);
    EXPECT_NE(grid_deck.find("CLOAD0_6 dout0[6] 0 0.02756p"), std::string::npos);
    EXPECT_NE(grid_deck.find("CLOAD1_2 dout1[2] 0 0.0017225p"), std::string::npos);
    EXPECT_NE(fresh_deck.find("CLOAD1_1 dout1[1] 0 0.017225p"), std::string::npos);
    EXPECT_EQ(grid_deck.find("alter cload"), std::string::npos);
    EXPECT_EQ(bench.decks[3].first, "read_ss_100C_1v60_same");
    EXPECT_EQ(bench.decks[4].first, "read_ss_100C_1v60_same_between");
    EXPECT_EQ(bench.decks[5].first, "read_ss_100C_1v60_dip");
    EXPECT_NE(bench.decks[6].second.find("print capacitance_0"), std::string::npos);
    EXPECT_EQ(grid_deck.find(".include"), std::string::npos);

    // Thresholds of the library's header at 1.6 V: delays at 0.8 V, slews from 0.16 V to 1.44 V
    EXPECT_NE(grid_deck.find("meas tran rise_delay_0_0_one_other_grid trig v(clk0) val=0.8 "), std::string::npos);
    EXPECT_NE(grid_deck.find("meas tran rise_transition_0_0_one_other_grid_start when v(dout0[0])=0.16 rise=1 "), std::string::npos);
    EXPECT_NE(grid_deck.find("meas tran rise_transition_0_0_one_other_grid_end when v(dout0[0])=1.44 rise=LAST "), std::string::npos);
    EXPECT_NE(grid_deck.find("print rise_transition_0_0_one_other_grid\n"), std::string::npos);
}

TEST(Bench, OtherHistoriesGetOneSidedRows)
{
    std::string folder = testing::TempDir();
    auto bench = measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), library_file(folder), measured(), folder);
    const std::string& toml = bench.spec_toml;

    // The delay is set by zero_idle and the slew by one_other: each is two-sided on its own history and
    // an upper bound on the other, so a correct library never fails because the two differ
    auto delay_own = bounds_of(toml, "read_ss_100C_1v60_grid.rise_delay_0_0_zero_idle_grid");
    auto delay_other = bounds_of(toml, "read_ss_100C_1v60_grid.rise_delay_0_0_one_other_grid");
    auto slew_own = bounds_of(toml, "read_ss_100C_1v60_grid.rise_transition_0_0_one_other_grid");
    auto slew_other = bounds_of(toml, "read_ss_100C_1v60_grid.rise_transition_0_0_zero_idle_grid");
    EXPECT_FALSE(std::isnan(delay_own.first));
    EXPECT_TRUE(std::isnan(delay_other.first));
    EXPECT_NEAR(delay_other.second, 4.83e-9, 1e-15);
    // slew 4.1 + 0.4 = 4.5 ns
    EXPECT_NEAR(slew_own.first, 4.5e-9 * 0.95, 1e-15);
    EXPECT_NEAR(slew_own.second, 4.5e-9 * 1.05, 1e-15);
    EXPECT_TRUE(std::isnan(slew_other.first));
    EXPECT_NEAR(slew_other.second, 4.5e-9 * 1.05, 1e-15);

    // The return to 0 is set by the earliest history (write_zero_idle, 4.1 - 0.3 = 3.8 ns); the others get a lower bound
    auto fall_own = bounds_of(toml, "read_ss_100C_1v60_grid.fall_delay_0_0_write_zero_idle_grid");
    auto fall_other = bounds_of(toml, "read_ss_100C_1v60_grid.fall_delay_0_0_zero_idle_grid");
    EXPECT_NEAR(fall_own.first, 3.8e-9 * 0.95, 1e-15);
    EXPECT_NEAR(fall_own.second, 3.8e-9 * 1.05, 1e-15);
    EXPECT_NEAR(fall_other.first, 3.8e-9 * 0.95, 1e-15);
    EXPECT_TRUE(std::isnan(fall_other.second));

    // Port 1 has no slower history: every tie is set by its first history
    EXPECT_FALSE(std::isnan(bounds_of(toml, "read_ss_100C_1v60_grid.rise_delay_1_0_zero_same_grid").first));
    EXPECT_TRUE(std::isnan(bounds_of(toml, "read_ss_100C_1v60_grid.rise_delay_1_0_one_idle_grid").first));

    // Two decks of the read sequence: (20 + 16 reads) x 4 figures x 8 bits, 6 writes x 2 figures x 8 bits and
    // 32 reads of 0 x 8 bits each; the fresh sequence: (2 + 3 reads) x 4 figures x 8 bits, 1 write x 2
    // figures x 8 bits and 7 reads of 0 x 8 bits; two same-word decks: (3 + 3 reads) x 4 figures x 8 bits,
    // 1 write x 2 figures x 8 bits and 6 reads of 0 x 8 bits each; the dip deck: (7 + 7 reads) x 4 figures
    // x 8 bits, 3 writes x 2 figures x 8 bits and 12 reads of 0 x 8 bits; and 34 pins
    EXPECT_EQ(rows(toml), 2 * (36 * 4 * 8 + 6 * 2 * 8 + 32 * 8) + 5 * 4 * 8 + 2 * 8 + 7 * 8 + 2 * (6 * 4 * 8 + 2 * 8 + 6 * 8) +
                              (14 * 4 * 8 + 3 * 2 * 8 + 12 * 8) + 34);
}

TEST(Bench, EarliestWriteSetsTheReturnToZero)
{
    // the masked write after a read of 0 returns at 4.1 - 0.5 = 3.6 ns at the grid point, before write_zero_idle's 3.8 ns
    std::string folder = testing::TempDir();
    const auto tables = measured(-0.5);
    const std::string path = library_file(folder, tables);
    const std::string toml = measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), path, tables, folder).spec_toml;
    auto own = bounds_of(toml, "read_ss_100C_1v60_grid.fall_delay_0_0_masked_idle_after_zero_then_one_grid");
    EXPECT_NEAR(own.first, 3.6e-9 * 0.95, 1e-15);
    EXPECT_NEAR(own.second, 3.6e-9 * 1.05, 1e-15);
    for (const char* other : {"write_zero_idle", "zero_idle", "masked_idle", "write_idle_after_idle_then_zero", "masked_idle_after_write_one_then_zero"}) {
        auto bounds = bounds_of(toml, std::string("read_ss_100C_1v60_grid.fall_delay_0_0_") + other + "_grid");
        EXPECT_NEAR(bounds.first, 3.6e-9 * 0.95, 1e-15) << other;
        EXPECT_TRUE(std::isnan(bounds.second)) << other;
    }
    // the library itself: cell_fall of dout0 at the grid point
    EXPECT_NEAR(library_fall(path), 3.6, 1e-9);
}

TEST(Bench, LaterWriteGetsALowerBound)
{
    // 4.1 + 0.2 = 4.3 ns, after write_zero_idle's 3.8 ns, which keeps setting the value
    std::string folder = testing::TempDir();
    const auto tables = measured(0.2);
    const std::string path = library_file(folder, tables);
    const std::string toml = measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), path, tables, folder).spec_toml;
    auto write = bounds_of(toml, "read_ss_100C_1v60_grid.fall_delay_0_0_masked_idle_after_zero_then_one_grid");
    EXPECT_NEAR(write.first, 3.8e-9 * 0.95, 1e-15);
    EXPECT_TRUE(std::isnan(write.second));
    auto own = bounds_of(toml, "read_ss_100C_1v60_grid.fall_delay_0_0_write_zero_idle_grid");
    EXPECT_NEAR(own.second, 3.8e-9 * 1.05, 1e-15);
    EXPECT_NEAR(library_fall(path), 3.8, 1e-9);
}

TEST(Bench, WriteHasNoRiseRows)
{
    // rise tables on the writes that would set the rise, were a write to take part
    std::string folder = testing::TempDir();
    auto tables = measured();
    for (auto& history : tables.histories[0])
        if (history.write)
            history.rise_delay = history.rise_transition = measure::Grid(3, std::vector<double>(3, 9.0));
    const std::string path = library_file(folder, tables);
    const auto bench = measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), path, tables, folder);
    for (const char* write : {"write_idle_after_idle_then_zero", "write_idle_after_zero_then_masked_write", "masked_idle_after_write_one_then_zero",
                            "masked_idle_after_zero_then_one"})
        for (const char* figure : {"rise_delay", "rise_transition", "fall_delay", "fall_transition"}) {
            const std::string name = std::string("read_ss_100C_1v60_grid.") + figure + "_0_0_" + write + "_grid";
            const bool fall = std::string(figure).rfind("fall", 0) == 0;
            EXPECT_EQ(has_row(bench.spec_toml, name), fall) << name;
            const std::string measure = std::string(figure) + "_0_0_" + write + "_grid" + (fall && figure[5] == 't' ? "_start" : "");
            EXPECT_EQ(contains_measure(bench.decks[0].second, measure), fall) << measure;
        }

    // zero_idle still sets the rise at 4.6 ns, two-sided
    auto rise = bounds_of(bench.spec_toml, "read_ss_100C_1v60_grid.rise_delay_0_0_zero_idle_grid");
    EXPECT_NEAR(rise.first, 4.37e-9, 1e-15);
    EXPECT_NEAR(rise.second, 4.83e-9, 1e-15);
}

TEST(Bench, MeasuredHistoriesMustMatchTheSequence)
{
    std::string folder = testing::TempDir();
    const std::string path = library_file(folder);
    auto missing = measured();
    missing.histories[1].pop_back();
    EXPECT_THROW(measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), path, missing, folder), measure::Error);

    auto no_write = measured();
    no_write.histories[0].erase(no_write.histories[0].begin());
    EXPECT_THROW(measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), path, no_write, folder), measure::Error);

    auto extra = measured();
    extra.histories[0].push_back(extra.histories[0].front());
    extra.histories[0].back().name = "write_idle_after_idle_then_one";
    EXPECT_THROW(measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), path, extra, folder), measure::Error);

    // the write as a read of 1, with rise tables
    auto as_read = measured();
    as_read.histories[0].front().write = false;
    as_read.histories[0].front().rise_delay = as_read.histories[0].front().rise_transition = as_read.histories[0].front().fall_delay;
    EXPECT_THROW(measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), path, as_read, folder), measure::Error);

    // nor is a library written from them
    EXPECT_THROW(library_file(folder, no_write), measure::Error);
}

TEST(Bench, FreshSequenceReachesMeasuredHistories)
{
    // Its histories carry the read sequence's names, each on its own port
    const auto all = measure::histories(measure::read_sequence());
    const auto fresh = measure::histories(measure::fresh_sequence());
    ASSERT_EQ(fresh.size(), 6u);
    for (const auto& step : fresh)
        EXPECT_TRUE(std::any_of(all.begin(), all.end(), [&](const measure::History& read) {
            return read.port == step.port && read.name == step.name && read.write == step.write;
        })) << step.name;

    // zero_idle (0.5 ns slower) sets the rise of port 0, so the fresh zero_same gets an upper bound only,
    // and port 1's zero_same, its first history, is held on both sides
    std::string folder = testing::TempDir();
    const auto bench = measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), library_file(folder), measured(), folder);
    auto port0 = bounds_of(bench.spec_toml, "read_ss_100C_1v60_fresh.rise_delay_0_0_zero_same_fresh");
    EXPECT_TRUE(std::isnan(port0.first));
    EXPECT_NEAR(port0.second, (2 + 1.5 + 0.1 + 0.5) * 1.05e-9, 1e-15);
    auto port1 = bounds_of(bench.spec_toml, "read_ss_100C_1v60_fresh.rise_delay_1_0_zero_same_fresh");
    EXPECT_NEAR(port1.first, (2 + 1.5 + 0.1) * 0.95e-9, 1e-15);
    EXPECT_NEAR(port1.second, (2 + 1.5 + 0.1) * 1.05e-9, 1e-15);
    EXPECT_TRUE(has_row(bench.spec_toml, "read_ss_100C_1v60_fresh.fall_delay_0_0_write_idle_after_idle_then_zero_fresh"));
    EXPECT_FALSE(has_row(bench.spec_toml, "read_ss_100C_1v60_fresh.rise_delay_0_0_zero_idle_fresh"));
    EXPECT_TRUE(contains_measure(bench.decks[2].second, "zero_peak_1_0_c10_fresh"));

    // port 0 after a write of zeros, both ports reading the word, and port 1 reading alone
    EXPECT_TRUE(has_row(bench.spec_toml, "read_ss_100C_1v60_fresh.rise_delay_0_6_write_zero_same_after_idle_fresh"));
    EXPECT_TRUE(has_row(bench.spec_toml, "read_ss_100C_1v60_fresh.rise_delay_1_6_idle_same_after_write_zero_fresh"));
    EXPECT_TRUE(has_row(bench.spec_toml, "read_ss_100C_1v60_fresh.rise_delay_1_6_zero_idle_fresh"));
}

TEST(Bench, SmallTablesThrow)
{
    std::string folder = testing::TempDir();
    std::string path = folder + "/small.lib";
    std::ofstream(path) << std::ifstream(std::string(PORAM_SOURCE_DIR) + "/tests/cases/liberty/published.lib").rdbuf();
    EXPECT_THROW(measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), path, measured(), folder), measure::Error);
}

TEST(Bench, SameWordLoadsLieInsideTheIntervalsFrom5p5To12fF)
{
    // 8 loads 0.8125 fF apart from 5.90625 fF, none on a grid point of the fixture's index
    const auto loads = measure::same_word_loads({0.0017225, 0.00689, 0.02756}, 8);
    ASSERT_EQ(loads.size(), 8u);
    EXPECT_NEAR(loads.front(), 0.0059063, 1e-10);
    EXPECT_NEAR(loads.back(), 0.0115938, 1e-10);
    // a grid point on the first load moves it by a quarter step
    EXPECT_NEAR(measure::same_word_loads({0.004, 0.00590625, 0.075}, 8).front(), 0.0061094, 1e-10);
    // an index that starts inside the range clips it: 7 to 12 fF in 4 steps of 1.25 fF
    EXPECT_NEAR(measure::same_word_loads({0.007, 0.075}, 4).front(), 0.007625, 1e-10);
    // an index from just past 12 fF, or just under 5.5 fF, leaves nothing; nor does an empty one
    EXPECT_THROW(measure::same_word_loads({0.0120001, 0.075}, 8), measure::Error);
    EXPECT_THROW(measure::same_word_loads({0.001, 0.0054999}, 8), measure::Error);
    EXPECT_THROW(measure::same_word_loads({}, 8), measure::Error);
    EXPECT_THROW(measure::same_word_loads({0.004, 0.075}, 0), measure::Error);
}

TEST(Bench, DipLoadsLieJustAboveTheFirstIndexPoint)
{
    const auto loads = measure::dip_loads({0.0017225, 0.00689, 0.02756});
    ASSERT_EQ(loads.size(), 8u);
    EXPECT_NEAR(loads.front(), 0.0018225, 1e-12);
    EXPECT_NEAR(loads[4], 0.0027225, 1e-12);
    EXPECT_NEAR(loads.back(), 0.0057225, 1e-12);
    // an index that ends 4 fF above its start holds them all; one that ends just short of that, or has
    // fewer than two points, fails
    EXPECT_NO_THROW(measure::dip_loads({0.01, 0.014}));
    EXPECT_THROW(measure::dip_loads({0.01, 0.0139999}), measure::Error);
    EXPECT_THROW(measure::dip_loads({0.01}), measure::Error);
    EXPECT_THROW(measure::dip_loads({}), measure::Error);
}

TEST(Bench, DipDeckStepsAt10ps)
{
    std::string folder = testing::TempDir();
    auto bench = measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), library_file(folder), measured(), folder);
    const std::string& dip = bench.decks.at(5).second;
    ASSERT_EQ(bench.decks.at(5).first, "read_ss_100C_1v60_dip");
    // 21 cycles of 16 ns and one more period, at 10 ps at most; the grid deck keeps 50 ps
    EXPECT_NE(dip.find("tran 10p 352n 0 0.01n\n"), std::string::npos);
    EXPECT_NE(bench.decks.at(0).second.find(" 0 0.05n\n"), std::string::npos);
    // it alone runs for longer than signoff's own 30 minutes
    EXPECT_NE(bench.spec_toml.find("name = \"read_ss_100C_1v60_dip\"\ndeck = \"" + folder + "/read_ss_100C_1v60_dip.sp\"\nminutes = 60\n"),
              std::string::npos);
    EXPECT_NE(bench.spec_toml.find("name = \"read_ss_100C_1v60_grid\"\ndeck = \"" + folder + "/read_ss_100C_1v60_grid.sp\"\n\n"), std::string::npos);
    EXPECT_NE(dip.find("CLOAD1_2 dout1[2] 0 0.0022225p"), std::string::npos);
    EXPECT_NE(dip.find("CLOAD0_7 dout0[7] 0 0.0057225p"), std::string::npos);

    // the reads after a read of 1 and after a deselected cycle on port 1, and after a masked write and
    // a write of ones on port 0: the history that sets the rise slew is held on both sides (port 0's
    // one_other in the fixture, which the deck reads too), every other history from above only. At
    // 0.04 ns and 2.2225 fF the fixture's slew is 4 + 0.1 x (2.2225 - 1.7225) / (6.89 - 1.7225) ns, and
    // 0.4 ns more on port 0.
    const double slew = 4 + 0.1 * (2.2225 - 1.7225) / (6.89 - 1.7225);
    const std::vector<std::pair<std::string, double>> expected = {{"rise_transition_1_2_one_idle_dip", slew},
                                                                   {"rise_transition_1_2_idle_idle_dip", slew},
                                                                   {"rise_transition_0_2_masked_same_after_idle_dip", slew + 0.4},
                                                                   {"rise_transition_0_2_write_one_same_after_idle_dip", slew + 0.4}};
    for (const auto& [row, value] : expected) {
        auto bounds = bounds_of(bench.spec_toml, "read_ss_100C_1v60_dip." + row);
        EXPECT_TRUE(std::isnan(bounds.first)) << row;
        EXPECT_NEAR(bounds.second, value * 1.05e-9, 1e-14) << row;
    }
    auto own = bounds_of(bench.spec_toml, "read_ss_100C_1v60_dip.rise_transition_0_2_one_other_dip");
    EXPECT_NEAR(own.first, (slew + 0.4) * 0.95e-9, 1e-14);
    EXPECT_NEAR(own.second, (slew + 0.4) * 1.05e-9, 1e-14);
}

TEST(Bench, SameWordDecksHoldEachHistoryByTheGeneralRule)
{
    // port 1's one_same is 0.3 ns slower on rise_transition than its other histories, so it sets that table
    auto tables = measured();
    for (auto& history : tables.histories[1])
        if (history.name == "one_same")
            for (auto& row : history.rise_transition)
                for (double& value : row)
                    value += 0.3;
    std::string folder = testing::TempDir();
    auto bench = measure::signoff_bench(setup(), ngspice::corner("ss_100C_1v60"), library_file(folder, tables), tables, folder);
    const std::string& toml = bench.spec_toml;
    const std::string& same = bench.decks[3].second;
    EXPECT_NE(same.find("CLOAD1_0 dout1[0] 0 0.0059063p"), std::string::npos);
    EXPECT_NE(same.find("CLOAD0_7 dout0[7] 0 0.0115938p"), std::string::npos);

    // port 1 at 0.04 ns and 5.90625 fF: 4 + 0.3 + 0.1 x (5.90625 - 1.7225) / 5.1675 = 4.3810 ns from one_same,
    // held on both sides; zero_same is bounded above only
    const double slew1 = 4.3 + 0.1 * (5.90625 - 1.7225) / 5.1675;
    auto own = bounds_of(toml, "read_ss_100C_1v60_same.rise_transition_1_0_one_same_same");
    EXPECT_NEAR(own.first, slew1 * 0.95e-9, 1e-14);
    EXPECT_NEAR(own.second, slew1 * 1.05e-9, 1e-14);
    auto below = bounds_of(toml, "read_ss_100C_1v60_same.rise_transition_1_0_zero_same_same");
    EXPECT_TRUE(std::isnan(below.first));
    EXPECT_NEAR(below.second, slew1 * 1.05e-9, 1e-14);

    // port 0: one_other sets it, 4 + 0.4 + 0.1 x (5.90625 - 1.7225) / 5.1675 = 4.4810 ns, so one_same, faster,
    // is bounded above only
    const double slew0 = 4.4 + 0.1 * (5.90625 - 1.7225) / 5.1675;
    auto faster = bounds_of(toml, "read_ss_100C_1v60_same.rise_transition_0_0_one_same_same");
    EXPECT_TRUE(std::isnan(faster.first));
    EXPECT_NEAR(faster.second, slew0 * 1.05e-9, 1e-14);

    // the return to 0 of every history is bounded below, and the deck runs at the middle of the last slew interval too
    EXPECT_TRUE(std::isnan(bounds_of(toml, "read_ss_100C_1v60_same.fall_delay_1_3_idle_same_same").second));
    EXPECT_TRUE(has_row(toml, "read_ss_100C_1v60_same_between.rise_transition_1_7_one_same_same_between"));
}
