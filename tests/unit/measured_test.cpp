#include "measure/flow.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

using namespace poram::measure;

namespace {

using Arcs = std::vector<std::vector<std::vector<BitArcs>>>;
using Table = std::vector<std::vector<std::vector<double>>>;

BitArcs bit(double rise_delay, double fall_delay)
{
    BitArcs arcs;
    arcs.rise_delay_ns = rise_delay;
    arcs.rise_transition_ns = 0.3;
    arcs.fall_delay_ns = fall_delay;
    arcs.fall_transition_ns = 0.25;
    return arcs;
}

// one slew, both ports alike
Arcs one_slew(const std::vector<BitArcs>& bits)
{
    return {{bits, bits}};
}

Measured sample()
{
    Measured measured;
    measured.corner = "tt_025C_1v80";
    measured.slews_ns = {0.0125, 0.5};
    measured.loads_pf = {0.005, 0.04, 0.1};
    measured.bit_spread_ns = 0.0125;
    auto table = [](double base) {
        Table values(2, std::vector<std::vector<double>>(2));
        for (int port = 0; port < 2; ++port)
            for (int slew = 0; slew < 2; ++slew)
                for (int load = 0; load < 3; ++load)
                    values[port][slew].push_back(base + 0.1 * port + 0.01 * slew + 0.001 * load);
        return values;
    };
    measured.rise_delay = table(1.2);
    measured.rise_transition = table(0.3);
    measured.fall_delay = table(0.9);
    measured.fall_transition = table(0.25);
    measured.capacitance_pf = {{"addr0[0]", 0.00215}, {"clk0", 0.0123}};
    return measured;
}

// written with six significant digits
void expect_near(const Table& read, const Table& written, const std::string& name)
{
    ASSERT_EQ(read.size(), written.size()) << name;
    for (size_t port = 0; port < written.size(); ++port) {
        ASSERT_EQ(read[port].size(), written[port].size()) << name;
        for (size_t slew = 0; slew < written[port].size(); ++slew) {
            ASSERT_EQ(read[port][slew].size(), written[port][slew].size()) << name;
            for (size_t load = 0; load < written[port][slew].size(); ++load)
                EXPECT_NEAR(read[port][slew][load], written[port][slew][load], 1e-9) << name << " " << port << " " << slew << " " << load;
        }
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
    const Arcs arcs = one_slew({bit(1.40, 0.80), bit(1.10, 0.95), bit(1.25, 0.90), bit(1.35, 0.85)});
    const Measured measured = worst_bits(arcs, {0.0125}, {0.005, 0.04});
    for (int port = 0; port < 2; ++port) {
        EXPECT_DOUBLE_EQ(measured.rise_delay[port][0][0], 1.40) << port;
        EXPECT_DOUBLE_EQ(measured.rise_delay[port][0][1], 1.35) << port;
        EXPECT_DOUBLE_EQ(measured.fall_delay[port][0][0], 0.80) << port;
        EXPECT_DOUBLE_EQ(measured.fall_delay[port][0][1], 0.85) << port;
    }
    EXPECT_NEAR(measured.bit_spread_ns, 0.25, 1e-12);
}

TEST(WorstBits, FindsOneSlowBitAndOneFastReturn)
{
    std::vector<BitArcs> bits(8, bit(1.20, 0.90));
    bits[5].rise_delay_ns = 1.32;
    bits[2].fall_delay_ns = 0.71;
    const Measured measured = worst_bits(one_slew(bits), {0.0125}, {0.005});
    EXPECT_DOUBLE_EQ(measured.rise_delay[0][0][0], 1.32);
    EXPECT_DOUBLE_EQ(measured.fall_delay[0][0][0], 0.71);
    EXPECT_DOUBLE_EQ(measured.rise_delay[1][0][0], 1.32);
    EXPECT_DOUBLE_EQ(measured.fall_delay[1][0][0], 0.71);
    EXPECT_NEAR(measured.bit_spread_ns, 1.32 - 1.20, 1e-12);
}

TEST(Measured, WritesAndReadsBack)
{
    const Measured written = sample();
    const Measured read = read_measured(write_measured(written), "measured.txt");
    EXPECT_EQ(read.corner, written.corner);
    EXPECT_EQ(read.slews_ns, written.slews_ns);
    EXPECT_EQ(read.loads_pf, written.loads_pf);
    EXPECT_DOUBLE_EQ(read.bit_spread_ns, written.bit_spread_ns);
    expect_near(read.rise_delay, written.rise_delay, "rise_delay");
    expect_near(read.rise_transition, written.rise_transition, "rise_transition");
    expect_near(read.fall_delay, written.fall_delay, "fall_delay");
    expect_near(read.fall_transition, written.fall_transition, "fall_transition");
    EXPECT_EQ(read.capacitance_pf, written.capacitance_pf);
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
    const std::string text = replaced(write_measured(sample()), "1 1 1.31 1.311 1.312\n", "1 1 1.31 1.311\n");
    const std::string message = error_of(text);
    EXPECT_TRUE(contains(message, "measured.txt:" + std::to_string(line_of(text, "1 1 1.31 1.311\n")) + ":")) << message;
}

TEST(Measured, UnparsedLineNamesLine)
{
    const std::string text = replaced(write_measured(sample()), "bit_spread", "spread by bit 0.0125\nbit_spread");
    const std::string message = error_of(text);
    EXPECT_TRUE(contains(message, "measured.txt:4:")) << message;
    EXPECT_TRUE(contains(message, "spread by bit")) << message;
}

TEST(Measured, UnparsedTableLineNamesLine)
{
    const std::string text = replaced(write_measured(sample()), "fall_delay\n", "fall_delay\nport 0 slew 0\n");
    const int line = line_of(text, "port 0 slew 0");
    try {
        read_measured(text, "measured.txt");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_TRUE(contains(error.what(), "measured.txt:" + std::to_string(line) + ":")) << error.what();
    } catch (const std::exception& error) {
        ADD_FAILURE() << "not a measure error: " << error.what();
    }
}
