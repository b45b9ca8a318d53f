#include "measure/slice_run.h"

#include "ngspice/runner.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace poram::measure;
namespace ngspice = poram::ngspice;
namespace netlist = poram::netlist;

namespace {

const std::string deck_path = "slices/tt_025C_1v80/n128_m64_rc/deck.sp";
const std::string report_path = "tests/cases/slice/recorded.txt";

std::string source(const std::string& path)
{
    return std::string(PORAM_SOURCE_DIR) + "/" + path;
}

netlist::Slice hand_slice()
{
    netlist::Slice slice;
    slice.name = "sky130_sram_1kbyte_1rw1r_8x1024_8_slice";
    slice.ports = {"clk0",     "clk1",      "csb0",     "csb1",     "web0",  "addr0[0]", "addr1[0]", "din0[0]", "wmask0[0]", "dout0[0]", "dout1[0]",
                   "vccd1",    "vssd1",     "wl_en0",   "wl_en1",   "wl0_far", "wl1_far", "bl0",     "br0",     "bl1",       "br1"};
    slice.state = {{"q0", 1}, {"qb0", 0}, {"q1", 0}, {"qb1", 1}};
    return slice;
}

// Thresholds apart from one another, so that a measure on the wrong one shows in its value
SlicePlan hand_plan(const std::string& corner_name = "tt_025C_1v80")
{
    SlicePlan plan;
    plan.models = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice";
    plan.corner = ngspice::corner(corner_name);
    plan.thresholds.input_rise = 0.3;
    plan.thresholds.input_fall = 0.4;
    plan.thresholds.output_rise = 0.6;
    plan.thresholds.output_fall = 0.7;
    plan.period_ns = 16;
    plan.high_ns = 10;
    plan.word_address = 0;
    plan.other_address = 1;
    return plan;
}

std::string run_deck(const SlicePlan& plan = hand_plan())
{
    return slice_deck(ngspice::read_text(source("decks/slice.sp")), hand_slice(), ".include \"/tmp/n128_m64_rc.sp\"", plan, 0);
}

std::string bench_deck(const std::vector<std::string>& figures)
{
    return slice_deck(ngspice::read_text(source("decks/signoff_slice.sp")), hand_slice(), ".subckt sky130_sram_1kbyte_1rw1r_8x1024_8_slice\n.ends", hand_plan(),
                      0, figures);
}

std::vector<std::string> measure_lines(const std::string& deck)
{
    std::vector<std::string> lines;
    std::istringstream stream(deck);
    std::string line;
    while (std::getline(stream, line))
        if (line.rfind("meas tran ", 0) == 0)
            lines.push_back(line);
    return lines;
}

// The measure line of one name, or empty when the deck has none
std::string measure_line(const std::string& deck, const std::string& name)
{
    for (const auto& line : measure_lines(deck))
        if (line.rfind("meas tran " + name + " ", 0) == 0)
            return line;
    return "";
}

// The .ic line with its runs of spaces closed up
std::string initial_line(const std::string& deck)
{
    std::istringstream stream(deck);
    std::string line;
    while (std::getline(stream, line))
        if (line.rfind(".ic ", 0) == 0) {
            std::istringstream words(line);
            std::string word, joined;
            while (words >> word)
                joined += (joined.empty() ? "" : " ") + word;
            return joined;
        }
    return "";
}

int count_of(const std::string& text, const std::string& part)
{
    int count = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

std::string correct_log()
{
    return ngspice::read_text(source("tests/cases/slice/correct_read.ngspice"));
}

// The log with one measure's line written as "name = value", or left out when value is empty,
// as ngspice does for a measure that did not trigger
std::string edited(const std::string& log, const std::string& name, const std::string& value)
{
    std::istringstream stream(log);
    std::ostringstream result;
    std::string line;
    bool found = false;
    while (std::getline(stream, line)) {
        if (line.rfind(name + " ", 0) == 0) {
            found = true;
            if (!value.empty())
                result << name << " = " << value << "\n";
            continue;
        }
        result << line << "\n";
    }
    if (!found)
        throw std::logic_error("no line " + name + " in the log");
    return result.str();
}

SliceFigures parsed(const std::string& log, const std::string& corner_name = "tt_025C_1v80")
{
    return parse_slice(log, hand_slice(), hand_plan(corner_name), deck_path);
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

std::string recorded_report()
{
    return ngspice::read_text(source(report_path));
}

// The recorded report with its n-th line (from 1) replaced
std::string with_line(int number, const std::string& replacement)
{
    std::istringstream stream(recorded_report());
    std::ostringstream result;
    std::string line;
    for (int at = 1; std::getline(stream, line); ++at)
        result << (at == number ? replacement : line) << "\n";
    return result.str();
}

constexpr int wrong_line = 9;  // tt_025C_1v80 128 64 rc of recorded.txt

}  // namespace

// SEQUENCE

TEST(SliceRunSequence, IdleThenZeroOneZeroOnBothPorts)
{
    using Op = Operation;
    const auto& cycles = slice_sequence();
    ASSERT_EQ(cycles.size(), 4u);
    const std::vector<Op> expected = {Op::idle, Op::read_zero, Op::read_one, Op::read_zero};
    for (size_t i = 0; i < cycles.size(); ++i) {
        EXPECT_EQ(cycles[i].port0, expected[i]) << "cycle " << i + 1;
        EXPECT_EQ(cycles[i].port1, expected[i]) << "cycle " << i + 1;
    }
    EXPECT_EQ(slice_read_cycle, 3);
    EXPECT_EQ(cycles[slice_read_cycle - 1].port0, Op::read_one);
}

// RUN DECK

TEST(SliceRunDeck, FillsEveryFieldWithOneRun)
{
    const std::string deck = run_deck();
    EXPECT_EQ(deck.rfind("* Poram read slice deck: sky130_sram_1kbyte_1rw1r_8x1024_8_slice at tt_025C_1v80\n", 0), 0u);
    EXPECT_EQ(deck.find('{'), std::string::npos) << deck;
    EXPECT_NE(deck.find(".lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"), std::string::npos);
    EXPECT_NE(deck.find(".include \"/tmp/n128_m64_rc.sp\"\n"), std::string::npos);
    EXPECT_NE(deck.find(".temp 25\n"), std::string::npos);
    EXPECT_NE(deck.find("VSUPPLY vccd1 0 1.8\n"), std::string::npos);
    EXPECT_NE(deck.find("VRETURN vssd1 0 0\n"), std::string::npos);
    EXPECT_NE(deck.find("CLOAD0 dout0[0] 0 0.012p\n"), std::string::npos);
    EXPECT_NE(deck.find("CLOAD1 dout1[0] 0 0.012p\n"), std::string::npos);
    EXPECT_NE(deck.find("VCLOCK0 clk0 0 PULSE("), std::string::npos);
    EXPECT_NE(deck.find("VCLOCK1 clk1 0 PULSE("), std::string::npos);
    EXPECT_EQ(initial_line(deck), ".ic v(xslice.q0)=1.8 v(xslice.qb0)=0 v(xslice.q1)=0 v(xslice.qb1)=1.8");
    EXPECT_EQ(count_of(deck, "echo \"poram run 0\"\n"), 1);
    EXPECT_EQ(count_of(deck, "echo \"poram run"), 1);
    EXPECT_NE(deck.find("tran 10p 80n 0 0.05n\n"), std::string::npos);
}

TEST(SliceRunDeck, PortsWrapAfterEightNodes)
{
    const std::string deck = run_deck();
    EXPECT_NE(deck.find("XSLICE  clk0 clk1 csb0 csb1 web0 addr0[0] addr1[0] din0[0]\n"
                        "+ wmask0[0] dout0[0] dout1[0] vccd1 vssd1 wl_en0 wl_en1 wl0_far\n"
                        "+ wl1_far bl0 br0 bl1 br1 sky130_sram_1kbyte_1rw1r_8x1024_8_slice\n"),
              std::string::npos)
        << deck;
}

TEST(SliceRunDeck, WordlineDelayAtHalfSupply)
{
    EXPECT_EQ(measure_line(run_deck(), "wordline_delay"),
              "meas tran wordline_delay trig v(wl_en0) val=0.9 td=55.5n rise=1 targ v(wl0_far) val=0.9 td=55.5n rise=1");
}

TEST(SliceRunDeck, BitlineSwingAtTenPercentOfSupply)
{
    EXPECT_EQ(measure_line(run_deck(), "bitline_swing"),
              "meas tran bitline_swing trig v(wl0_far) val=0.9 td=55.5n rise=1 targ v(swing0) val=0.18 td=55.5n rise=1");
}

TEST(SliceRunDeck, ClockToDoutOnEachPort)
{
    const std::string deck = run_deck();
    EXPECT_EQ(measure_line(deck, "clk_to_dout"),
              "meas tran clk_to_dout trig v(clk0) val=0.72 td=55.5n fall=1 targ v(dout0[0]) val=1.08 td=55.5n rise=1");
    EXPECT_EQ(measure_line(deck, "clk_to_dout1"),
              "meas tran clk_to_dout1 trig v(clk1) val=0.72 td=55.5n fall=1 targ v(dout1[0]) val=1.08 td=55.5n rise=1");
}

// A read of 1 is timed from the falling clock, and dout rises; a swapped edge on either side must show
TEST(SliceRunDeck, ClockFallsAndDoutRises)
{
    const std::string deck = run_deck();
    for (const char* name : {"clk_to_dout", "clk_to_dout1"}) {
        const std::string line = measure_line(deck, name);
        const size_t target = line.find(" targ ");
        ASSERT_NE(target, std::string::npos) << name;
        const std::string trigger = line.substr(0, target);
        const std::string targeted = line.substr(target);
        EXPECT_NE(trigger.find(" fall=1"), std::string::npos) << line;
        EXPECT_EQ(trigger.find("rise="), std::string::npos) << line;
        EXPECT_NE(targeted.find(" rise=1"), std::string::npos) << line;
        EXPECT_EQ(targeted.find("fall="), std::string::npos) << line;
    }
}

TEST(SliceRunDeck, DelayFollowsPeriodAndHighTime)
{
    SlicePlan plan = hand_plan();
    plan.period_ns = 8;
    plan.high_ns = 4;
    const std::string deck = run_deck(plan);
    EXPECT_EQ(measure_line(deck, "wordline_delay"),
              "meas tran wordline_delay trig v(wl_en0) val=0.9 td=27n rise=1 targ v(wl0_far) val=0.9 td=27n rise=1");
    EXPECT_NE(deck.find("tran 10p 40n 0 0.05n\n"), std::string::npos);
    EXPECT_EQ(measure_line(deck, "zero_peak_0_c2"), "meas tran zero_peak_0_c2 max v(dout0[0]) from=20n to=24n");
}

TEST(SliceRunDeck, ThresholdsFollowTheSupply)
{
    const std::string deck = run_deck(hand_plan("ss_100C_1v60"));
    EXPECT_EQ(measure_line(deck, "bitline_swing"),
              "meas tran bitline_swing trig v(wl0_far) val=0.8 td=55.5n rise=1 targ v(swing0) val=0.16 td=55.5n rise=1");
    EXPECT_EQ(measure_line(deck, "clk_to_dout"),
              "meas tran clk_to_dout trig v(clk0) val=0.64 td=55.5n fall=1 targ v(dout0[0]) val=0.96 td=55.5n rise=1");
}

TEST(SliceRunDeck, ZeroPeakOfEachPortInEachReadOfZero)
{
    const std::string deck = run_deck();
    EXPECT_EQ(measure_line(deck, "zero_peak_0_c2"), "meas tran zero_peak_0_c2 max v(dout0[0]) from=42n to=48n");
    EXPECT_EQ(measure_line(deck, "zero_peak_1_c2"), "meas tran zero_peak_1_c2 max v(dout1[0]) from=42n to=48n");
    EXPECT_EQ(measure_line(deck, "zero_peak_0_c4"), "meas tran zero_peak_0_c4 max v(dout0[0]) from=74n to=80n");
    EXPECT_EQ(measure_line(deck, "zero_peak_1_c4"), "meas tran zero_peak_1_c4 max v(dout1[0]) from=74n to=80n");
    EXPECT_EQ(count_of(deck, "zero_peak_"), 4);
}

TEST(SliceRunDeck, StoredValueOfEveryLiveCellNode)
{
    const std::string deck = run_deck();
    EXPECT_EQ(measure_line(deck, "lowest_q0"), "meas tran lowest_q0 min v(xslice.q0) from=16n to=80n");
    EXPECT_EQ(measure_line(deck, "highest_qb0"), "meas tran highest_qb0 max v(xslice.qb0) from=16n to=80n");
    EXPECT_EQ(measure_line(deck, "highest_q1"), "meas tran highest_q1 max v(xslice.q1) from=16n to=80n");
    EXPECT_EQ(measure_line(deck, "lowest_qb1"), "meas tran lowest_qb1 min v(xslice.qb1) from=16n to=80n");
    EXPECT_EQ(measure_line(deck, "highest_q0"), "");
    EXPECT_EQ(measure_line(deck, "lowest_qb0"), "");
}

TEST(SliceRunDeck, TwelveMeasuresInTheRunForm)
{
    EXPECT_EQ(measure_lines(run_deck()).size(), 12u);
}

// BENCH DECK

TEST(SliceRunBench, OnlyTheNamedFigures)
{
    const std::string deck = bench_deck({"wordline_delay", "bitline_swing"});
    const auto lines = measure_lines(deck);
    ASSERT_EQ(lines.size(), 2u) << deck;
    EXPECT_EQ(lines[0], "meas tran wordline_delay trig v(wl_en0) val=0.9 td=55.5n rise=1 targ v(wl0_far) val=0.9 td=55.5n rise=1");
    EXPECT_EQ(lines[1], "meas tran bitline_swing trig v(wl0_far) val=0.9 td=55.5n rise=1 targ v(swing0) val=0.18 td=55.5n rise=1");
    EXPECT_EQ(deck.find("clk_to_dout"), std::string::npos);
}

TEST(SliceRunBench, NoReadsOfZeroOrStoredValues)
{
    const std::string deck = bench_deck({"wordline_delay", "bitline_swing", "clk_to_dout"});
    const auto lines = measure_lines(deck);
    ASSERT_EQ(lines.size(), 3u) << deck;
    EXPECT_EQ(measure_line(deck, "clk_to_dout"),
              "meas tran clk_to_dout trig v(clk0) val=0.72 td=55.5n fall=1 targ v(dout0[0]) val=1.08 td=55.5n rise=1");
    EXPECT_EQ(measure_line(deck, "clk_to_dout1"), "");
    EXPECT_EQ(deck.find("zero_peak_"), std::string::npos);
    EXPECT_EQ(deck.find("lowest_"), std::string::npos);
    EXPECT_EQ(deck.find("highest_"), std::string::npos);
}

TEST(SliceRunBench, SingleFigureAlone)
{
    const std::string deck = bench_deck({"clk_to_dout"});
    const auto lines = measure_lines(deck);
    ASSERT_EQ(lines.size(), 1u) << deck;
    EXPECT_EQ(lines[0].rfind("meas tran clk_to_dout ", 0), 0u);
    EXPECT_EQ(count_of(deck, "echo \"poram run 0\"\n"), 1);
    EXPECT_EQ(initial_line(deck), ".ic v(xslice.q0)=1.8 v(xslice.qb0)=0 v(xslice.q1)=0 v(xslice.qb1)=1.8");
}

// PARSING: CORRECT READ

TEST(SliceRunParse, CorrectReadInNanoseconds)
{
    const SliceFigures figures = parsed(correct_log());
    EXPECT_TRUE(figures.problems.empty()) << figures.problems.front();
    EXPECT_TRUE(figures.flipped.empty());
    EXPECT_NEAR(figures.wordline_delay_ns, 0.1234, 1e-9);
    EXPECT_NEAR(figures.bitline_swing_ns, 0.25, 1e-9);
    EXPECT_NEAR(figures.clk_to_dout_ns, 1.05, 1e-9);
    EXPECT_NEAR(figures.clk_to_dout1_ns, 1.1, 1e-9);
    EXPECT_NEAR(figures.zero_peak_v, 0.015, 1e-12);
}

TEST(SliceRunParse, HighestZeroPeakOfEitherPort)
{
    EXPECT_NEAR(parsed(edited(correct_log(), "zero_peak_0_c4", "5.0e-02")).zero_peak_v, 0.05, 1e-12);
    EXPECT_NEAR(parsed(edited(correct_log(), "zero_peak_1_c2", "5.0e-02")).zero_peak_v, 0.05, 1e-12);
    EXPECT_NEAR(parsed(edited(edited(correct_log(), "zero_peak_0_c2", "6.0e-02"), "zero_peak_1_c4", "5.0e-02")).zero_peak_v, 0.06, 1e-12);
    EXPECT_NEAR(parsed(edited(edited(correct_log(), "zero_peak_0_c2", "5.0e-02"), "zero_peak_1_c4", "6.0e-02")).zero_peak_v, 0.06, 1e-12);
}

// PARSING: READS OF 0

TEST(SliceRunParse, ZeroPeakJustAboveTenPercentIsWrong)
{
    const SliceFigures figures = parsed(edited(correct_log(), "zero_peak_0_c2", "0.181"));
    ASSERT_EQ(figures.problems.size(), 1u);
    EXPECT_NE(figures.problems[0].find("dout0"), std::string::npos) << figures.problems[0];
    EXPECT_NE(figures.problems[0].find("cycle 2"), std::string::npos) << figures.problems[0];
    EXPECT_TRUE(figures.flipped.empty());
}

TEST(SliceRunParse, ZeroPeakJustBelowTenPercentIsCorrect)
{
    const SliceFigures figures = parsed(edited(correct_log(), "zero_peak_0_c2", "0.179"));
    EXPECT_TRUE(figures.problems.empty()) << figures.problems.front();
    EXPECT_NEAR(figures.zero_peak_v, 0.179, 1e-12);
}

TEST(SliceRunParse, ZeroPeakOfPortOneInTheLastRead)
{
    const SliceFigures wrong = parsed(edited(correct_log(), "zero_peak_1_c4", "0.181"));
    ASSERT_EQ(wrong.problems.size(), 1u);
    EXPECT_NE(wrong.problems[0].find("dout1"), std::string::npos) << wrong.problems[0];
    EXPECT_NE(wrong.problems[0].find("cycle 4"), std::string::npos) << wrong.problems[0];
    EXPECT_TRUE(parsed(edited(correct_log(), "zero_peak_1_c4", "0.179")).problems.empty());
}

TEST(SliceRunParse, ZeroPeakLimitFollowsTheSupply)
{
    EXPECT_EQ(parsed(edited(correct_log(), "zero_peak_1_c2", "0.161"), "ss_100C_1v60").problems.size(), 1u);
    EXPECT_TRUE(parsed(edited(correct_log(), "zero_peak_1_c2", "0.159"), "ss_100C_1v60").problems.empty());
}

TEST(SliceRunParse, GarbledZeroPeakFails)
{
    const std::string message = error_of([] { parsed(edited(correct_log(), "zero_peak_1_c2", "1.2e-02x")); });
    EXPECT_NE(message.find(deck_path), std::string::npos) << message;
    EXPECT_NE(message.find("zero_peak_1_c2"), std::string::npos) << message;
}

// Every read of 0 of the run form must be checked; without its measure the read cannot pass as correct
TEST(SliceRunParse, MissingZeroPeakFails)
{
    for (const char* name : {"zero_peak_0_c2", "zero_peak_1_c4"}) {
        const std::string log = edited(correct_log(), name, "");
        bool failed = false;
        try {
            failed = !parsed(log).problems.empty();
        } catch (const Error&) {
            failed = true;
        }
        EXPECT_TRUE(failed) << "the read passed without " << name;
    }
}

// PARSING: LIVE CELLS

TEST(SliceRunParse, StoredOneJustUnderHalfSupplyFlipped)
{
    for (const char* node : {"q0", "qb1"}) {
        const SliceFigures figures = parsed(edited(correct_log(), std::string("lowest_") + node, "0.899"));
        ASSERT_EQ(figures.flipped.size(), 1u) << node;
        EXPECT_EQ(figures.flipped[0], node);
        ASSERT_EQ(figures.problems.size(), 1u) << node;
        EXPECT_NE(figures.problems[0].find(node), std::string::npos) << figures.problems[0];
    }
}

TEST(SliceRunParse, StoredOneJustOverHalfSupplyHeld)
{
    for (const char* node : {"q0", "qb1"}) {
        const SliceFigures figures = parsed(edited(correct_log(), std::string("lowest_") + node, "0.901"));
        EXPECT_TRUE(figures.flipped.empty()) << node;
        EXPECT_TRUE(figures.problems.empty()) << node;
    }
}

TEST(SliceRunParse, StoredZeroJustOverHalfSupplyFlipped)
{
    for (const char* node : {"qb0", "q1"}) {
        const SliceFigures figures = parsed(edited(correct_log(), std::string("highest_") + node, "0.901"));
        ASSERT_EQ(figures.flipped.size(), 1u) << node;
        EXPECT_EQ(figures.flipped[0], node);
        ASSERT_EQ(figures.problems.size(), 1u) << node;
        EXPECT_NE(figures.problems[0].find(node), std::string::npos) << figures.problems[0];
    }
}

TEST(SliceRunParse, StoredZeroJustUnderHalfSupplyHeld)
{
    for (const char* node : {"qb0", "q1"}) {
        const SliceFigures figures = parsed(edited(correct_log(), std::string("highest_") + node, "0.899"));
        EXPECT_TRUE(figures.flipped.empty()) << node;
        EXPECT_TRUE(figures.problems.empty()) << node;
    }
}

TEST(SliceRunParse, FlipLimitFollowsTheSupply)
{
    EXPECT_EQ(parsed(edited(correct_log(), "lowest_q0", "0.799"), "ss_100C_1v60").flipped.size(), 1u);
    EXPECT_TRUE(parsed(edited(correct_log(), "lowest_q0", "0.801"), "ss_100C_1v60").flipped.empty());
    EXPECT_EQ(parsed(edited(correct_log(), "highest_q1", "0.801"), "ss_100C_1v60").flipped.size(), 1u);
    EXPECT_TRUE(parsed(edited(correct_log(), "highest_q1", "0.799"), "ss_100C_1v60").flipped.empty());
}

TEST(SliceRunParse, BothCellsFlippedInStateOrder)
{
    const SliceFigures figures = parsed(edited(edited(correct_log(), "highest_q1", "1.7"), "lowest_q0", "0.1"));
    ASSERT_EQ(figures.flipped.size(), 2u);
    EXPECT_EQ(figures.flipped[0], "q0");
    EXPECT_EQ(figures.flipped[1], "q1");
    EXPECT_EQ(figures.problems.size(), 2u);
}

TEST(SliceRunParse, MissingStoredValueFails)
{
    for (const char* name : {"lowest_q0", "highest_qb0", "highest_q1", "lowest_qb1"}) {
        const std::string message = error_of([&] { parsed(edited(correct_log(), name, "")); });
        EXPECT_NE(message.find(deck_path), std::string::npos) << name << ": " << message;
        EXPECT_NE(message.find(name), std::string::npos) << message;
    }
}

TEST(SliceRunParse, GarbledStoredValueFails)
{
    const std::string message = error_of([] { parsed(edited(correct_log(), "highest_q1", "0.0x")); });
    EXPECT_NE(message.find("highest_q1"), std::string::npos) << message;
}

// PARSING: FIGURES OF THE READ OF 1

TEST(SliceRunParse, MissingClockToDoutIsAProblemNotAZero)
{
    const SliceFigures figures = parsed(edited(correct_log(), "clk_to_dout", ""));
    EXPECT_TRUE(std::isnan(figures.clk_to_dout_ns));
    ASSERT_EQ(figures.problems.size(), 1u);
    EXPECT_NE(figures.problems[0].find("dout0 rise"), std::string::npos) << figures.problems[0];
    EXPECT_NEAR(figures.clk_to_dout1_ns, 1.1, 1e-9);
}

TEST(SliceRunParse, EveryMissingFigureIsAProblem)
{
    const std::vector<std::pair<std::string, std::string>> figures = {
        {"wordline_delay", "wordline delay"}, {"bitline_swing", "bitline swing"}, {"clk_to_dout", "dout0 rise"}, {"clk_to_dout1", "dout1 rise"}};
    for (const auto& [name, problem] : figures) {
        const SliceFigures missing = parsed(edited(correct_log(), name, ""));
        ASSERT_EQ(missing.problems.size(), 1u) << name;
        EXPECT_NE(missing.problems[0].find(problem), std::string::npos) << missing.problems[0];
        EXPECT_TRUE(missing.flipped.empty());
    }
}

TEST(SliceRunParse, GarbledOrNonPositiveFigureIsAProblem)
{
    for (const char* value : {"failed", "1.05e-09x", "0", "-1.0e-10"}) {
        const SliceFigures figures = parsed(edited(correct_log(), "clk_to_dout1", value));
        ASSERT_EQ(figures.problems.size(), 1u) << value;
        EXPECT_NE(figures.problems[0].find("dout1 rise"), std::string::npos) << figures.problems[0];
    }
    EXPECT_TRUE(parsed(edited(correct_log(), "clk_to_dout1", "1e-15")).problems.empty());
}

// PARSING: RUNS

TEST(SliceRunParse, NoRunFails)
{
    std::string log = correct_log();
    log.replace(log.find("poram run 0"), 11, "run started");
    const std::string message = error_of([&] { parsed(log); });
    EXPECT_NE(message.find(deck_path), std::string::npos) << message;
    EXPECT_NE(message.find("0 of 1"), std::string::npos) << message;
}

TEST(SliceRunParse, TwoRunsFail)
{
    const std::string message = error_of([] { parsed(correct_log() + "\nporam run 1\nwordline_delay = 1.2e-10\n"); });
    EXPECT_NE(message.find(deck_path), std::string::npos) << message;
    EXPECT_NE(message.find("2 of 1"), std::string::npos) << message;
}

TEST(SliceRunParse, EmptyLogFails)
{
    EXPECT_THROW(parsed(""), Error);
}

// RECORDED REPORT

TEST(SliceRunRecorded, WrongReadGivesNoClockToDout)
{
    const SliceFigures figures = recorded_figures(recorded_report(), report_path, "tt_025C_1v80", 128, 64, true);
    EXPECT_DOUBLE_EQ(figures.wordline_delay_ns, 0.2777);
    EXPECT_DOUBLE_EQ(figures.bitline_swing_ns, 0.5329);
    EXPECT_TRUE(std::isnan(figures.clk_to_dout_ns));
    EXPECT_TRUE(std::isnan(figures.clk_to_dout1_ns));
    EXPECT_EQ(figures.problems.size(), 1u);
}

TEST(SliceRunRecorded, CorrectReadGivesFourFigures)
{
    const SliceFigures figures = recorded_figures(recorded_report(), report_path, "tt_025C_1v80", 128, 64, false);
    EXPECT_DOUBLE_EQ(figures.wordline_delay_ns, 0.2510);
    EXPECT_DOUBLE_EQ(figures.bitline_swing_ns, 0.4802);
    EXPECT_DOUBLE_EQ(figures.clk_to_dout_ns, 1.0871);
    EXPECT_DOUBLE_EQ(figures.clk_to_dout1_ns, 1.1102);
    EXPECT_TRUE(figures.problems.empty());
}

// Lines that differ from the one looked up in a single key come before it
TEST(SliceRunRecorded, OtherCornerSizeOrWireSkipped)
{
    const std::string report = recorded_report();
    EXPECT_DOUBLE_EQ(recorded_figures(report, report_path, "ss_100C_1v60", 128, 64, true).wordline_delay_ns, 0.4102);
    EXPECT_DOUBLE_EQ(recorded_figures(report, report_path, "ss_100C_1v60", 128, 64, false).wordline_delay_ns, 0.3903);
    EXPECT_DOUBLE_EQ(recorded_figures(report, report_path, "tt_025C_1v80", 64, 64, true).wordline_delay_ns, 0.2712);
    EXPECT_DOUBLE_EQ(recorded_figures(report, report_path, "tt_025C_1v80", 128, 32, true).wordline_delay_ns, 0.1544);
    EXPECT_DOUBLE_EQ(recorded_figures(report, report_path, "tt_025C_1v80", 128, 64, true).wordline_delay_ns, 0.2777);
}

TEST(SliceRunRecorded, NoMatchingLineFails)
{
    const std::string message = error_of([] { recorded_figures(recorded_report(), report_path, "tt_025C_1v80", 256, 64, true); });
    EXPECT_NE(message.find(report_path), std::string::npos) << message;
    EXPECT_NE(message.find("tt_025C_1v80"), std::string::npos) << message;
    EXPECT_NE(message.find("N = 256"), std::string::npos) << message;
    EXPECT_NE(message.find("M = 64"), std::string::npos) << message;
    EXPECT_NE(error_of([] { recorded_figures(recorded_report(), report_path, "ff_n40C_1v95", 128, 64, true); }).find("ff_n40C_1v95"),
              std::string::npos);
    EXPECT_THROW(recorded_figures("", report_path, "tt_025C_1v80", 128, 64, true), Error);
}

TEST(SliceRunRecorded, GarbledFigureFails)
{
    const std::vector<std::string> words = {"0.2777", "0.5329", "1.0200", "1.0400"};
    for (size_t figure = 0; figure < words.size(); ++figure)
        for (const char* garbled : {"0.2x", "-1", "0", "x"}) {
            std::vector<std::string> line = words;
            line[figure] = garbled;
            const std::string report = with_line(wrong_line, "slice tt_025C_1v80 128 64 rc " + line[0] + " " + line[1] + " " + line[2] + " " + line[3] +
                                                                 " 0.0092 correct 73 1299");
            const std::string message = error_of([&] { recorded_figures(report, report_path, "tt_025C_1v80", 128, 64, true); });
            EXPECT_NE(message.find(report_path + ":" + std::to_string(wrong_line) + ":"), std::string::npos) << garbled << ": " << message;
            EXPECT_NE(message.find(garbled), std::string::npos) << message;
        }
}

TEST(SliceRunRecorded, SmallPositiveFigureReads)
{
    const std::string report = with_line(wrong_line, "slice tt_025C_1v80 128 64 rc 0.0001 0.5329 1.0200 1.0400 0.0092 correct 73 1299");
    EXPECT_DOUBLE_EQ(recorded_figures(report, report_path, "tt_025C_1v80", 128, 64, true).wordline_delay_ns, 0.0001);
}

TEST(SliceRunRecorded, GarbledVerdictFails)
{
    for (const char* verdict : {"right", "wrong", "Correct"}) {
        const std::string report =
            with_line(wrong_line, std::string("slice tt_025C_1v80 128 64 rc 0.2777 0.5329 1.0200 1.0400 0.0092 ") + verdict + " 73 1299");
        const std::string message = error_of([&] { recorded_figures(report, report_path, "tt_025C_1v80", 128, 64, true); });
        EXPECT_NE(message.find(report_path + ":" + std::to_string(wrong_line) + ":"), std::string::npos) << message;
        EXPECT_NE(message.find(verdict), std::string::npos) << message;
    }
}

TEST(SliceRunRecorded, TooFewWordsFail)
{
    const std::string report = with_line(wrong_line, "slice tt_025C_1v80 128 64 rc 0.2777 0.5329 failed failed 0.0092");
    const std::string message = error_of([&] { recorded_figures(report, report_path, "tt_025C_1v80", 128, 64, true); });
    EXPECT_NE(message.find(report_path + ":" + std::to_string(wrong_line) + ":"), std::string::npos) << message;
}

TEST(SliceRunRecorded, GarbledSizeFails)
{
    const std::string report = with_line(wrong_line, "slice tt_025C_1v80 12x 64 rc 0.2777 0.5329 failed failed 0.0092 WRONG 73 1299");
    const std::string message = error_of([&] { recorded_figures(report, report_path, "tt_025C_1v80", 128, 64, true); });
    EXPECT_NE(message.find(report_path + ":" + std::to_string(wrong_line) + ":"), std::string::npos) << message;
}
