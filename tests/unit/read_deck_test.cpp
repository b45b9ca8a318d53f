#include "measure/read_deck.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace poram::measure;
namespace ngspice = poram::ngspice;

namespace {

const std::string macro = "sky130_sram_1kbyte_1rw1r_8x1024_8";
using Op = Operation;

ngspice::MacroPins two_bit_pins()
{
    return ngspice::macro_pins(macro, {"addr0[0]", "addr0[1]", "addr1[0]", "addr1[1]", "din0[0]", "din0[1]", "csb0", "csb1", "web0", "clk0", "clk1",
                              "wmask0[0]", "dout0[0]", "dout0[1]", "dout1[0]", "dout1[1]", "vccd1", "vssd1"});
}

// Reads of 1 after a read of 0 (cycle 4) and after a read of 1 (cycle 5), the other port reading too;
// the write of ones in cycle 2 returns to 0 before the read of 0 of cycle 3
std::vector<Cycle> short_sequence()
{
    return {{Op::idle, Op::idle}, {Op::write_one, Op::idle}, {Op::read_zero, Op::read_zero},
            {Op::read_one, Op::read_one}, {Op::read_one, Op::read_one}, {Op::read_zero, Op::read_zero}};
}

ReadPlan two_slew_plan()
{
    ReadPlan plan;
    plan.models = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice";
    plan.cut_file = "cut.sp";
    plan.corner = ngspice::corner("ss_100C_1v60");
    plan.cycles = short_sequence();
    plan.slews_ns = {0.0125, 0.5};
    plan.bit_loads_pf = {0.005, 0.04};
    plan.word_address = 0;
    plan.other_address = 1;
    plan.state = {{"q0", 0}, {"qb0", 1}, {"q1", 1}, {"qb1", 0}};
    return plan;
}

const std::vector<std::string> figures = {"rise_delay", "rise_transition", "fall_delay", "fall_transition"};

// ngspice's own layout: "name = value targ= ... trig= ..."; value = base + 0.01 per port, bit and run,
// 0.1 ns more after a read of 0 and 0.2 ns less after a write. A write has its return to 0 only.
std::string output(const std::vector<std::string>& drop = {}, const std::string& replace_name = "", const std::string& replace_value = "",
                   const std::vector<Cycle>& cycles = short_sequence())
{
    std::ostringstream text;
    text << "Circuit: * Poram read deck\n\n";
    const std::vector<double> base = {1.2e-9, 0.3e-9, 0.9e-9, 0.25e-9};
    for (int run = 0; run < 2; ++run) {
        text << "\nporam run " << run << "\nDoing analysis at TEMP = 100.000000 and TNOM = 30.000000\n\n";
        for (const History& history : histories(cycles))
            for (int bit = 0; bit < 2; ++bit)
                for (size_t figure = history.write ? 2 : 0; figure < figures.size(); ++figure) {
                    const int port = history.port;
                    std::string name = figures[figure] + "_" + std::to_string(port) + "_" + std::to_string(bit) + "_" + history.name;
                    double value = base[figure] + 0.01e-9 * (port + bit + run) + (history.name == "zero_same" ? 0.1e-9 : history.write ? -0.2e-9 : 0);
                    char line[160];
                    std::snprintf(line, sizeof line, "%-30s =  %e targ=  2.9e-08 trig=  2.8e-08", name.c_str(), value);
                    std::string written = line;
                    if (name == replace_name)
                        written = name + " = " + replace_value;
                    bool dropped = false;
                    for (const auto& gone : drop)
                        dropped = dropped || gone == name;
                    if (!dropped)
                        text << written << "\n";
                }
        for (const ZeroRead& read : zero_reads(cycles))
            for (int bit = 0; bit < 2; ++bit) {
                std::string name = "zero_peak_" + std::to_string(read.port) + "_" + std::to_string(bit) + "_c" + std::to_string(read.cycle);
                text << (name == replace_name ? name + " = " + replace_value : name + " =  1.200000e-02 at=  3.8e-08") << "\n";
            }
        for (size_t cycle = 1; cycle <= cycles.size(); ++cycle) {
            const Operation op = cycles[cycle - 1].port0;
            if (op != Op::write_one && op != Op::write_zero && op != Op::masked_write)
                continue;
            for (int bit = 0; bit < 2; ++bit) {
                std::string name = "write_peak_" + std::to_string(bit) + "_c" + std::to_string(cycle);
                double peak = (op == Op::masked_write ? 1.4 : op == Op::write_zero ? 0.03 : 1.1) + 0.1 * bit + 0.01 * run;
                text << (name == replace_name ? name + " = " + replace_value : name + " =  " + std::to_string(peak) + " at=  2.1e-08") << "\n";
            }
        }
    }
    return text.str();
}

int count(const std::string& text, const std::string& part)
{
    int found = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size()))
        ++found;
    return found;
}

