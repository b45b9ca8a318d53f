#include "netlist/slice.h"

#include "netlist/flat.h"
#include "netlist/spice.h"
#include "netlist/wire.h"

#include "kit_netlist.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace poram::netlist;

namespace {

const std::string macro = kit_macro();

constexpr double femtofarad = 1e-15;

std::string source(const std::string& path)
{
    return std::string(PORAM_SOURCE_DIR) + "/" + path;
}

const WireRc& wire()
{
    static const WireRc rc = read_wire_rc(source("tests/cases/wire/openram_dp_cell.rc"));
    return rc;
}

SliceOptions options_of(int rows, int columns, const WireRc* rc)
{
    SliceOptions options;
    options.rows = rows;
    options.columns = columns;
    options.wire = rc;
    return options;
}

const Slice& wired()
{
    static const Slice slice = slice_macro(kit_flat(), options_of(32, 64, &wire()));
    return slice;
}

const Slice& bare()
{
    static const Slice slice = slice_macro(kit_flat(), options_of(32, 64, nullptr));
    return slice;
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

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// SUBCKT TEXT

std::vector<std::vector<std::string>> cards(const std::string& subckt)
{
    std::vector<std::vector<std::string>> result;
    std::istringstream text(subckt);
    for (std::string line; std::getline(text, line);) {
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;)
            tokens.push_back(token);
        if (!tokens.empty())
            result.push_back(tokens);
    }
    return result;
}

bool has_token(const std::vector<std::string>& card, const std::string& token)
{
    for (const auto& field : card)
        if (field == token)
            return true;
    return false;
}

double multiplier_of(const std::vector<std::string>& card)
{
    for (const auto& field : card)
        if (field.rfind("m=", 0) == 0)
            return std::stod(field.substr(2));
    return 0.0;
}

// Nodes of one laddered bitline where the held groups sit
std::set<std::string> group_nodes(const std::string& base, int sections)
{
    std::set<std::string> nodes;
    for (int k = 1; k <= sections; ++k)
        nodes.insert(base + "_g" + std::to_string(k));
    return nodes;
}

// Every node of one laddered bitline, bottom to top
std::set<std::string> bitline_nodes(const std::string& base, int sections)
{
    std::set<std::string> nodes = group_nodes(base, sections);
    nodes.insert(base);
    nodes.insert(base + "_t");
    return nodes;
}

// Resistance along the path between two nodes. A ladder is a chain, so the path is unique.
double series_resistance(const std::string& subckt, const std::string& from, const std::string& to)
{
    std::multimap<std::string, std::pair<std::string, double>> edges;
    for (const auto& card : cards(subckt))
        if (card[0][0] == 'R' && card.size() == 4) {
            edges.insert({card[1], {card[2], std::stod(card[3])}});
            edges.insert({card[2], {card[1], std::stod(card[3])}});
        }

    std::set<std::string> visited;
    std::function<double(const std::string&)> walk = [&](const std::string& node) -> double {
        if (node == to)
            return 0.0;
        visited.insert(node);
        auto [first, last] = edges.equal_range(node);
        for (auto edge = first; edge != last; ++edge) {
            if (visited.count(edge->second.first))
                continue;
            double rest = walk(edge->second.first);
            if (rest >= 0.0)
                return edge->second.second + rest;
        }
        return -1.0;
    };
    return walk(from);
}

// Sum of the capacitors with one node in each set
double capacitance_between(const std::string& subckt, const std::set<std::string>& first, const std::set<std::string>& second)
{
    double total = 0.0;
    for (const auto& card : cards(subckt))
        if (card[0][0] == 'C' && card.size() == 4 &&
            ((first.count(card[1]) && second.count(card[2])) || (first.count(card[2]) && second.count(card[1]))))
            total += std::stod(card[3]);
    return total;
}

}  // namespace

// LIMITS

TEST(Slice, RowsBelowTwoFail)
{
    const std::string error = error_of([] { slice_macro(kit_flat(), options_of(1, 64, nullptr)); });
    EXPECT_TRUE(contains(error, "N = 1 outside 2..256")) << error;
}

TEST(Slice, RowsAboveTwiceMacroFail)
{
    const std::string error = error_of([] { slice_macro(kit_flat(), options_of(257, 64, nullptr)); });
    EXPECT_TRUE(contains(error, "N = 257 outside 2..256")) << error;
}

