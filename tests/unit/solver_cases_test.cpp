#include "measure/solver_cases.h"
#include "ngspice/error.h"

#include <gtest/gtest.h>

using namespace poram;

namespace {

measure::SolverCaseSetup two_cases()
{
    measure::SolverCaseSetup setup;
    setup.cases = {{"a", "a.sp", true, true, false, {}}, {"b", "b.sp", true, false, false, {}}};
    setup.corners = {"tt_025C_1v80", "ss_100C_1v60"};
    return setup;
}

}  // namespace

TEST(SolverCases, BoundIsFivePercentOrTwoPicoseconds)
{
    // 5 percent of 1 ns is 50 ps; below 40 ps the 2 ps floor holds
    EXPECT_TRUE(measure::within_bound(1e-9, 1.0499e-9));
    EXPECT_FALSE(measure::within_bound(1e-9, 1.0501e-9));
    EXPECT_TRUE(measure::within_bound(1e-9, 0.9501e-9));
    EXPECT_FALSE(measure::within_bound(1e-9, 0.9499e-9));
    EXPECT_TRUE(measure::within_bound(20e-12, 21.99e-12));
    EXPECT_FALSE(measure::within_bound(20e-12, 22.01e-12));
    EXPECT_FALSE(measure::within_bound(20e-12, 17.99e-12));
}

TEST(SolverCases, DrawsFollowTheSeedAlone)
{
    auto setup = two_cases();
    const auto first = measure::draw_points(setup);
    const auto again = measure::draw_points(setup);
    ASSERT_EQ(first.size(), 2u);
    ASSERT_EQ(first[0].size(), 2u);
    for (size_t corner = 0; corner < 2; ++corner)
        for (size_t index = 0; index < 2; ++index) {
            EXPECT_EQ(first[corner][index].slew_ns, again[corner][index].slew_ns);
            EXPECT_GE(first[corner][index].slew_ns, setup.slew_low_ns);
            EXPECT_LE(first[corner][index].slew_ns, setup.slew_high_ns);
            EXPECT_GE(first[corner][index].load_pf, setup.load_low_pf);
            EXPECT_LE(first[corner][index].load_pf, setup.load_high_pf);
        }
    EXPECT_NE(first[0][0].slew_ns, first[1][0].slew_ns);
    setup.seed = 2;
    EXPECT_NE(measure::draw_points(setup)[0][0].slew_ns, first[0][0].slew_ns);

    setup.slew_high_ns = setup.slew_low_ns;
    EXPECT_THROW(measure::draw_points(setup), ngspice::Error);
}

TEST(SolverCases, DeckFillsEveryPlaceholder)
{
    const auto& corner = ngspice::corner("ss_100C_1v60");
    const std::string deck = measure::case_deck("* t\n.lib \"{models}\" {section}\n.temp {temperature}\nV1 a 0 PULSE(0 {supply} 1n {slew} {slew} 1n 4n)\n"
                                                "C1 a 0 {load}\nmeas tran d trig v(a) val={half} rise=1 targ v(b) val={low} rise=1\n.include \"{fixtures}/c.sp\"\n",
                                                "t.sp", corner, "/kit/models.spice", "/repo/tests/fixtures", {0.25, 0.01});
    EXPECT_NE(deck.find(".lib \"/kit/models.spice\" ss\n.temp 100\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("PULSE(0 1.6 1n 0.25n 0.25n 1n 4n)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("C1 a 0 0.01p"), std::string::npos) << deck;
    EXPECT_NE(deck.find("val=0.8 rise=1 targ v(b) val=0.16 "), std::string::npos) << deck;
    EXPECT_NE(deck.find(".include \"/repo/tests/fixtures/c.sp\""), std::string::npos) << deck;

    EXPECT_THROW(measure::case_deck("* t\nV1 a 0 {vdd}\n", "t.sp", corner, "m", "f", {0.25, 0.01}), ngspice::Error);
}

TEST(SolverCases, MissingOrGarbledFigureMisses)
{
    const std::string good = "1.02e-09";
    EXPECT_TRUE(measure::check_figure("1e-09", &good, false, 1.8).met);
    EXPECT_FALSE(measure::check_figure("1e-09", nullptr, false, 1.8).met);
    const std::string garbled = "failed";
    EXPECT_FALSE(measure::check_figure("1e-09", &garbled, false, 1.8).met);
    EXPECT_FALSE(measure::check_figure("nan", &good, false, 1.8).met);

    // a ceiling: just under and just over the supply plus reltol, on either simulator
    const std::string under = "1.8017", over = "1.8019";
    EXPECT_TRUE(measure::check_figure("1.8", &under, true, 1.8).met);
    EXPECT_FALSE(measure::check_figure("1.8", &over, true, 1.8).met);
    EXPECT_FALSE(measure::check_figure("1.8019", &under, true, 1.8).met);
}
