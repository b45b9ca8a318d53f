#include "netlist/wire.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>

using namespace poram::netlist;

namespace {

std::string cases(const std::string& name)
{
    return std::string(PORAM_SOURCE_DIR) + "/tests/cases/wire/" + name;
}

const WireRc& committed()
{
    static const WireRc rc = read_wire_rc(cases("openram_dp_cell.rc"));
    return rc;
}

std::string error_of(const std::string& name)
{
    try {
        read_wire_rc(cases(name));
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Extracted over hand figure, which must lie within a factor of the hand figure. Every factor
// below is under 2, so a figure doubled or halved fails.
::testing::AssertionResult within(double extracted, double hand, double factor)
{
    const double ratio = extracted / hand;
    if (ratio >= 1.0 / factor && ratio <= factor)
        return ::testing::AssertionSuccess();
    return ::testing::AssertionFailure() << "extracted " << extracted << " against hand " << hand << ", ratio " << ratio;
}

constexpr double micrometre = 1e-6;
constexpr double attofarad = 1e-18;
constexpr double epsilon_0 = 8.854;  // aF/um

}  // namespace

// READING

TEST(Wire, ReadsCommittedFile)
{
    const WireRc& rc = committed();
    EXPECT_EQ(rc.lines.size(), 6u);
    EXPECT_EQ(rc.couplings.size(), 15u);
    EXPECT_EQ(rc.coupling("br0", "bl0"), rc.coupling("bl0", "br0"));
    EXPECT_THROW(rc.line("wl2"), Error);
    EXPECT_THROW(rc.coupling("wl0", "wl2"), Error);

    // Magic finds no coupling between bl0 and br1, and zero is a valid capacitance
    EXPECT_EQ(rc.coupling("bl0", "br1"), 0.0);

    for (const std::string& name : wire_line_names()) {
        const WireLine& line = rc.line(name);
        EXPECT_GT(line.resistance, 0.1) << name;
        EXPECT_LT(line.resistance, 10.0) << name;
        EXPECT_GT(line.ground + line.vdd + line.cell, 0.1e-15) << name;
        EXPECT_LT(line.ground + line.vdd + line.cell, 5e-15) << name;
    }
}

// The taps join the gnd net and the substrate. Parted, the two must add up to the joined figure.
TEST(Wire, GroundIsGndPlusSubstrate)
{
    for (const std::string& name : wire_line_names()) {
        const WireLine& line = committed().line(name);
        EXPECT_NEAR(line.gnd + line.substrate, line.ground, 0.02 * line.ground + attofarad) << name;
    }
}

// FAILING INPUTS

TEST(Wire, MissingFileFails)
{
    const std::string error = error_of("absent.rc");
    EXPECT_TRUE(contains(error, "absent.rc: cannot open")) << error;
}

TEST(Wire, TwoFieldsFail)
{
    const std::string error = error_of("garbled_line.rc");
    EXPECT_TRUE(contains(error, "garbled_line.rc:4: expected 'name value unit', found 2 fields")) << error;
}

TEST(Wire, FourFieldsFail)
{
    const std::string error = error_of("extra_field.rc");
    EXPECT_TRUE(contains(error, "extra_field.rc:4: expected 'name value unit', found 4 fields")) << error;
}

TEST(Wire, BadNumberFails)
{
    const std::string error = error_of("bad_number.rc");
    EXPECT_TRUE(contains(error, "bad_number.rc:4: bad number '0.21x39'")) << error;
}

TEST(Wire, UnknownUnitFails)
{
    const std::string error = error_of("unknown_unit.rc");
    EXPECT_TRUE(contains(error, "unknown_unit.rc:4: unknown unit 'ff'")) << error;
}

TEST(Wire, UnitOfOtherQuantityFails)
{
    const std::string error = error_of("wrong_unit.rc");
    EXPECT_TRUE(contains(error, "wrong_unit.rc:4: unit fF does not suit r_wl1")) << error;
}

TEST(Wire, UnknownFigureFails)
{
    const std::string error = error_of("unknown_name.rc");
    EXPECT_TRUE(contains(error, "unknown_name.rc:4: unknown figure c_bl0_br2")) << error;
}

TEST(Wire, RepeatedFigureFails)
{
    const std::string error = error_of("duplicate_figure.rc");
    EXPECT_TRUE(contains(error, "duplicate_figure.rc:4: r_wl0 given again, first at line 3")) << error;
}

TEST(Wire, NegativeValueFails)
{
    const std::string error = error_of("negative_value.rc");
    EXPECT_TRUE(contains(error, "negative_value.rc:4: negative c_bl0_br0 -0.0001 fF")) << error;
}

TEST(Wire, ZeroResistanceFails)
{
    const std::string error = error_of("zero_resistance.rc");
    EXPECT_TRUE(contains(error, "zero_resistance.rc:4: r_bl0 is zero")) << error;
}

TEST(Wire, MissingFigureFails)
{
    const std::string error = error_of("missing_figure.rc");
    EXPECT_TRUE(contains(error, "missing_figure.rc:")) << error;
    EXPECT_TRUE(contains(error, "missing figure c_bl0_br0")) << error;
}

// HAND CALCULATIONS
// Layout numbers are from the kit's sky130_fd_bd_sram__openram_dp_cell in its Magic view, in
// units of 5 nm (magscale 1 2). Capacitance and resistance rules are from the sky130A Magic
// technology file, section extract, style ngspice(), default variant.

// FIXED_BBOX 0 0 624 395: 624 * 5 nm = 3.12 um along the wordline, 395 * 5 nm = 1.975 um
// along the bitlines.
TEST(WireHand, CellPitch)
{
    EXPECT_TRUE(within(committed().cell_width, 3.12 * micrometre, 1.01));
    EXPECT_TRUE(within(committed().cell_height, 1.975 * micrometre, 1.01));
}

// wl0 is metal2 from y 323 to 371 (0.24 um) across the whole 3.12 um cell, and wl1 from y 103
// to 151, with no change of layer along the row. resist (allm2)/metal2 is 125 mohm/sq.
//   R = 0.125 ohm/sq * 3.12 um / 0.24 um = 0.125 * 13 = 1.625 ohm
// The bitlines are metal1, 36 units (0.18 um) wide over the 1.975 um pitch, and
// resist (allm1)/metal1 is also 125 mohm/sq.
//   R = 0.125 ohm/sq * 1.975 um / 0.18 um = 0.125 * 10.97 = 1.372 ohm
TEST(WireHand, LineResistance)
{
    for (const char* name : {"wl0", "wl1"})
        EXPECT_TRUE(within(committed().line(name).resistance, 1.625, 1.25)) << name;
    for (const char* name : {"bl0", "br0", "bl1", "br1"})
        EXPECT_TRUE(within(committed().line(name).resistance, 1.372, 1.25)) << name;
}

// bl0 is metal1 from x 78 to 114 (0.18 um). Its left neighbour is the gnd rail (metal1, x -42
// to 42), 36 units (0.18 um) away over the whole pitch, and its right neighbour is br0, also
// 0.18 um away. The two neighbours take nearly all of the perimeter (fringe) capacitance of
// 40.57 aF/um per edge, so the capacitance to ground per micrometre of bitline is
//   area to substrate, defaultareacap allm1 25.78 aF/um2 * 0.18 um       =   4.6 aF/um
//   gnd rail, defaultsidewall allm1 44 aF/um at offset 0.25 um:
//     44 / (0.18 + 0.25)                                                 = 102.3 aF/um
//   gnd straps of metal2 crossing above (y 199 to 275 in every cell and -55 to 55 once in two
//   cells, 131 units of the 395-unit pitch), defaultoverlap allm2 over allm1 133.86 aF/um2:
//     133.86 * 0.18 um * 131 / 395                                       =   8.0 aF/um
//   sum                                                                   = 114.9 aF/um
// The substrate and the gnd net are one node in the cell, so this is held against the joined
// figure. An isolated bl0 would have 25.78 * 0.18 + 2 * 40.57 = 85.8 aF/um.
TEST(WireHand, BitlineCapacitanceToGround)
{
    const double per_length = committed().line("bl0").ground / (committed().cell_height / micrometre);
    EXPECT_TRUE(within(per_length, 114.9 * attofarad, 1.4));
}

// bl0 (x 78 to 114) and br0 (x 150 to 186) run side by side in metal1 over the whole pitch,
// 36 units (0.18 um) apart and 0.36 um thick (height allm1 1.3761 0.36). The same holds for
// bl1 (x 294 to 330) and br1 (x 366 to 402).
//   plate between the facing sidewalls, silicon dioxide (3.9):
//     8.854 aF/um * 3.9 * 0.36 um / 0.18 um                              =  69.1 aF/um
//   defaultsidewall allm1 44 aF/um at offset 0.25 um, which adds the fringing between the two:
//     44 / (0.18 + 0.25)                                                 = 102.3 aF/um
// The plate is a floor. The extraction must also be near the sidewall rule, which a pair
// coupling lumped to ground or counted twice would miss.
TEST(WireHand, BitlinePairCoupling)
{
    const double plate = epsilon_0 * 3.9 * 0.36 / 0.18 * attofarad;
    const double sidewall = 44.0 / (0.18 + 0.25) * attofarad;
    EXPECT_NEAR(plate, 69.1 * attofarad, 0.1 * attofarad);
    for (const auto& [first, second] : {std::make_pair("bl0", "br0"), std::make_pair("bl1", "br1")}) {
        const double per_length = committed().coupling(first, second) / (committed().cell_height / micrometre);
        EXPECT_GT(per_length, plate) << first;
        EXPECT_TRUE(within(per_length, sidewall, 1.3)) << first;
    }
}

// The vdd rail (metal1, x 222 to 258) lies between the ports, so the cross-port coupling of
// br0 and bl1 is a small part of the pair coupling.
TEST(WireHand, PortsShieldedByVddRail)
{
    EXPECT_LT(committed().coupling("br0", "bl1"), 0.2 * committed().coupling("bl0", "br0"));
    EXPECT_LT(committed().coupling("bl0", "bl1"), 0.2 * committed().coupling("bl0", "br0"));
}

// br0 (x 150 to 186) faces the vdd rail (x 222 to 258) 0.18 um away and lies over the n-well
// (x 144 to 336), which the cell ties to vdd. Per micrometre:
//   vdd rail, 44 / (0.18 + 0.25)                                         = 102.3 aF/um
//   n-well, defaultoverlap allm1 over nwell 25.78 aF/um2 * 0.18 um        =   4.6 aF/um
//   sum                                                                   = 106.9 aF/um
TEST(WireHand, BitlineToVdd)
{
    const double per_length = committed().line("br0").vdd / (committed().cell_height / micrometre);
    EXPECT_TRUE(within(per_length, 106.9 * attofarad, 1.3));
}

// wl0 faces the wl0 of the mirrored row above across 48 units (0.24 um), in metal2 over the
// whole 3.12 um cell and in its poly gate line (top edge y 371 over x 0 to 38, 80 to 400 and
// 442 to 624, 540 units or 2.70 um).
//   metal2, defaultsidewall allm2 50 aF/um at offset 0.3 um:
//     50 / (0.24 + 0.3) * 3.12 um                                        = 0.289 fF
//   poly, defaultsidewall *poly 16.0 aF/um at no offset:
//     16 / 0.24 * 2.70 um                                                = 0.180 fF
//   sum                                                                   = 0.469 fF
TEST(WireHand, AdjacentWordlineCoupling)
{
    EXPECT_TRUE(within(committed().line("wl0").next, 0.469e-15, 1.4));
}