std::string error_of(const std::string& text)
{
    try {
        parse_read(text, two_bit_pins(), two_slew_plan(), "deck.sp");
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string history_error(const std::vector<Cycle>& cycles)
{
    try {
        histories(cycles);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(MacroPins, CountsBusesAndSupplies)
{
    const ngspice::MacroPins pins = two_bit_pins();
    EXPECT_EQ(pins.address_bits, 2);
    EXPECT_EQ(pins.data_bits, 2);
    EXPECT_EQ(pins.mask_bits, 1);
    EXPECT_EQ(pins.power, "vccd1");
    EXPECT_EQ(pins.ground, "vssd1");
}

TEST(Histories, SequenceReadsEveryHistoryOfBothPorts)
{
    std::vector<std::string> port0, port1, writes;
    for (const History& read : histories(read_sequence())) {
        (read.port == 0 ? port0 : port1).push_back(read.name);
        if (read.write)
            writes.push_back(read.name);
    }
    EXPECT_EQ(port0, (std::vector<std::string>{"write_idle_after_idle_then_zero", "zero_idle", "one_other_after_idle", "one_idle", "zero_same",
                                               "one_same", "one_other", "one_same_after_zero", "zero_same_after_one", "write_zero_idle",
                                               "write_zero_same_after_idle", "idle_same_after_zero", "idle_other_after_one", "zero_same_after_idle",
                                               "write_idle_after_zero_then_masked_write", "masked_idle_after_write_one_then_zero",
                                               "masked_idle_after_zero_then_one", "masked_idle", "idle_same_after_one", "idle_same", "idle_idle",
                                               "one_same_after_idle", "write_idle_after_zero_then_one", "write_one_same_after_idle",
                                               "masked_idle_after_idle_then_one", "masked_same_after_idle"}));
    EXPECT_EQ(port1, (std::vector<std::string>{"zero_same", "one_same", "zero_same_after_one", "one_other", "one_same_after_zero",
                                               "idle_same_after_write_zero", "zero_same_after_idle", "zero_idle", "one_idle", "idle_same_after_zero",
                                               "idle_idle", "one_same_after_idle", "idle_same", "idle_same_after_one", "idle_same_after_write_one",
                                               "idle_same_after_masked"}));
    EXPECT_EQ(writes, (std::vector<std::string>{"write_idle_after_idle_then_zero", "write_idle_after_zero_then_masked_write",
                                                "masked_idle_after_write_one_then_zero", "masked_idle_after_zero_then_one",
                                                "write_idle_after_zero_then_one", "masked_idle_after_idle_then_one"}));
}

TEST(Histories, SequenceReadsTheWordOnBothPortsAfterEveryPairOfPreviousCycles)
{
    // Port 1 reads 1, reads 0 or is deselected; port 0 does the same or writes with port 1 deselected
    std::vector<std::pair<Op, Op>> pairs;
    for (Op before0 : {Op::read_one, Op::read_zero, Op::idle})
        for (Op before1 : {Op::read_one, Op::read_zero, Op::idle})
            pairs.emplace_back(before0, before1);
    for (Op write : {Op::write_one, Op::write_zero, Op::masked_write})
        pairs.emplace_back(write, Op::idle);
    const auto& cycles = read_sequence();
    for (const auto& [before0, before1] : pairs) {
        bool found = false;
        for (size_t cycle = 1; cycle < cycles.size(); ++cycle)
            found = found || (cycles[cycle].port0 == Op::read_one && cycles[cycle].port1 == Op::read_one && cycles[cycle - 1].port0 == before0 &&
                              cycles[cycle - 1].port1 == before1);
        EXPECT_TRUE(found) << static_cast<int>(before0) << " " << static_cast<int>(before1);
    }
}

TEST(Histories, NameTheOtherPortsPreviousCycleWhereItsAmplifierFires)
{
    // cycle 5: both read 1, port 0 after its read of 1 and port 1 after its read of 0; cycle 6: port 1's read
    // of 0 follows its read of 1, as port 0's read does, so no suffix; cycle 7: port 1 is deselected, so its
    // previous read of 0 is not named; cycle 10: after a write of ones, whose name differs from a write of zeros
    const std::vector<Cycle> cycles = {{Op::idle, Op::idle},          {Op::write_one, Op::idle}, {Op::read_zero, Op::read_zero},
                                       {Op::read_one, Op::read_zero}, {Op::read_one, Op::read_one}, {Op::read_one, Op::read_zero},
                                       {Op::read_one, Op::idle},      {Op::read_zero, Op::idle},  {Op::write_one, Op::idle},
                                       {Op::read_one, Op::read_one},  {Op::read_zero, Op::read_zero}};
    std::vector<std::string> names;
    for (const History& found : histories(cycles))
        names.push_back(std::to_string(found.port) + " " + found.name);
    EXPECT_EQ(names, (std::vector<std::string>{"0 write_idle_after_idle_then_zero", "0 zero_other", "0 one_same_after_zero", "1 zero_same_after_one",
                                               "0 one_other", "0 one_idle", "0 write_idle_after_zero_then_one", "0 write_one_same_after_idle",
                                               "1 idle_same_after_write_one"}));
}

TEST(Histories, DipSequenceReadsTheWordAfterWritesReadsAndDeselectedCycles)
{
    std::vector<std::string> port0, port1;
    for (const History& found : histories(dip_sequence()))
        (found.port == 0 ? port0 : port1).push_back(found.name);
    EXPECT_EQ(port0, (std::vector<std::string>{"write_idle_after_idle_then_zero", "zero_idle", "one_idle", "masked_idle_after_zero_then_one",
                                               "masked_same_after_idle",
                                               "write_idle_after_zero_then_one", "write_one_same_after_idle", "one_same", "one_other",
                                               "one_same_after_zero"}));
    EXPECT_EQ(port1, (std::vector<std::string>{"zero_idle", "one_idle", "idle_idle", "idle_same_after_masked", "idle_same_after_write_one", "one_same",
                                               "zero_same_after_one"}));
}

TEST(Histories, WriteOfOnesIsAReturnOnlyHistory)
{
    const std::vector<History> found = histories(short_sequence());
    ASSERT_EQ(found.size(), 5u);
    EXPECT_EQ(found[0].name, "write_idle_after_idle_then_zero");
    EXPECT_EQ(found[0].port, 0);
    EXPECT_EQ(found[0].cycle, 2);
    EXPECT_TRUE(found[0].write);
    for (size_t index = 1; index < found.size(); ++index)
        EXPECT_FALSE(found[index].write) << found[index].name;
}

TEST(Histories, WriteBeforeDeselectedCycleFails)
{
    auto cycles = short_sequence();
    cycles.insert(cycles.begin() + 2, Cycle{Op::idle, Op::read_zero});
    EXPECT_TRUE(contains(history_error(cycles), "port 0 cycle 2: the write is not followed by a selected cycle")) << history_error(cycles);
}

TEST(Histories, MaskedWriteIsAHistoryOnlyOverOnes)
{
    // before the write of ones the target word stores 0, so dout0 stays low and nothing returns
    std::vector<Cycle> cycles = {{Op::idle, Op::idle}, {Op::masked_write, Op::idle}, {Op::read_zero, Op::idle}, {Op::write_one, Op::idle},
                                 {Op::masked_write, Op::read_zero}, {Op::read_one, Op::idle}, {Op::read_zero, Op::idle}};
    std::vector<std::string> names;
    for (const History& found : histories(cycles))
        names.push_back(found.name + (found.write ? " write" : ""));
    EXPECT_EQ(names, (std::vector<std::string>{"write_idle_after_zero_then_masked_write write", "masked_other_after_write_one_then_one write",
                                               "masked_idle"}));
}

TEST(Histories, RepeatedWriteHistoryFails)
{
    // cycle 8 writes after a deselected cycle and before a read of 0, as cycle 2 does
    auto cycles = short_sequence();
    cycles.push_back({Op::idle, Op::idle});
    cycles.push_back({Op::write_one, Op::idle});
    cycles.push_back({Op::read_zero, Op::idle});
    EXPECT_TRUE(contains(history_error(cycles), "history write_idle_after_idle_then_zero is already written in cycle 2")) << history_error(cycles);
}

TEST(Histories, ReadOfOneBeforeDeselectedCycleFails)
{
    auto cycles = short_sequence();
    cycles.back().port1 = Op::idle;
    cycles[4].port1 = Op::read_one;
    cycles.push_back({Op::read_zero, Op::idle});
    cycles[5].port1 = Op::idle;
    EXPECT_TRUE(contains(history_error(cycles), "port 1 cycle 5: the read of 1 is not followed by a selected cycle")) << history_error(cycles);

    auto last = short_sequence();
    last.pop_back();
    EXPECT_TRUE(contains(history_error(last), "cycle 5: the read of 1 is not followed")) << history_error(last);
}

TEST(Histories, RepeatedHistoryFails)
{
    auto cycles = short_sequence();
    cycles.push_back({Op::read_one, Op::read_one});
    cycles.push_back({Op::read_zero, Op::read_zero});
    // cycle 7 follows a read of 0 with the other port reading, as cycle 4 does
    EXPECT_TRUE(contains(history_error(cycles), "history zero_same is already read in cycle 4")) << history_error(cycles);
}

TEST(Histories, PortOneCannotWrite)
{
    auto plan = two_slew_plan();
    plan.cycles[2].port1 = Op::write_zero;
    EXPECT_THROW(read_deck("{stimulus}", two_bit_pins(), plan), Error);
}

TEST(ReadDeck, FillsEveryFieldAndOneRunPerSlew)
{
    const std::string deck_template =
        "* {macro} {corner}\n.lib \"{models}\" {section}\n.include \"{cut}\"\n.temp {temperature}\n.param supply={supply}\n"
        "VSUPPLY {power} 0 {supply}\nVRETURN {ground} 0 0\n{stimulus}\n{loads}\nXMACRO {ports} {macro}\n{initial}\n.control\n{runs}\n.endc\n";
    const std::string deck = read_deck(deck_template, two_bit_pins(), two_slew_plan());

    for (const char* field : {"macro", "corner", "models", "section", "cut", "temperature", "supply", "power", "ground", "stimulus",
                              "loads", "ports", "initial", "runs"})
        EXPECT_FALSE(contains(deck, std::string("{") + field + "}")) << field;
    EXPECT_TRUE(contains(deck, " addr0[0] addr0[1] addr1[0] addr1[1] din0[0] din0[1] csb0 csb1\n+ web0 ")) << deck;
    EXPECT_TRUE(contains(deck, "v(xmacro.qb1)=0")) << deck;

    // one run a slew: a 10 to 90 percent slew of 0.5 ns is a full ramp of 0.625 ns
    EXPECT_EQ(count(deck, "alter @vclock0[pulse]"), 2);
    EXPECT_EQ(count(deck, "alter @vclock1[pulse]"), 2);
    EXPECT_EQ(count(deck, " 0.015625n 0.015625n "), 4);  // both sources start at the first slew
    EXPECT_EQ(count(deck, " 0.625n 0.625n "), 2);
    const size_t second = deck.find("echo \"poram run 1\"");
    ASSERT_NE(second, std::string::npos);

    // six cycles of 8 ns and one more for the last read's window
    EXPECT_EQ(count(deck, "tran 10p 56n 0 0.05n"), 2);
    for (const std::string& run : {deck.substr(0, second), deck.substr(second)}) {
        for (const char* tag : {"0_0", "0_1", "1_0", "1_1"})
            for (const std::string history : {"zero_same", "one_same"}) {
                for (const std::string figure : {"rise_delay", "fall_delay"})
                    EXPECT_EQ(count(run, "meas tran " + figure + "_" + tag + "_" + history + " "), 1) << figure << "_" << tag << "_" << history;
                for (const std::string figure : {"rise_transition", "fall_transition"}) {
                    const std::string name = figure + "_" + tag + "_" + history;
                    EXPECT_EQ(count(run, "meas tran " + name + "_start "), 1) << name;
                    EXPECT_EQ(count(run, "meas tran " + name + "_end "), 1) << name;
                    EXPECT_EQ(count(run, "let " + name + " = " + name + "_end - " + name + "_start\nprint " + name + "\n"), 1) << name;
                }
            }
        EXPECT_EQ(count(run, "meas tran zero_peak_"), 2 * 2 * 2);
        EXPECT_EQ(count(run, "meas tran write_peak_"), 2);
    }
    // the write of cycle 2: the return to 0 of each bit of port 0, no rise
    for (const std::string& run : {deck.substr(0, second), deck.substr(second)})
        for (const char* bit : {"0", "1"}) {
            const std::string tag = std::string("0_") + bit + "_write_idle_after_idle_then_zero";
            EXPECT_EQ(count(run, "meas tran fall_delay_" + tag + " "), 1) << tag;
            EXPECT_EQ(count(run, "meas tran fall_transition_" + tag + "_start "), 1) << tag;
            EXPECT_EQ(count(run, "rise_delay_" + tag), 0) << tag;
            EXPECT_EQ(count(run, "rise_transition_" + tag), 0) << tag;
        }
    EXPECT_EQ(count(deck, "meas tran "), 2 * (2 * 2 * 2 * 6 + 8 + 2 + 2 * 3));
}

TEST(ReadDeck, UsageMarksAroundEveryTransient)
{
    EXPECT_EQ(count(read_deck("{runs}", two_bit_pins(), two_slew_plan()), "rusage"), 0);
    ReadPlan plan = two_slew_plan();
    plan.usage_marks = true;
    const std::string deck = read_deck("{runs}", two_bit_pins(), plan);
    // one at the start of the control block, and a pair around each of the two transients
    EXPECT_EQ(count(deck, "rusage totalcputime\n"), 5);
    EXPECT_EQ(deck.find("rusage totalcputime\necho \"poram run 0\""), 0u) << deck;
    EXPECT_EQ(count(deck, "rusage totalcputime\ntran 10p 56n 0 0.05n\nrusage totalcputime\n"), 2);
}

TEST(ReadDeck, MeasuresEachReadInItsOwnCycle)
{
    const std::string deck = read_deck("{runs}", two_bit_pins(), two_slew_plan());
    // period 8 ns, high 4 ns, guard 1 ns: the read of cycle 5 falls at 44 ns and returns to 0 after 48 ns
    EXPECT_TRUE(contains(deck, "meas tran rise_delay_0_1_one_same trig v(clk0) val=0.8 td=43n fall=1 targ v(dout0[1]) val=0.8 td=43n rise=1"))
        << deck;
    EXPECT_TRUE(contains(deck, "meas tran fall_delay_1_0_zero_same trig v(clk1) val=0.8 td=39n rise=1 targ v(dout1[0]) val=0.8 td=39n fall=1"))
        << deck;
    EXPECT_TRUE(contains(deck, "meas tran zero_peak_1_1_c6 max v(dout1[1]) from=52n to=56n")) << deck;

    // slews end at the last crossing of the far threshold before the next edge of the clock
    EXPECT_TRUE(contains(deck, "meas tran rise_transition_0_1_one_same_start when v(dout0[1])=0.16 rise=1 from=43n to=48n\n"
                               "meas tran rise_transition_0_1_one_same_end when v(dout0[1])=1.44 rise=LAST from=43n to=48n\n"))
        << deck;
    EXPECT_TRUE(contains(deck, "meas tran fall_transition_1_0_zero_same_start when v(dout1[0])=1.44 fall=1 from=39n to=44n\n"
                               "meas tran fall_transition_1_0_zero_same_end when v(dout1[0])=0.16 fall=LAST from=39n to=44n\n"))
        << deck;
}

TEST(ReadDeck, MaskedWriteHoldsTheMaskLow)
{
    ReadPlan plan = two_slew_plan();
    plan.cycles.insert(plan.cycles.begin() + 2, Cycle{Op::masked_write, Op::idle});
    const std::string deck = read_deck("{stimulus}", two_bit_pins(), plan);
    // cycle 3 at 24 ns: web0 stays low from the write of cycle 2, din0 goes to 0, wmask0 is low for that cycle only
    EXPECT_TRUE(contains(deck, "VWRITE0 web0 0 PWL(0 1.6 14n 1.6 14.05n 0 30n 0 30.05n 1.6)")) << deck;
    EXPECT_TRUE(contains(deck, "VDATA0 din0[0] 0 PWL(0 0 14n 0 14.05n 1.6 22n 1.6 22.05n 0)")) << deck;
    EXPECT_TRUE(contains(deck, "VMASK0 wmask0[0] 0 PWL(0 1.6 22n 1.6 22.05n 0 30n 0 30.05n 1.6)")) << deck;
}

TEST(ReadDeck, StimulusFollowsTheCycles)
{
    const std::string deck = read_deck("{stimulus}", two_bit_pins(), two_slew_plan());
    // port 0 selected from cycle 2, port 1 from cycle 3; each change ramps 2 ns before its edge
    EXPECT_TRUE(contains(deck, "VSELECT0 csb0 0 PWL(0 1.6 14n 1.6 14.05n 0)")) << deck;
    EXPECT_TRUE(contains(deck, "VSELECT1 csb1 0 PWL(0 1.6 22n 1.6 22.05n 0)")) << deck;
    // write in cycle 2 only, ones on the data
    EXPECT_TRUE(contains(deck, "VWRITE0 web0 0 PWL(0 1.6 14n 1.6 14.05n 0 22n 0 22.05n 1.6)")) << deck;
    EXPECT_TRUE(contains(deck, "VDATA0 din0[0] 0 PWL(0 0 14n 0 14.05n 1.6)")) << deck;
    // address bit 0: word 0, the other word (1) in cycle 3, word 0 in cycles 4 and 5, the other word in cycle 6
    EXPECT_TRUE(contains(deck, "VADDRESS0_0 addr0[0] 0 PWL(0 0 22n 0 22.05n 1.6 30n 1.6 30.05n 0 46n 0 46.05n 1.6)")) << deck;
}

TEST(ParseRead, GoodOutputInNanosecondsByHistory)
{
    const ReadResult result = parse_read(output(), two_bit_pins(), two_slew_plan(), "deck.sp");
    ASSERT_EQ(result.histories.size(), 5u);
    EXPECT_EQ(result.histories[1].name, "zero_same");
    EXPECT_EQ(result.histories[1].port, 0);
    EXPECT_EQ(result.histories[4].name, "one_same");
    EXPECT_EQ(result.histories[4].port, 1);
    ASSERT_EQ(result.arcs.size(), 2u);
    ASSERT_EQ(result.arcs[0].size(), 5u);
    ASSERT_EQ(result.arcs[0][1].size(), 2u);

    const BitArcs& first = result.arcs[0][1][0];
    EXPECT_NEAR(first.rise_delay_ns, 1.3, 1e-9);
    EXPECT_NEAR(first.rise_transition_ns, 0.4, 1e-9);
    EXPECT_NEAR(first.fall_delay_ns, 1.0, 1e-9);
    EXPECT_NEAR(first.fall_transition_ns, 0.35, 1e-9);

    // second run, port 1 bit 1 after a read of 1: 1.2 + 0.03
    const BitArcs& last = result.arcs[1][4][1];
    EXPECT_NEAR(last.rise_delay_ns, 1.23, 1e-9);
    EXPECT_NEAR(last.fall_delay_ns, 0.93, 1e-9);
    EXPECT_NEAR(result.zero_peak_v, 0.012, 1e-12);
    // write of ones in cycle 2: the higher bit of the later run
    EXPECT_NEAR(result.write_one_peak_v, 1.21, 1e-9);
    EXPECT_NEAR(result.write_zero_peak_v, 0, 1e-12);

    // the write of cycle 2 returns to 0 0.2 ns earlier than a read and has no rise
    const BitArcs& write = result.arcs[1][0][1];
    EXPECT_NEAR(write.fall_delay_ns, 0.9 + 0.02 - 0.2, 1e-9);
    EXPECT_NEAR(write.fall_transition_ns, 0.25 + 0.02 - 0.2, 1e-9);
    EXPECT_EQ(write.rise_delay_ns, 0);
    EXPECT_EQ(write.rise_transition_ns, 0);
}

TEST(ParseRead, WriteReturnMissingOrLateFails)
{
    const std::string missing = error_of(output({"fall_transition_0_1_write_idle_after_idle_then_zero"}));
    EXPECT_TRUE(contains(missing, "no measure fall_transition_0_1_write_idle_after_idle_then_zero")) << missing;
    EXPECT_TRUE(contains(missing, "after write_idle_after_idle_then_zero")) << missing;

    // high phase 4 ns: a return 4.1 ns after the edge fails, 3.9 ns passes
    const std::string late = error_of(output({}, "fall_delay_0_0_write_idle_after_idle_then_zero", "4.1e-09"));
    EXPECT_TRUE(contains(late, "dout0[0] after write_idle_after_idle_then_zero: dout did not return to 0 while the clock was high")) << late;
    EXPECT_EQ(error_of(output({}, "fall_delay_0_0_write_idle_after_idle_then_zero", "3.9e-09")), "no error");

    // a crossing 2.4 ns before the edge is a dip after the rise, and one just past the edge passes
    const std::string dip = error_of(output({}, "fall_delay_0_0_write_idle_after_idle_then_zero", "-2.4e-09"));
    EXPECT_TRUE(contains(dip, "dout0[0] after write_idle_after_idle_then_zero: dout fell through the output threshold 2.4 ns before the next rising edge"))
        << dip;
    EXPECT_EQ(error_of(output({}, "fall_delay_0_0_write_idle_after_idle_then_zero", "1e-12")), "no error");
}

TEST(ParseRead, MaskedWritePeakApart)
{
    // a masked write over the ones of cycle 2, then a read of 0
    ReadPlan plan = two_slew_plan();
    plan.cycles.insert(plan.cycles.begin() + 2, Cycle{Op::masked_write, Op::idle});
    const ReadResult result = parse_read(output({}, "", "", plan.cycles), two_bit_pins(), plan, "deck.sp");
    EXPECT_NEAR(result.write_one_peak_v, 1.21, 1e-9);
    EXPECT_NEAR(result.masked_write_peak_v, 1.51, 1e-9);
    ASSERT_EQ(result.histories.size(), 6u);
    EXPECT_EQ(result.histories[0].name, "write_idle_after_idle_then_masked_write");
    EXPECT_EQ(result.histories[1].name, "masked_idle_after_write_one_then_zero");
}

TEST(ParseRead, MissingWritePeakFails)
{
    EXPECT_TRUE(contains(error_of(output({}, "write_peak_1_c2", "failed")), "write_peak_1_c2 failed"));
}

TEST(ParseRead, MissingHistoryNamesMeasureAndSlew)
{
    const std::string message = error_of(output({"fall_delay_1_0_one_same"}));
    EXPECT_TRUE(contains(message, "no measure fall_delay_1_0_one_same")) << message;
    EXPECT_TRUE(contains(message, "clock slew 0.0125 ns")) << message;
}

TEST(ParseRead, HistoryThatDidNotTriggerFails)
{
    const std::string message = error_of(output({}, "rise_delay_0_1_zero_same", "failed"));
    EXPECT_TRUE(contains(message, "rise_delay_0_1_zero_same failed")) << message;
    EXPECT_TRUE(contains(message, "after zero_same")) << message;
}

TEST(ParseRead, GarbledValueFails)
{
    const std::string message = error_of(output({}, "rise_transition_1_1_one_same", "3.1e-10x"));
    EXPECT_TRUE(contains(message, "rise_transition_1_1_one_same failed (3.1e-10x)")) << message;
}

TEST(ParseRead, FewerRunsThanSlewsFails)
{
    const std::string whole = output();
    const std::string message = error_of(whole.substr(0, whole.find("poram run 1")));
    EXPECT_TRUE(contains(message, "1 of 2 runs")) << message;
}

TEST(ParseRead, ZeroPeakLimitIsTenPercentOfSupply)
{
    // limit 0.1 * 1.6 V = 0.16 V
    const std::string message = error_of(output({}, "zero_peak_1_1_c6", "1.61e-01"));
    EXPECT_TRUE(contains(message, "dout1[1]: read of 0 in cycle 6 reached 0.161")) << message;

    const ReadResult result = parse_read(output({}, "zero_peak_1_1_c6", "1.59e-01"), two_bit_pins(), two_slew_plan(), "deck.sp");
    EXPECT_NEAR(result.zero_peak_v, 0.159, 1e-12);
}

TEST(ParseRead, RiseAfterLowPhaseFails)
{
    // low phase 8 - 4 = 4 ns: 4.2 ns fails, 3.9 ns passes
    const std::string message = error_of(output({}, "rise_delay_0_0_one_same", "4.2e-09"));
    EXPECT_TRUE(contains(message, "dout0[0] after one_same: read of 1 did not rise")) << message;
    EXPECT_EQ(error_of(output({}, "rise_delay_0_0_one_same", "3.9e-09")), "no error");
}

TEST(MeasuredRuns, RunsOutOfOrderThrow)
{
    const std::string text = "poram run 1\nrise_delay_0_0 = 1.2e-09\nporam run 0\nrise_delay_0_0 = 1.3e-09\n";
    EXPECT_THROW(measured_runs(text), Error);
}

// HOLD DECK
namespace {

// four deselected cycles, the clock stopped after them, the run ending at 200 ns
ReadPlan hold_plan()
{
    ReadPlan plan = two_slew_plan();
    plan.cycles = hold_sequence(4);
    plan.clock_edges = 7;
    plan.stop_ns = 200;
    plan.max_step_ns = 2;
    plan.slews_ns.assign(1, 0.0125);  // a braced list here trips a false -Warray-bounds in GCC 12 at -O3
    return plan;
}

// Every bit falls 20 ns after the first deselected edge to 0.1 V, unless a figure is given;
// "absent" leaves the line out, as ngspice does for a measure that did not trigger
std::string hold_output(const std::map<std::string, std::string>& given = {})
{
    std::ostringstream text;
    text << "poram run 0\n";
    for (int port = 0; port < 2; ++port)
        for (int bit = 0; bit < 2; ++bit) {
            std::string tag = std::to_string(port) + "_" + std::to_string(bit);
            for (const auto& [name, value] : std::map<std::string, std::string>{{"rise_delay_", "1.5e-09"}, {"hold_", "2.0e-08"}, {"lowest_", "0.1"}}) {
                auto found = given.find(name + tag);
                if (found == given.end())
                    text << name << tag << " = " << value << "\n";
                else if (found->second != "absent")
                    text << name << tag << " = " << found->second << "\n";
            }
        }
    // the write of ones in cycle 2
    text << "write_peak_0_c2 = 1.55\nwrite_peak_1_c2 = 1.58\n";
    return text.str();
}

std::string hold_error(const std::string& text)
{
    try {
        parse_hold(text, two_bit_pins(), hold_plan(), "hold.sp");
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(HoldDeck, MeasuresFromTheFirstDeselectedEdge)
{
    const std::string deck = hold_deck("{stimulus}\n{runs}", two_bit_pins(), hold_plan());
    // the read is cycle 3; cycle 4 is the first deselected rising edge at 32 ns
    EXPECT_TRUE(contains(deck, "meas tran hold_0_1 trig v(clk0) val=0.8 td=31n rise=1 targ v(dout0[1]) val=0.8 td=31n fall=1")) << deck;
    EXPECT_TRUE(contains(deck, "meas tran lowest_1_0 min v(dout1[0]) from=32n to=200n")) << deck;
    EXPECT_TRUE(contains(deck, "tran 10p 200n 0 2n")) << deck;
    EXPECT_FALSE(contains(deck, "alter @vclock")) << deck;
    // a ramp of 0.015625 ns on each edge; the seventh and last falls at 60 ns
    EXPECT_TRUE(contains(deck, "VCLOCK0 clk0 0 PWL(0 0 7.99219n 0 8.00781n 1.6 11.9922n 1.6 12.0078n 0 ")) << deck;
    EXPECT_TRUE(contains(deck, " 59.9922n 1.6 60.0078n 0)\n")) << deck;
}

TEST(HoldDeck, EarliestFallOfAPortIsItsHold)
{
    const auto hold = parse_hold(hold_output({{"hold_1_1", "1.2e-08"}}), two_bit_pins(), hold_plan(), "hold.sp").ports;
    ASSERT_EQ(hold.size(), 2u);
    EXPECT_TRUE(hold[0].fell);
    EXPECT_NEAR(hold[0].held_ns, 20, 1e-9);
    EXPECT_NEAR(hold[1].held_ns, 12, 1e-9);
    // the earlier bit first
    const auto reversed = parse_hold(hold_output({{"hold_1_0", "1.2e-08"}, {"hold_1_1", "2.5e-08"}}), two_bit_pins(), hold_plan(), "hold.sp").ports;
    EXPECT_NEAR(reversed[1].held_ns, 12, 1e-9);
}

TEST(HoldDeck, NoFallHoldsTheWholeWindow)
{
    // one bit falls, the other stays high: the port holds until the earliest fall
    const auto hold = parse_hold(hold_output({{"hold_1_1", "absent"}, {"lowest_1_1", "1.5"}}), two_bit_pins(), hold_plan(), "hold.sp").ports;
    EXPECT_TRUE(hold[1].fell);
    EXPECT_NEAR(hold[1].held_ns, 20, 1e-9);

    // neither bit of port 0 falls: the window from 32 ns to 200 ns, and the lower bit's lowest level
    const auto held = parse_hold(hold_output({{"hold_0_0", "absent"}, {"lowest_0_0", "1.5"}, {"hold_0_1", "absent"}, {"lowest_0_1", "1.45"}}),
                                 two_bit_pins(), hold_plan(), "hold.sp")
                          .ports;
    EXPECT_FALSE(held[0].fell);
    EXPECT_NEAR(held[0].held_ns, 168, 1e-9);
    EXPECT_NEAR(held[0].lowest_v, 1.45, 1e-12);
    EXPECT_TRUE(held[1].fell);
}

TEST(HoldDeck, WritePeakOfTheHigherBit)
{
    const HoldResult result = parse_hold(hold_output(), two_bit_pins(), hold_plan(), "hold.sp");
    EXPECT_NEAR(result.write_one_peak_v, 1.58, 1e-12);
    EXPECT_NEAR(result.write_zero_peak_v, 0, 1e-12);
    EXPECT_TRUE(contains(hold_deck("{runs}", two_bit_pins(), hold_plan()), "meas tran write_peak_1_c2 max v(dout0[1]) from=20n to=24n"));
}

TEST(HoldDeck, MissingHoldWithLowDoutFails)
{
    // fall threshold 0.8 V: no hold measure with dout down to 0.79 V is garbled, not held
    const std::string message = hold_error(hold_output({{"hold_1_1", "absent"}, {"lowest_1_1", "0.79"}}));
    EXPECT_TRUE(contains(message, "dout1[1]: no measure hold_1_1 though dout fell to 0.79 V")) << message;
    EXPECT_EQ(hold_error(hold_output({{"hold_1_1", "absent"}, {"lowest_1_1", "0.81"}})), "no error");
}

TEST(HoldDeck, HoldWithHighDoutFails)
{
    const std::string message = hold_error(hold_output({{"lowest_0_1", "0.81"}}));
    EXPECT_TRUE(contains(message, "dout0[1]: hold_0_1 = 20 ns though dout stayed above 0.81 V")) << message;
}

TEST(HoldDeck, MissingOrFailedMeasureFails)
{
    EXPECT_TRUE(contains(hold_error(hold_output({{"lowest_0_1", "absent"}})), "no measure lowest_0_1"));
    EXPECT_TRUE(contains(hold_error(hold_output({{"hold_1_0", "2.0e-08x"}})), "hold_1_0 failed"));
    EXPECT_TRUE(contains(hold_error(hold_output({{"rise_delay_0_0", "absent"}})), "no measure rise_delay_0_0"));
    const std::string whole = hold_output();
    EXPECT_TRUE(contains(hold_error(whole.substr(whole.find('\n') + 1)), "0 of 1 runs finished"));
}

TEST(HoldDeck, NeedsDeselectedCyclesAfterTheRead)
{
    ReadPlan plan = hold_plan();
    plan.cycles.back().port0 = Op::read_zero;
    EXPECT_THROW(hold_deck("{runs}", two_bit_pins(), plan), Error);
    EXPECT_THROW(hold_sequence(0), Error);
}
