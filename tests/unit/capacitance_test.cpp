#include "measure/capacitance.h"

#include <gtest/gtest.h>

#include <string>

using namespace poram::measure;
namespace ngspice = poram::ngspice;

namespace {

CapacitancePlan two_pin_plan()
{
    CapacitancePlan plan;
    plan.corner = ngspice::corner("ss_100C_1v60");
    plan.inputs = {"clk0", "addr0[3]"};
    return plan;
}

std::string error_of(const std::string& output)
{
    try {
        parse_capacitance(output, two_pin_plan(), "deck.sp");
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}  // namespace

TEST(Capacitance, ChargeOverSupply)
{
    // C = Q / V = 1.6e-14 C / 1.6 V = 10 fF = 0.01 pF
    const std::string output = "poram run 0\n"
                               "charge_0            =  -1.600000e-14 from=  2.000000e-09 to=  4.000000e-09\n"
                               "charge_1            =  -4.000000e-15 from=  6.000000e-09 to=  8.000000e-09\n";
    const auto pins = parse_capacitance(output, two_pin_plan(), "deck.sp");
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_NEAR(pins.at("clk0"), 0.01, 1e-12);
    EXPECT_NEAR(pins.at("addr0[3]"), 0.0025, 1e-12);
}

TEST(Capacitance, ChargeGivenBackThrows)
{
    const std::string output = "poram run 0\n"
                               "charge_0            =  -1.600000e-14 from=  2.000000e-09 to=  4.000000e-09\n"
                               "charge_1            =  3.000000e-16 from=  6.000000e-09 to=  8.000000e-09\n";
    const std::string message = error_of(output);
    EXPECT_TRUE(contains(message, "addr0[3]")) << message;
}

TEST(Capacitance, MissingMeasureNamesPin)
{
    const std::string output = "poram run 0\n"
                               "charge_0            =  -1.600000e-14 from=  2.000000e-09 to=  4.000000e-09\n";
    const std::string message = error_of(output);
    EXPECT_TRUE(contains(message, "charge_1")) << message;
    EXPECT_TRUE(contains(message, "addr0[3]")) << message;
}