TEST(Slice, ColumnsBelowTwoFail)
{
    const std::string error = error_of([] { slice_macro(kit_flat(), options_of(32, 1, nullptr)); });
    EXPECT_TRUE(contains(error, "M = 1 outside 2..128")) << error;
}

TEST(Slice, ColumnsAboveTwiceMacroFail)
{
    const std::string error = error_of([] { slice_macro(kit_flat(), options_of(32, 129, nullptr)); });
    EXPECT_TRUE(contains(error, "M = 129 outside 2..128")) << error;
}

TEST(Slice, BitOutsideTheMacroFails)
{
    SliceOptions options = options_of(32, 64, nullptr);
    options.bit = 8;
    EXPECT_TRUE(contains(error_of([&] { slice_macro(kit_flat(), options); }), "bit 8 outside 0..7"));
    options.bit = -1;
    EXPECT_TRUE(contains(error_of([&] { slice_macro(kit_flat(), options); }), "bit -1 outside 0..7"));
    options.bit = 7;
    EXPECT_EQ(slice_macro(kit_flat(), options).report.column_held, 31);
}

TEST(Slice, SmallestSliceBuilds)
{
    EXPECT_NO_THROW(slice_macro(kit_flat(), options_of(2, 2, &wire())));
}

TEST(Slice, LargestSliceBuilds)
{
    EXPECT_NO_THROW(slice_macro(kit_flat(), options_of(256, 128, &wire())));
}

// FAILING INPUTS

TEST(Slice, MacroWithoutReplicaColumnFails)
{
    const Flat flat = flatten(read_spice(source("tests/cases/netlist/no_replica.sp")), "sram_no_replica");
    const std::string error = error_of([&] { slice_macro(flat, options_of(2, 2, nullptr)); });
    EXPECT_TRUE(contains(error, "no replica column")) << error;
}

TEST(Slice, GarbledWireFileFails)
{
    std::ifstream committed(source("tests/cases/wire/openram_dp_cell.rc"));
    const std::string path = ::testing::TempDir() + "slice_garbled_wire.rc";
    std::ofstream garbled(path);
    int mangled = 0, number = 0;
    for (std::string line; std::getline(committed, line);) {
        ++number;
        if (line == "c_bl0_br0 0.2139 fF") {
            line = "c_bl0_br0 0.21.39 fF";
            mangled = number;
        }
        garbled << line << "\n";
    }
    garbled.close();
    ASSERT_GT(mangled, 0);

    const std::string error = error_of([&] { read_wire_rc(path); });
    EXPECT_TRUE(contains(error, path + ":" + std::to_string(mangled) + ":")) << error;
    EXPECT_TRUE(contains(error, "0.21.39")) << error;
}

// HELD CELLS

TEST(Slice, HeldCountsAtThirtyTwoBySixtyFour)
{
    const SliceReport& report = wired().report;
    EXPECT_EQ(report.macro_rows, 128);
    EXPECT_EQ(report.macro_columns, 64);
    EXPECT_EQ(report.column_held, 31);
    EXPECT_EQ(report.row_held, 62);
    EXPECT_EQ(report.column_sections, 8);
    EXPECT_EQ(report.row_sections, 8);
}

TEST(Slice, HeldCountsAtTwoByTwo)
{
    const SliceReport report = slice_macro(kit_flat(), options_of(2, 2, &wire())).report;
    EXPECT_EQ(report.column_held, 1);
    EXPECT_EQ(report.row_held, 0);
}

// Every held cell of the word column must reach the bitlines, merged or not
TEST(Slice, MergedHeldDevicesKeepTheirMultiplier)
{
    const std::string array_master = kit_netlist().subckt("bitcell_array").instances.front().master;
    const Subckt& cell = kit_netlist().subckt(array_master);
    const int held = wired().report.column_held;
    ASSERT_EQ(held, 31);

    for (const std::string line : {"bl0", "br0", "bl1", "br1"}) {
        const std::set<std::string> groups = group_nodes(line, 8);
        int per_cell = 0;
        for (const Instance& device : cell.instances)
            for (const auto& node : device.nodes)
                if (node_key(node) == node_key(line)) {
                    ++per_cell;
                    break;
                }

        double total = 0.0;
        for (const auto& card : cards(wired().subckt))
            if (card[0][0] == 'X' && std::any_of(card.begin(), card.end(), [&](const std::string& field) { return groups.count(field) > 0; }))
                total += multiplier_of(card);
        EXPECT_GT(per_cell, 0) << line;
        EXPECT_DOUBLE_EQ(total, static_cast<double>(held * per_cell)) << line;
    }
}

