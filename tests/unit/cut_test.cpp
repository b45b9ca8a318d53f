#include "netlist/cut.h"

#include "netlist/flat.h"
#include "netlist/spice.h"

#include "kit_netlist.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <map>
#include <set>
#include <string>

using namespace poram::netlist;

namespace {

const std::string macro = kit_macro();

CutOptions options_of(int row, int column, int other_column)
{
    CutOptions options;
    options.row = row;
    options.column = column;
    options.other_column = other_column;
    return options;
}

const Cut& first_word()
{
    static const Cut cut = cut_macro(kit_flat(), options_of(0, 0, 1));
    return cut;
}

}  // namespace

TEST(Cut, WritesMacroSubcktWithItsPorts)
{
    const Cut& cut = first_word();
    const std::string opening = ".SUBCKT " + macro + "\n";
    EXPECT_EQ(cut.subckt.substr(0, opening.size()), opening);

    const Netlist written = parse_spice(cut.subckt, "cut.sp");
    EXPECT_EQ(written.order, std::vector<std::string>{macro});
    EXPECT_EQ(written.subckt(macro).ports, kit_netlist().subckt(macro).ports);
}

TEST(Cut, FirstWordAddresses)
{
    const CutReport& report = first_word().report;
    EXPECT_EQ(report.word_address, 0);
    EXPECT_EQ(report.other_address, 1);
    EXPECT_EQ(report.address_bits, 10);
    EXPECT_EQ(report.column_bits, 3);
}

TEST(Cut, StartStateOfCells)
{
    const Cut& cut = first_word();
    std::map<std::string, int> level;
    for (const StateNode& node : cut.state) {
        EXPECT_TRUE(node.level == 0 || node.level == 1) << node.net << " " << node.level;
        level[node.net] = node.level;
    }
    ASSERT_FALSE(level.empty());

    // q and qb of each cell
    int cells = 0;
    for (const auto& [net, value] : level) {
        if (net.rfind("q", 0) != 0 || net.rfind("qb", 0) == 0)
            continue;
        ++cells;
        const auto partner = level.find("qb" + net.substr(1));
        ASSERT_NE(partner, level.end()) << net;
        EXPECT_EQ(partner->second, 1 - value) << net;
    }
    EXPECT_EQ(static_cast<size_t>(2 * cells), level.size());

    ASSERT_EQ(cut.word_q.size(), 8u);
    EXPECT_EQ(std::set<std::string>(cut.word_q.begin(), cut.word_q.end()).size(), 8u);
    for (const std::string& net : cut.word_q)
        EXPECT_EQ(level.count(net), 1u) << net;
}

TEST(Cut, KeepsFarFewerDevices)
{
    const CutReport& report = first_word().report;
    EXPECT_GT(report.flat_devices, 140000);
    EXPECT_LT(report.live_after_merge + report.loads_after_merge, 4000);
    EXPECT_LE(report.live_after_merge, report.live_devices);
    EXPECT_LE(report.loads_after_merge, report.loads_before_merge);
}

TEST(Cut, MergingKeepsTotalMultiplier)
{
    // held and dropped devices all have m=1 in this netlist, so the written m sum, with the dropped
    // devices added back, is the flat m sum exactly when the held loads sum to loads_before_merge
    const Cut& cut = first_word();
    double flat_sum = 0;
    for (const Device& device : kit_flat().devices)
        flat_sum += device.multiplier;

    const Netlist netlist = parse_spice(cut.subckt, "cut.sp");
    double written_sum = 0;
    int written = 0;
    for (const Instance& instance : netlist.subckt(macro).instances)
        for (const auto& [key, value] : instance.params)
            if (key == "m") {
                written_sum += parse_number(value);
                ++written;
            }

    const CutReport& report = cut.report;
    EXPECT_EQ(written, report.live_after_merge + report.loads_after_merge);
    EXPECT_EQ(report.live_devices + report.loads_before_merge + report.dropped_devices, report.flat_devices);
    EXPECT_DOUBLE_EQ(written_sum + report.dropped_devices, flat_sum);
}

TEST(Cut, LastWordAddress)
{
    const Cut cut = cut_macro(kit_flat(), options_of(127, 7, 6));
    EXPECT_EQ(cut.report.word_address, 1023);
    EXPECT_EQ(cut.report.other_address, 1022);
    EXPECT_EQ(cut.word_q.size(), 8u);
}

TEST(Cut, RejectsBadRowAndEqualColumns)
{
    EXPECT_THROW(cut_macro(kit_flat(), options_of(128, 0, 1)), Error);
    EXPECT_THROW(cut_macro(kit_flat(), options_of(0, 2, 2)), Error);
}
