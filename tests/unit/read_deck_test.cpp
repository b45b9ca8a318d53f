#include "measure/read_deck.h"

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace poram::measure;

namespace {

const std::string macro = "sky130_sram_1kbyte_1rw1r_8x1024_8";

std::string ngspice_output(const std::string& name)
{
    const std::string path = std::string(PORAM_SOURCE_DIR) + "/tests/cases/ngspice/" + name;
    std::ifstream stream(path);
    if (!stream)
        throw std::runtime_error(path + ": cannot open");
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

MacroPins two_bit_pins()
{
    return macro_pins(macro, {"addr0[0]", "addr0[1]", "addr1[0]", "addr1[1]", "din0[0]", "din0[1]", "csb0", "csb1", "web0", "clk0", "clk1",
                              "wmask0[0]", "dout0[0]", "dout0[1]", "dout1[0]", "dout1[1]", "vccd1", "vssd1"});
}

ReadPlan two_slew_plan()
{
    ReadPlan plan;
    plan.models = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice";
    plan.cut_file = "cut.sp";
    plan.corner = corner("ss_100C_1v60");
    plan.slews_ns = {0.0125, 0.5};
    plan.bit_loads_pf = {0.005, 0.04};
    plan.word_address = 0;
    plan.other_address = 1;
    plan.state = {{"q0", 0}, {"qb0", 1}, {"q1", 1}, {"qb1", 0}};
    return plan;
}

int count(const std::string& text, const std::string& part)
{
    int found = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size()))
        ++found;
    return found;
}

std::string error_of(const std::string& output)
{
    try {
        parse_read(output, two_bit_pins(), two_slew_plan(), "deck.sp");
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

const std::vector<std::string> figures = {"rise_delay", "rise_transition", "fall_delay", "fall_transition", "zero_peak"};

}  // namespace

TEST(MacroPins, CountsBusesAndSupplies)
{
    const MacroPins pins = two_bit_pins();
    EXPECT_EQ(pins.address_bits, 2);
    EXPECT_EQ(pins.data_bits, 2);
    EXPECT_EQ(pins.mask_bits, 1);
    EXPECT_EQ(pins.power, "vccd1");
    EXPECT_EQ(pins.ground, "vssd1");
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

    for (const std::string& run : {deck.substr(0, second), deck.substr(second)})
        for (const std::string& figure : figures)
            for (const char* tag : {"0_0", "0_1", "1_0", "1_1"})
                EXPECT_EQ(count(run, "meas tran " + figure + "_" + tag + " "), 1) << figure << "_" << tag;
    EXPECT_EQ(count(deck, "meas tran "), 2 * 2 * 2 * 5);
}

TEST(ParseRead, GoodOutputInNanoseconds)
{
    const ReadResult result = parse_read(ngspice_output("read_good.out"), two_bit_pins(), two_slew_plan(), "deck.sp");
    ASSERT_EQ(result.arcs.size(), 2u);
    ASSERT_EQ(result.arcs[0].size(), 2u);
    ASSERT_EQ(result.arcs[0][1].size(), 2u);

    const BitArcs& first = result.arcs[0][0][0];
    EXPECT_NEAR(first.rise_delay_ns, 1.2, 1e-9);
    EXPECT_NEAR(first.rise_transition_ns, 0.3, 1e-9);
    EXPECT_NEAR(first.fall_delay_ns, 0.9, 1e-9);
    EXPECT_NEAR(first.fall_transition_ns, 0.25, 1e-9);
    EXPECT_NEAR(first.zero_peak_v, 0.012, 1e-12);

    const BitArcs& last = result.arcs[1][1][1];
    EXPECT_NEAR(last.rise_delay_ns, 1.33, 1e-9);
    EXPECT_NEAR(last.fall_delay_ns, 0.98, 1e-9);
    EXPECT_NEAR(last.zero_peak_v, 0.013, 1e-12);
}

TEST(ParseRead, MissingMeasureNamesMeasureAndSlew)
{
    const std::string message = error_of(ngspice_output("read_missing_measure.out"));
    EXPECT_TRUE(contains(message, "fall_delay_1_0")) << message;
    EXPECT_TRUE(contains(message, "clock slew 0.5 ns")) << message;
}

TEST(ParseRead, FailedMeasureFails)
{
    const std::string message = error_of(ngspice_output("read_failed_measure.out"));
    EXPECT_TRUE(contains(message, "rise_delay_0_1")) << message;
    EXPECT_TRUE(contains(message, "failed")) << message;
    EXPECT_TRUE(contains(message, "clock slew 0.0125 ns")) << message;
}

TEST(ParseRead, FewerRunsThanSlewsFails)
{
    const std::string message = error_of(ngspice_output("read_one_run.out"));
    EXPECT_TRUE(contains(message, "1 of 2 runs")) << message;
}

TEST(ParseRead, ZeroPeakLimitIsTenPercentOfSupply)
{
    // limit 0.1 * 1.6 V = 0.16 V
    const std::string message = error_of(ngspice_output("read_zero_peak_over.out"));
    EXPECT_TRUE(contains(message, "dout1[1]")) << message;
    EXPECT_TRUE(contains(message, "0.161")) << message;

    const ReadResult result = parse_read(ngspice_output("read_zero_peak_under.out"), two_bit_pins(), two_slew_plan(), "deck.sp");
    EXPECT_NEAR(result.arcs[0][1][1].zero_peak_v, 0.159, 1e-12);
}

TEST(ParseRead, RiseAfterLowPhaseFails)
{
    // low phase 8 - 4 = 4 ns, rise at 4.2 ns
    const std::string message = error_of(ngspice_output("read_late_rise.out"));
    EXPECT_TRUE(contains(message, "dout0[0]: read of 1 did not rise")) << message;
    EXPECT_TRUE(contains(message, "clock slew 0.5 ns")) << message;
}

TEST(MeasuredRuns, RunsOutOfOrderThrow)
{
    const std::string output = "poram run 1\nrise_delay_0_0 = 1.2e-09\nporam run 0\nrise_delay_0_0 = 1.3e-09\n";
    EXPECT_THROW(measured_runs(output), Error);
}