// LADDERS
// Figures per cell from tests/cases/wire/openram_dp_cell.rc, for N = 32 and M = 64.

// Bitline b to t crosses 31 held cells and the live one: 32 * 1.3715 ohm = 43.888 ohm
TEST(SliceHand, BitlineResistance)
{
    EXPECT_NEAR(series_resistance(wired().subckt, "bl0", "bl0_t"), 43.888, 43.888e-3);
}

// Wordline l to r crosses 62 held cells, the other and the live word cell and the far replica
// column: 65 * 1.625 ohm = 105.625 ohm
TEST(SliceHand, WordlineResistance)
{
    EXPECT_NEAR(series_resistance(wired().subckt, "wl0", "wl0_far"), 105.625, 105.625e-3);
}

// 32 * 0.2139 fF = 6.8448 fF
TEST(SliceHand, BitlinePairCoupling)
{
    const double coupling = capacitance_between(wired().subckt, bitline_nodes("bl0", 8), bitline_nodes("br0", 8));
    EXPECT_NEAR(coupling / femtofarad, 6.8448, 6.8448e-3);
}

// Both wordlines are not laddered along the column, so their coupling is lumped to ground:
//   ground 0.2690 + cell 0.0967 + next 0.0115 + wl0 0.0327 + wl1 0.0242 = 0.4341 fF a cell
//   32 * 0.4341 fF = 13.8912 fF
TEST(SliceHand, BitlineCapacitanceToGround)
{
    const std::string ground = kit_flat().net_names[kit_flat().ground];
    const double to_ground = capacitance_between(wired().subckt, bitline_nodes("bl0", 8), {ground});
    EXPECT_NEAR(to_ground / femtofarad, 13.8912, 13.8912e-3);
}

// NODES AND PROBES

TEST(Slice, WithoutWireNoLadder)
{
    for (const auto& card : cards(bare().subckt))
        EXPECT_TRUE(card[0][0] != 'R' && card[0][0] != 'C') << card[0];
    EXPECT_TRUE(contains(bare().subckt, "\nVPROBE_wl0_far wl0_far wl0 0\n")) << bare().subckt.substr(0, 2000);
}

// The word cell sits at the top of its column and at w on the row, the far corner for port 0
TEST(Slice, WordCellOnFarNodes)
{
    const std::string& q = wired().word_q;
    ASSERT_FALSE(q.empty());
    bool port0 = false, port1 = false;
    for (const auto& card : cards(wired().subckt)) {
        if (card[0][0] != 'X' || !has_token(card, q))
            continue;
        port0 = port0 || (has_token(card, "bl0_t") && has_token(card, "wl0_w"));
        port1 = port1 || (has_token(card, "bl1") && has_token(card, "wl1_w"));
    }
    EXPECT_TRUE(port0) << "no access device of " << q << " on bl0_t and wl0_w";
    EXPECT_TRUE(port1) << "no access device of " << q << " on bl1 and wl1_w";
}

// With every ladder node folded back onto its line, the wired slice must hold exactly the devices of
// the bare one: the same nets, models and total multiplier on each
TEST(Slice, LaddersFoldBackToTheBareSlice)
{
    auto devices = [](const Slice& slice, bool fold) {
        std::map<std::string, double> total;
        std::istringstream lines(slice.subckt);
        for (std::string line; std::getline(lines, line);) {
            if (line.empty() || line[0] != 'X')
                continue;
            std::istringstream words(line);
            std::string word, key;
            words >> word;
            double multiplier = 0;
            while (words >> word) {
                if (word.rfind("m=", 0) == 0) {
                    multiplier = std::stod(word.substr(2));
                    continue;
                }
                if (fold) {
                    static const std::regex node("^(.*(bl|br)[01])_(b|t|g[0-9]+)$|^(wl[01])_(l|r|o|w|g[0-9]+|far)$");
                    std::smatch match;
                    if (std::regex_match(word, match, node))
                        word = match[1].matched ? match[1].str() : match[4].str();
                }
                key += " " + word;
            }
            total[key] += multiplier;
        }
        return total;
    };
    const auto folded = devices(wired(), true);
    const auto plain = devices(bare(), false);
    EXPECT_EQ(folded.size(), plain.size());
    for (const auto& [key, multiplier] : plain) {
        auto found = folded.find(key);
        ASSERT_NE(found, folded.end()) << key;
        EXPECT_DOUBLE_EQ(found->second, multiplier) << key;
    }
}
