#include "compare/kit.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <sstream>

using namespace poram::compare;
using poram::liberty::read_library;

namespace {

std::string cases(const std::string& name)
{
    return std::string(PORAM_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

const std::string never_falls = "return-to-zero dout never falls at the falling edge";

KitComparison compared()
{
    const std::vector<Exclusion> exclusions = {{"falling_edge", "cell_fall", never_falls},
                                               {"falling_edge", "fall_transition", never_falls}};
    return compare_with_kit(read_library(cases("ours.lib")), read_library(cases("kit.lib")), exclusions, 25);
}

const KitClass& class_of(const KitComparison& comparison, const std::string& pin, const std::string& timing_type,
                         const std::string& table)
{
    for (const KitClass& item : comparison.classes)
        if (item.pin == pin && item.timing_type == timing_type && item.table == table)
            return item;
    throw std::runtime_error("no class " + pin + " " + timing_type + " " + table);
}

}  // namespace

TEST(KitCompare, WorksOutErrorInOtherUnits)
{
    // ours 460 ps = 0.46 ns against the kit's 0.40 ns at 10 ps and 5 fF: 100 * 0.06 / 0.40 = +15 percent
    const KitComparison comparison = compared();
    ASSERT_FALSE(comparison.points.empty());
    const KitPoint& first = comparison.points.front();
    EXPECT_EQ(first.pin, "dout0");
    EXPECT_DOUBLE_EQ(first.kit_ns, 0.40);
    EXPECT_NEAR(first.error_pct, 15, 1e-9);
    EXPECT_EQ(comparison.classes.size(), 7u);
    EXPECT_EQ(comparison.points.size(), 8u);
}

TEST(KitCompare, TakesMedianAndWorstInBothOrders)
{
    // dout0: +15, +4, +22.4 percent; dout1: -22.4, +4, -15 (kit 0.45 ns at 27.5 fF is interpolated)
    const KitComparison comparison = compared();
    for (const char* pin : {"dout0", "dout1"}) {
        const KitClass& item = class_of(comparison, pin, "falling_edge", "cell_rise");
        ASSERT_TRUE(item.compared) << pin;
        EXPECT_EQ(item.count, 3) << pin;
        EXPECT_EQ(item.outside, 1) << pin;
        EXPECT_NEAR(item.median_pct, 15, 1e-9) << pin;
        EXPECT_NEAR(item.worst_pct, 22.4, 1e-9) << pin;
        EXPECT_EQ(item.histogram, (std::array<int, histogram_bins>{1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0})) << pin;
        EXPECT_TRUE(item.passed) << pin;
    }
}

TEST(KitCompare, FailsJustPastBound)
{
    // 24.98 ps against 0.020 ns is +24.9 percent; 25.02 ps is +25.1 percent
    const KitComparison comparison = compared();
    const KitClass& inside = class_of(comparison, "dout0", "falling_edge", "rise_transition");
    const KitClass& past = class_of(comparison, "dout1", "falling_edge", "rise_transition");
    EXPECT_NEAR(inside.median_pct, 24.9, 1e-9);
    EXPECT_NEAR(past.median_pct, 25.1, 1e-9);
    EXPECT_TRUE(inside.passed);
    EXPECT_FALSE(past.passed);
    EXPECT_FALSE(comparison.passed());
}

TEST(KitCompare, ReportsClassesNotCompared)
{
    const KitComparison comparison = compared();
    const KitClass& outside = class_of(comparison, "dout2", "falling_edge", "cell_rise");
    EXPECT_FALSE(outside.compared);
    EXPECT_EQ(outside.outside, 4);
    EXPECT_EQ(outside.reason, "outside kit index range");

    const KitClass& orphan = class_of(comparison, "dout0", "rising_edge", "cell_fall");
    EXPECT_FALSE(orphan.compared);
    EXPECT_EQ(orphan.reason, "no kit table");

    const KitClass& excluded = class_of(comparison, "dout0", "falling_edge", "cell_fall");
    EXPECT_FALSE(excluded.compared);
    EXPECT_EQ(excluded.reason, never_falls);
}

TEST(KitCompare, FormatsReportAndCsv)
{
    const KitComparison comparison = compared();
    const std::string report = format_report(comparison);
    EXPECT_NE(report.find("dout1 clk1 falling_edge rise_transition: FAIL"), std::string::npos) << report;
    EXPECT_NE(report.find("dout0 clk0 rising_edge cell_fall: not compared, no kit table"), std::string::npos);

    std::ostringstream csv;
    write_points_csv(comparison, csv);
    const std::string text = csv.str();
    EXPECT_EQ(std::count(text.begin(), text.end(), '\n'), 9);
    EXPECT_NE(text.find("dout0,clk0,falling_edge,cell_rise,0.01,0.005,0.46,0.4,15.0000"), std::string::npos)
        << text;
}
