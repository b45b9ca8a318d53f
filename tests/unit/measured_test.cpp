#include "measure/flow.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

using namespace poram::measure;

namespace {

BitArcs bit(double rise_delay, double fall_delay)
{
    BitArcs arcs;
    arcs.rise_delay_ns = rise_delay;
    arcs.rise_transition_ns = 0.3;
    arcs.fall_delay_ns = fall_delay;
    arcs.fall_transition_ns = 0.25;
    return arcs;
}

// one slew, one history a port, both ports alike
ReadResult one_slew(const std::vector<BitArcs>& bits)
{
    ReadResult result;
    result.histories = {{0, 4, "zero_same"}, {1, 4, "zero_same"}};
    result.arcs = {{bits, bits}};
    return result;
}

Grid grid(double base)
{
    Grid values(2);
    for (int slew = 0; slew < 2; ++slew)
        for (int load = 0; load < 3; ++load)
            values[slew].push_back(base + 0.01 * slew + 0.001 * load);
    return values;
}

HistoryTables history(const std::string& name, double rise, double fall)
{
    return {name, grid(rise), grid(0.3), grid(fall), grid(0.25)};
}

// A write of port 0: the return to 0 only
HistoryTables write_history(const std::string& name, double fall)
{
    return {name, {}, {}, grid(fall), grid(0.2), true};
}

Measured sample()
{
    Measured measured;
    measured.corner = "tt_025C_1v80";
    measured.slews_ns = {0.0125, 0.5};
    measured.loads_pf = {0.005, 0.04, 0.1};
    measured.bit_spread_ns = 0.0125;
    measured.zero_peak_v = 0.0031;
    measured.histories = {{history("zero_idle", 1.3, 0.9), history("one_other", 1.2, 0.95)}, {history("zero_same", 1.4, 1.0)}};
    measured.capacitance_pf = {{"addr0[0]", 0.00215}, {"clk0", 0.0123}};
    return measured;
}

// Tables of every history of the read sequence, each port's reads 0.1 ns apart on the rise
Measured sequence_sample()
{
    Measured measured = sample();
    measured.histories = {{}, {}};
    double rise = 1.2;
    for (const History& step : histories(read_sequence())) {
        rise += 0.1;
        measured.histories[step.port].push_back(step.write ? write_history(step.name, 0.7) : history(step.name, rise, 0.9));
    }
    return measured;
}

const ArcFigure& figure(const std::string& name)
{
    for (const ArcFigure& candidate : arc_figures())
        if (candidate.name == name)
            return candidate;
    throw std::runtime_error("no figure " + name);
}

// written with six significant digits
void expect_near(const Grid& read, const Grid& written, const std::string& name)
{
    ASSERT_EQ(read.size(), written.size()) << name;
    for (size_t slew = 0; slew < written.size(); ++slew) {
        ASSERT_EQ(read[slew].size(), written[slew].size()) << name;
        for (size_t load = 0; load < written[slew].size(); ++load)
            EXPECT_NEAR(read[slew][load], written[slew][load], 1e-9) << name << " " << slew << " " << load;
    }
}

std::string error_of(const std::string& text)
{
    try {
        read_measured(text, "measured.txt");
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

int line_of(const std::string& text, const std::string& part)
{
    const size_t at = text.find(part);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + part + "' in the text");
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

}  // namespace

TEST(WorstBits, RiseTakesSlowestAndFallTakesFastest)
{
    // load 0: bits 0 and 2, the slow and early bit first; load 1: bits 1 and 3, the slow and early bit last
    const Measured measured = worst_bits(one_slew({bit(1.40, 0.80), bit(1.10, 0.95), bit(1.25, 0.90), bit(1.35, 0.85)}), {0.0125}, {0.005, 0.04});
    for (int port = 0; port < 2; ++port) {
        ASSERT_EQ(measured.histories[port].size(), 1u);
        const HistoryTables& tables = measured.histories[port][0];
        EXPECT_EQ(tables.name, "zero_same");
        EXPECT_DOUBLE_EQ(tables.rise_delay[0][0], 1.40) << port;
        EXPECT_DOUBLE_EQ(tables.rise_delay[0][1], 1.35) << port;
        EXPECT_DOUBLE_EQ(tables.fall_delay[0][0], 0.80) << port;
        EXPECT_DOUBLE_EQ(tables.fall_delay[0][1], 0.85) << port;
    }
    EXPECT_NEAR(measured.bit_spread_ns, 0.25, 1e-12);
}

TEST(WorstBits, FindsOneSlowBitAndOneFastReturn)
{
    std::vector<BitArcs> bits(8, bit(1.20, 0.90));
    bits[5].rise_delay_ns = 1.32;
    bits[2].fall_delay_ns = 0.71;
    const Measured measured = worst_bits(one_slew(bits), {0.0125}, {0.005});
    for (int port = 0; port < 2; ++port) {
        EXPECT_DOUBLE_EQ(measured.histories[port][0].rise_delay[0][0], 1.32);
        EXPECT_DOUBLE_EQ(measured.histories[port][0].fall_delay[0][0], 0.71);
    }
    EXPECT_NEAR(measured.bit_spread_ns, 1.32 - 1.20, 1e-12);
}

TEST(WorstBits, WriteGetsTheReturnToZeroOnly)
{
    // the write's rise figures are 0, as parse_read leaves them; its bit spread must not count
    ReadResult result = one_slew({bit(1.40, 0.80), bit(1.10, 0.95)});
    result.histories.push_back({0, 2, "write_idle_then_zero", true});
    result.arcs[0].push_back({bit(0, 0.70), bit(0, 0.60)});
    const Measured measured = worst_bits(result, {0.0125}, {0.005});
    ASSERT_EQ(measured.histories[0].size(), 2u);
    const HistoryTables& write = measured.histories[0][1];
    EXPECT_EQ(write.name, "write_idle_then_zero");
    EXPECT_TRUE(write.write);
    EXPECT_TRUE(write.rise_delay.empty());
    EXPECT_TRUE(write.rise_transition.empty());
    EXPECT_DOUBLE_EQ(write.fall_delay[0][0], 0.60);
    EXPECT_NEAR(measured.bit_spread_ns, 0.30, 1e-12);
    EXPECT_FALSE(measured.histories[0][0].write);
}

TEST(WorstBits, PortWithOnlyAWriteFails)
{
    ReadResult result = one_slew({bit(1.2, 0.9)});
    result.histories[0].name = "write_idle_then_zero";
    result.histories[0].write = true;
    EXPECT_THROW(worst_bits(result, {0.0125}, {0.005}), Error);
}

TEST(WorstBits, PortWithoutReadFails)
{
    ReadResult result = one_slew({bit(1.2, 0.9)});
    result.histories[1].port = 0;
    result.histories[1].name = "one_other";
    EXPECT_THROW(worst_bits(result, {0.0125}, {0.005}), Error);
}

// SELECTION OVER HISTORIES
TEST(SelectHistory, RiseTakesTheSlowestHistoryInBothOrders)
{
    std::vector<HistoryTables> histories = {history("one_other", 1.2, 0.9), history("zero_idle", 1.5, 0.9)};
    Selected selected = select_history(histories, figure("rise_delay"));
    EXPECT_DOUBLE_EQ(selected.values[1][2], 1.512);
    EXPECT_EQ(selected.history[1][2], "zero_idle");

    std::reverse(histories.begin(), histories.end());
    selected = select_history(histories, figure("rise_delay"));
    EXPECT_DOUBLE_EQ(selected.values[0][0], 1.5);
    EXPECT_EQ(selected.history[0][0], "zero_idle");
}

TEST(SelectHistory, ReturnToZeroTakesTheFastestHistoryInBothOrders)
{
    std::vector<HistoryTables> histories = {history("one_other", 1.2, 0.7), history("zero_idle", 1.5, 0.9)};
    Selected selected = select_history(histories, figure("fall_delay"));
    EXPECT_DOUBLE_EQ(selected.values[0][1], 0.701);
    EXPECT_EQ(selected.history[0][1], "one_other");

    std::reverse(histories.begin(), histories.end());
    selected = select_history(histories, figure("fall_delay"));
    EXPECT_DOUBLE_EQ(selected.values[0][1], 0.701);
    EXPECT_EQ(selected.history[0][1], "one_other");
}

TEST(SelectHistory, EarlierWriteSetsTheReturnToZeroInBothOrders)
{
    std::vector<HistoryTables> histories = {history("zero_idle", 1.3, 0.9), write_history("write_idle_then_zero", 0.7)};
    for (int order = 0; order < 2; ++order) {
        Selected delay = select_history(histories, figure("fall_delay"));
        EXPECT_DOUBLE_EQ(delay.values[1][2], 0.712) << order;
        EXPECT_EQ(delay.history[1][2], "write_idle_then_zero") << order;
        Selected slew = select_history(histories, figure("fall_transition"));
        EXPECT_DOUBLE_EQ(slew.values[0][0], 0.2) << order;
        EXPECT_EQ(slew.history[0][0], "write_idle_then_zero") << order;
        std::reverse(histories.begin(), histories.end());
    }
}

TEST(SelectHistory, LaterWriteSetsNothingInBothOrders)
{
    HistoryTables write = write_history("masked_idle_then_zero", 1.1);
    write.fall_transition = grid(0.4);
    std::vector<HistoryTables> histories = {write, history("one_other", 1.2, 0.9)};
    for (int order = 0; order < 2; ++order) {
        Selected delay = select_history(histories, figure("fall_delay"));
        EXPECT_DOUBLE_EQ(delay.values[0][1], 0.901) << order;
        EXPECT_EQ(delay.history[0][1], "one_other") << order;
        EXPECT_EQ(select_history(histories, figure("fall_transition")).history[1][0], "one_other") << order;
        std::reverse(histories.begin(), histories.end());
    }
}

TEST(SelectHistory, WriteNeverSetsTheRise)
{
    // rise tables that would be the largest and the smallest, were the write to take part
    HistoryTables write = write_history("write_idle_then_zero", 0.7);
    write.rise_delay = grid(9.0);
    write.rise_transition = grid(0.01);
    std::vector<HistoryTables> histories = {write, history("zero_idle", 1.3, 0.9), history("one_other", 1.2, 0.8)};
    for (int order = 0; order < 2; ++order) {
        Selected delay = select_history(histories, figure("rise_delay"));
        EXPECT_DOUBLE_EQ(delay.values[0][0], 1.3) << order;
        EXPECT_EQ(delay.history[0][0], "zero_idle") << order;
        for (const auto& row : select_history(histories, figure("rise_transition")).history)
            for (const auto& name : row)
                EXPECT_NE(name, "write_idle_then_zero") << order;
        EXPECT_EQ(setting_history(histories, &HistoryTables::rise_delay, true, {0.0125, 0.5}, {0.005, 0.04, 0.1}, 0.1, 0.02), "zero_idle") << order;
        EXPECT_NE(setting_history(histories, &HistoryTables::rise_transition, false, {0.0125, 0.5}, {0.005, 0.04, 0.1}, 0.1, 0.02),
                  "write_idle_then_zero")
            << order;
        EXPECT_EQ(setting_history(histories, &HistoryTables::fall_delay, false, {0.0125, 0.5}, {0.005, 0.04, 0.1}, 0.1, 0.02), "write_idle_then_zero")
            << order;
        std::reverse(histories.begin(), histories.end());
    }

    // a write alone sets no rise
    EXPECT_THROW(select_history({write}, figure("rise_delay")), Error);
    EXPECT_THROW(setting_history({write}, &HistoryTables::rise_delay, true, {0.0125, 0.5}, {0.005, 0.04, 0.1}, 0.1, 0.02), Error);
}

TEST(SelectHistory, EntriesAreSetPointByPoint)
{
    // zero_idle is slower at the small load, one_other at the large one
    HistoryTables zero = history("zero_idle", 1.3, 0.9);
    HistoryTables one = history("one_other", 1.2, 0.9);
    one.rise_delay[0][2] = 1.45;
    Selected selected = select_history({zero, one}, figure("rise_delay"));
    EXPECT_EQ(selected.history[0][0], "zero_idle");
    EXPECT_EQ(selected.history[0][2], "one_other");
    EXPECT_DOUBLE_EQ(selected.values[0][2], 1.45);
}

TEST(SelectHistory, DelayAndSlewMaximaFromDifferentHistories)
{
    // the read after a 1 has the larger slew, the read after a 0 the larger delay
    HistoryTables one = history("one_other", 2.889, 0.9);
    one.rise_transition = grid(1.281);
    HistoryTables zero = history("zero_same", 3.474, 0.9);
    zero.rise_transition = grid(0.781);
    const std::vector<HistoryTables> histories = {one, zero};
    EXPECT_EQ(select_history(histories, figure("rise_delay")).history[0][0], "zero_same");
    EXPECT_EQ(select_history(histories, figure("rise_transition")).history[0][0], "one_other");
    EXPECT_DOUBLE_EQ(select_history(histories, figure("rise_transition")).values[0][0], 1.281);
}

TEST(SelectHistory, UnequalTablesFail)
{
    HistoryTables short_one = history("one_other", 1.2, 0.9);
    short_one.rise_delay.pop_back();
    EXPECT_THROW(select_history({history("zero_same", 1.3, 0.9), short_one}, figure("rise_delay")), Error);
    EXPECT_THROW(select_history({}, figure("rise_delay")), Error);
}

TEST(SettingHistory, NoHistoryFails)
{
    EXPECT_THROW(setting_history({}, &HistoryTables::rise_delay, true, {0, 1}, {0, 1}, 0.5, 0.5), Error);
}

TEST(SettingHistory, InterpolatesEachHistoryOffTheGrid)
{
    // slews 0 and 1 ns, loads 0 and 1 pF; every corner of each table differs
    const std::vector<double> slews = {0, 1}, loads = {0, 1};
    HistoryTables a{"one_other", {{1.0, 2.0}, {3.0, 4.0}}, {}, {{1.0, 2.0}, {3.0, 4.0}}, {}};
    HistoryTables b{"zero_same", {{2.0, 1.5}, {2.5, 3.1}}, {}, {{2.0, 1.5}, {2.5, 3.1}}, {}};
    // at (0.25, 0.25): a = 1 + 0.5 + 0.25 = 1.75
    // b = 0.5625 * 2 + 0.1875 * 1.5 + 0.1875 * 2.5 + 0.0625 * 3.1 = 1.125 + 0.28125 + 0.46875 + 0.19375 = 2.06875
    EXPECT_EQ(setting_history({a, b}, &HistoryTables::rise_delay, true, slews, loads, 0.25, 0.25), "zero_same");
    EXPECT_EQ(setting_history({b, a}, &HistoryTables::fall_delay, false, slews, loads, 0.25, 0.25), "one_other");
    // at (0.9, 0.8) in the last interval: a = 1 + 1.8 + 0.8 = 3.6; b = 0.02 * 2 + 0.18 * 2.5 + 0.08 * 1.5 + 0.72 * 3.1 = 2.842
    EXPECT_EQ(setting_history({b, a}, &HistoryTables::rise_delay, true, slews, loads, 0.9, 0.8), "one_other");
    EXPECT_EQ(setting_history({a, b}, &HistoryTables::fall_delay, false, slews, loads, 0.9, 0.8), "zero_same");
}

// CACHED MEASUREMENTS
TEST(Measured, WritesAndReadsBack)
{
    const Measured written = sample();
    const Measured read = read_measured(write_measured(written), "measured.txt");
    EXPECT_EQ(read.corner, written.corner);
    EXPECT_EQ(read.slews_ns, written.slews_ns);
    EXPECT_EQ(read.loads_pf, written.loads_pf);
    EXPECT_DOUBLE_EQ(read.bit_spread_ns, written.bit_spread_ns);
    EXPECT_DOUBLE_EQ(read.zero_peak_v, written.zero_peak_v);
    ASSERT_EQ(read.histories.size(), 2u);
    ASSERT_EQ(read.histories[0].size(), 2u);
    ASSERT_EQ(read.histories[1].size(), 1u);
    for (size_t port = 0; port < 2; ++port)
        for (size_t index = 0; index < written.histories[port].size(); ++index) {
            const HistoryTables& got = read.histories[port][index];
            const HistoryTables& want = written.histories[port][index];
            EXPECT_EQ(got.name, want.name);
            for (const ArcFigure& each : arc_figures())
                expect_near(got.*each.grid, want.*each.grid, want.name + " " + each.name);
        }
    EXPECT_EQ(read.capacitance_pf, written.capacitance_pf);
}

TEST(Measured, WriteHistoryHasTheReturnToZeroOnly)
{
    const Measured written = sequence_sample();
    const std::string text = write_measured(written);
    EXPECT_TRUE(contains(text, "history 0 write_idle_after_idle_then_zero write\nfall_delay\n0 0.7 0.701 0.702\n1 0.71 0.711 0.712\nfall_transition\n"))
        << text;
    EXPECT_TRUE(contains(text, "history 0 zero_idle\nrise_delay\n")) << text;

    const Measured read = read_measured(text, "measured.txt");
    ASSERT_EQ(read.histories[0].size(), written.histories[0].size());
    for (size_t index = 0; index < written.histories[0].size(); ++index) {
        const HistoryTables& got = read.histories[0][index];
        EXPECT_EQ(got.name, written.histories[0][index].name);
        EXPECT_EQ(got.write, written.histories[0][index].write) << got.name;
        for (const ArcFigure& each : arc_figures())
            expect_near(got.*each.grid, written.histories[0][index].*each.grid, got.name + " " + each.name);
    }
    EXPECT_NO_THROW(match_sequence(read, histories(read_sequence()), "measured.txt"));
}

TEST(Measured, RiseInAWriteHistoryFails)
{
    const std::string text = replaced(write_measured(sequence_sample()), "history 0 write_idle_after_idle_then_zero write\n",
                                      "history 0 write_idle_after_idle_then_zero write\nrise_delay\n0 1 1 1 1\n1 1 1 1 1\n");
    const std::string message = error_of(text);
    EXPECT_TRUE(contains(message, "measured.txt:" + std::to_string(line_of(text, "rise_delay\n0 1 1 1 1")) + ":")) << message;
    EXPECT_TRUE(contains(message, "rise_delay in the write history write_idle_after_idle_then_zero")) << message;
}

TEST(Measured, WriteMarkGarbledOrLostFails)
{
    const std::string whole = write_measured(sequence_sample());
    EXPECT_TRUE(contains(error_of(replaced(whole, "_idle_then_zero write\n", "_idle_then_zero writes\n")), "unparsed history line"));
    EXPECT_TRUE(contains(error_of(replaced(whole, "_idle_then_zero write\n", "_idle_then_zero write fall\n")), "unparsed history line"));
    // without its mark the write is read as a read of 1 that lacks its rise
    const std::string message = error_of(replaced(whole, "_idle_then_zero write\n", "_idle_then_zero\n"));
    EXPECT_TRUE(contains(message, "history write_idle_after_idle_then_zero has 0 rows of rise_delay for 2 slews")) << message;
}

TEST(Measured, MissingOrExtraHistoryFails)
{
    const std::string whole = write_measured(sequence_sample());
    const auto sequence = histories(read_sequence());
    auto mismatch = [&](const std::string& text) {
        try {
            match_sequence(read_measured(text, "measured.txt"), sequence, "measured.txt");
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    // the write's block left out
    const size_t start = whole.find("history 0 write_idle_after_idle_then_zero write\n");
    const size_t end = whole.find("history 0 zero_idle\n");
    ASSERT_LT(start, end);
    std::string missing = whole;
    missing.erase(start, end - start);
    EXPECT_TRUE(contains(mismatch(missing), "port 0 are not those of the read sequence: missing write_idle_after_idle_then_zero (write)")) << mismatch(missing);

    // a second copy of it under another name
    std::string extra = whole;
    extra.insert(end, replaced(whole.substr(start, end - start), "write_idle_after_idle_then_zero", "write_idle_after_idle_then_one"));
    EXPECT_TRUE(contains(mismatch(extra), "extra write_idle_after_idle_then_one (write)")) << mismatch(extra);

    // a read of port 1 left out
    const size_t read_start = whole.find("history 1 one_idle\n");
    std::string no_read = whole;
    no_read.erase(read_start, whole.find("capacitance\n") - read_start);
    EXPECT_TRUE(contains(mismatch(no_read), "port 1 are not those of the read sequence: missing one_idle")) << mismatch(no_read);

    // the write read back as a read, and the histories out of order
    Measured as_read = sequence_sample();
    as_read.histories[0][0] = history("write_idle_after_idle_then_zero", 1.3, 0.7);
    EXPECT_THROW(match_sequence(as_read, sequence, "measured"), Error);
    Measured swapped = sequence_sample();
    std::swap(swapped.histories[0][0], swapped.histories[0][1]);
    try {
        match_sequence(swapped, sequence, "measured");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_TRUE(contains(error.what(), "out of order")) << error.what();
    }
}

TEST(Measured, TruncatedFileNamesLine)
{
    const std::string whole = write_measured(sample());
    const std::string text = replaced(whole, "end\n", "");
    const std::string message = error_of(text);
    EXPECT_TRUE(contains(message, "measured.txt:" + std::to_string(line_of(whole, "end\n") - 1) + ":")) << message;
    EXPECT_TRUE(contains(message, "end")) << message;
}

TEST(Measured, ShortRowNamesLine)
{
    const std::string text = replaced(write_measured(sample()), "1 1.41 1.411 1.412\n", "1 1.41 1.411\n");
    const std::string message = error_of(text);
    EXPECT_TRUE(contains(message, "measured.txt:" + std::to_string(line_of(text, "1 1.41 1.411\n")) + ":")) << message;
}

TEST(Measured, MissingRowOfAHistoryFails)
{
    const std::string text = replaced(write_measured(sample()), "fall_transition\n0 0.25 0.251 0.252\n1 0.26 0.261 0.262\nhistory 0 one_other",
                                      "fall_transition\n0 0.25 0.251 0.252\nhistory 0 one_other");
    const std::string message = error_of(text);
    EXPECT_TRUE(contains(message, "history zero_idle has 1 rows of fall_transition for 2 slews")) << message;
}

TEST(Measured, RepeatedHistoryFails)
{
    const std::string text = replaced(write_measured(sample()), "history 0 one_other", "history 0 zero_idle");
    EXPECT_TRUE(contains(error_of(text), "history zero_idle of port 0 appears twice")) << error_of(text);
}

TEST(Measured, PortWithoutHistoryFails)
{
    Measured measured = sample();
    measured.histories.pop_back();
    EXPECT_TRUE(contains(error_of(write_measured(measured)), "a port has no read history")) << error_of(write_measured(measured));
}

TEST(Measured, UnparsedLineNamesLine)
{
    const std::string text = replaced(write_measured(sample()), "bit_spread", "spread by bit 0.0125\nbit_spread");
    const std::string message = error_of(text);
    EXPECT_TRUE(contains(message, "measured.txt:4:")) << message;
    EXPECT_TRUE(contains(message, "spread by bit")) << message;
}

TEST(Measured, GarbledValueNamesLine)
{
    const std::string text = replaced(write_measured(sample()), "0 1.3 1.301 1.302\n", "0 1.3 1.3o1 1.302\n");
    const std::string message = error_of(text);
    EXPECT_TRUE(contains(message, "measured.txt:" + std::to_string(line_of(text, "0 1.3 1.3o1")) + ":")) << message;
}
