#include "measure/read_deck.h"
#include "solver/circuit.h"
#include "solver/deck.h"
#include "solver/transient.h"

#include <Eigen/Eigenvalues>
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <string>

using namespace poram::solver;
using poram::devices::Table;

namespace {

const Corner typical{"tt_025C_1v80", 1.8, 25};

// Square law with a soft threshold and body effect, and the charges of fixed capacitors that are the same
// from either side, so nothing jumps where source and drain exchange. A pFET table is stored mirrored, so
// it has the same form.
Table square_law(const std::string& model, double width)
{
    Table table;
    table.geometry = {"sky130_fd_pr__" + model, width, 0.15};
    table.corner = typical.name;
    table.supply = typical.supply;
    table.temperature = typical.temperature;
    for (int k = 0; k <= 40; ++k)
        table.vgs.push_back(-2 + 0.1 * k);
    for (int k = 0; k <= 20; ++k)
        table.vds.push_back(0.1 * k);
    for (int k = 0; k <= 11; ++k)
        table.vbs.push_back(-2 + 0.2 * k);
    const double gain = 2e-4 * width, capacitance = 1e-15 * width, thermal = 2 * 1.3 * 0.0259;
    for (double vbs : table.vbs)
        for (double vds : table.vds)
            for (double vgs : table.vgs) {
                const double over = (vgs - 0.45 + 0.15 * vbs) / thermal;
                const double drive = thermal * (over > 30 ? over : std::log1p(std::exp(over)));
                const double current = (vds < drive ? gain * (drive - vds / 2) * vds : gain / 2 * drive * drive) * (1 + 0.05 * vds);
                const double gate = capacitance * (0.5 * vgs + 0.5 * (vgs - vds) + 0.1 * (vgs - vbs));
                const double drain = capacitance * (0.5 * (vds - vgs) + 0.2 * (vds - vbs));
                const double bulk = capacitance * (0.1 * (vbs - vgs) + 0.2 * (vbs - vds) + 0.2 * vbs);
                table.values[poram::devices::drain_current].push_back(current);
                table.values[poram::devices::gate_charge].push_back(gate);
                table.values[poram::devices::drain_charge].push_back(drain);
                table.values[poram::devices::bulk_charge].push_back(bulk);
                table.values[poram::devices::source_charge].push_back(-(gate + drain + bulk));
            }
    return table;
}

// 0.1 mA from vds = 0.9 V + spread on, none below 0.9 V, whatever the gate and bulk, and no charge
Table step_table(double width, double spread)
{
    Table table;
    table.geometry = {"sky130_fd_pr__nfet_01v8", width, 0.15};
    table.corner = typical.name;
    table.supply = typical.supply;
    table.temperature = typical.temperature;
    table.vgs = {-2, 0, 2};
    table.vbs = {-2, 0.2};
    for (int k = 0; k <= 20; ++k)
        if (k <= 9 || 0.1 * k > 0.9 + spread)
            table.vds.push_back(0.1 * k);
    table.vds.insert(table.vds.begin() + 10, 0.9 + spread);
    for (double vbs : table.vbs)
        for (double vds : table.vds)
            for (size_t gate = 0; gate < table.vgs.size(); ++gate) {
                (void)vbs;
                table.values[poram::devices::drain_current].push_back(vds > 0.9 + spread / 2 ? 1e-4 : 0);
                for (int quantity = 1; quantity < poram::devices::quantities; ++quantity)
                    table.values[quantity].push_back(0);
            }
    return table;
}

MemoryTables& tables()
{
    static MemoryTables made = [] {
        MemoryTables set;
        set.add(square_law("nfet_01v8", 1));
        set.add(square_law("pfet_01v8", 2));
        set.add(step_table(3, 1e-9));
        set.add(step_table(4, 0.1));
        return set;
    }();
    return made;
}

Circuit circuit_of(const std::string& text)
{
    return build(parse_deck(text, "case.sp"), typical, tables());
}

std::string error_of(const std::string& text, const Settings& settings = {})
{
    try {
        run(circuit_of(text), settings);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// RC LADDER
// Ten equal sections from a 1 V step at 1 ns; n10 is the far end
std::string ladder_deck(const std::string& tail = "")
{
    std::string text = "* ladder\nVIN in 0 PWL(0 0 1n 0 1.000001n 1)\n";
    for (int k = 1; k <= 10; ++k) {
        const std::string before = k == 1 ? "in" : "n" + std::to_string(k - 1);
        text += "R" + std::to_string(k) + " " + before + " n" + std::to_string(k) + " 1k\n";
        text += "C" + std::to_string(k) + " n" + std::to_string(k) + " 0 100f\n";
    }
    return text + tail + ".control\ntran 10p 20n 0 1n\nmeas tran far trig v(in) val=0.5 td=0 rise=1 targ v(n10) val=0.5 td=0 rise=1\n.endc\n.end\n";
}

// Far-end voltage of the ladder at a time after the step, from the eigenvectors of its conductance matrix
double ladder_far_end(double after, double resistance, double capacitance)
{
    const int sections = 10;
    Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(sections, sections);
    for (int k = 0; k < sections; ++k) {
        conductance(k, k) = k + 1 < sections ? 2 : 1;
        if (k > 0)
            conductance(k, k - 1) = conductance(k - 1, k) = -1;
    }
    conductance /= resistance;
    Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> modes(conductance);
    const Eigen::VectorXd start = modes.eigenvectors().transpose() * Eigen::VectorXd::Ones(sections);
    double left = 0;
    for (int k = 0; k < sections; ++k)
        left += modes.eigenvectors()(sections - 1, k) * start[k] * std::exp(-modes.eigenvalues()[k] * after / capacitance);
    return 1 - left;
}

double ladder_delay(double resistance, double capacitance)
{
    double low = 0, high = 20e-9;
    for (int k = 0; k < 100; ++k) {
        const double middle = (low + high) / 2;
        (ladder_far_end(middle, resistance, capacitance) < 0.5 ? low : high) = middle;
    }
    return low;
}

}  // namespace

// DECK READING
TEST(Solver, ReadsDeckCards)
{
    const Deck deck = parse_deck("* title line\n"
                                 ".lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
                                 ".temp 25\n.option klu\n"
                                 ".subckt buf a z vdd vss\n"
                                 "X1 z a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n"
                                 "R1 z far 100\nC1 far vss 1f\n"
                                 ".ends buf\n"
                                 "VDD vdd 0 1.8\nVA a 0 PULSE(0 1.8 1n 10p 10p 1n 4n)\n"
                                 "XB a z vdd 0 buf\nBSW sw 0 V=v(z)-v(XB.far)\n"
                                 ".ic v(xb.far)=1.8 v(z)=1.8\n"
                                 ".control\nset num_threads=1\necho \"poram run 0\"\ntran 10p 5n 0 20p\n"
                                 "meas tran peak max v(z) from=1n to=3n\n.endc\n.end\n",
                                 "deck.sp");
    EXPECT_EQ(deck.section, "tt");
    EXPECT_EQ(deck.options, (std::vector<std::string>{".option klu"}));
    EXPECT_EQ(deck.passives.at("buf").size(), 2u);
    EXPECT_EQ(deck.elements.size(), 3u);
    EXPECT_EQ(deck.initial.size(), 2u);
    EXPECT_DOUBLE_EQ(deck.tran.max_step, 20e-12);
    EXPECT_EQ(deck.echoes, (std::vector<std::string>{"poram run 0"}));

    const Circuit circuit = build(deck, typical, tables());
    EXPECT_EQ(circuit.fets.size(), 1u);
    EXPECT_EQ(circuit.fets[0].multiplier, 2);
    EXPECT_EQ(circuit.node("XB.FAR"), circuit.initial[0].first);
    const std::vector<double> corners = {1e-9, 1.01e-9, 2.01e-9, 2.02e-9, 5e-9};
    ASSERT_EQ(circuit.breakpoints.size(), corners.size());
    for (size_t k = 0; k < corners.size(); ++k)
        EXPECT_NEAR(circuit.breakpoints[k], corners[k], 1e-18);
}

// The cut's own subcircuit file is read; the kit's model file is only named
TEST(Solver, IncludedSubcircuitFileIsRead)
{
    const std::string folder = testing::TempDir();
    std::ofstream(folder + "/pair.sp") << "* pair\n.subckt pair a b\nR1 a mid 1k\nR2 mid b 1k\n.ends pair\n";
    std::ofstream(folder + "/deck.sp") << "* include\n.lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" ss\n"
                                          ".include \"pair.sp\"\nV1 a 0 1\nX1 a 0 pair\n.control\ntran 1p 1n\n.endc\n";
    const Deck deck = read_deck(folder + "/deck.sp");
    EXPECT_EQ(deck.section, "ss");
    const Circuit circuit = build(deck, typical, tables());
    EXPECT_EQ(circuit.resistors.size(), 2u);
    const Eigen::VectorXd point = operating_point(circuit, {});
    EXPECT_NEAR(point[circuit.node("x1.mid")], 0.5, 1e-9);

    std::ofstream(folder + "/deck.sp") << "* include\n.include \"absent.sp\"\n.control\ntran 1p 1n\n.endc\n";
    try {
        read_deck(folder + "/deck.sp");
        ADD_FAILURE() << "an absent include was read";
    } catch (const Error& error) {
        EXPECT_PRED2(contains, std::string(error.what()), "deck.sp:2: cannot open included file");
    }
}

// A B source and .ic at the top reach the instance's own net, whatever the case, and an unknown name stops
TEST(Solver, HierarchicalNameReachesInstanceNet)
{
    const std::string head = "* t\n.subckt pair a b\nR1 a mid 1k\nR2 mid b 1k\n.ends pair\nV1 a 0 1\nX1 a 0 pair\nR3 copy 0 1k\n";
    const std::string tail = ".control\ntran 1p 1n\n.endc\n";
    const Circuit circuit = circuit_of(head + "BMID copy 0 V=v(x1.MID)\n.ic v(X1.mid)=0.2\n" + tail);
    const int mid = circuit.node("x1.mid");
    EXPECT_EQ(circuit.nodes.size(), 3u);
    EXPECT_EQ(circuit.resistors[0].b, mid);
    EXPECT_EQ(circuit.sources[1].control_plus, mid);
    ASSERT_EQ(circuit.initial.size(), 1u);
    EXPECT_EQ(circuit.initial[0].first, mid);
    EXPECT_NEAR(operating_point(circuit, {})[circuit.node("copy")], 0.2, 1e-9);
    EXPECT_NEAR(run(circuit, {}).last[circuit.node("copy")], 0.5, 1e-6);

    EXPECT_PRED2(contains, error_of(head + "BMID copy 0 V=v(x1.far)\n" + tail), "case.sp: no node x1.far, as X1 (pair) has no net far");
    EXPECT_PRED2(contains, error_of(head + "BMID copy 0 V=v(x1.mid)\n.ic v(x2.mid)=0\n" + tail), "case.sp: no node x2.mid, as no subcircuit instance");
}

// 0.9 uA through 1 Mohm moves a node held at 1.8 V by less than half its last bit, so the hold cannot
// balance it in floating point and the residual there stays near 1 uA
TEST(Solver, HeldNodeConvergesWithinLastBit)
{
    const Circuit circuit = circuit_of("* t\nV1 a 0 0.9\nR1 a held 1meg\n.ic v(held)=1.8\n.control\ntran 1p 1n\n.endc\n");
    const Eigen::VectorXd point = operating_point(circuit, {});
    EXPECT_NEAR(point[circuit.node("held")], 1.8, 1e-12);
    EXPECT_NEAR(point[circuit.unknowns() - 1], 0.9e-6, 1e-12);
}

// An inverter's output swings 1.8 V in one step of the input edge. Moves of 0.05 V a Newton iteration need
// more than the 10 iterations of a step, so those steps are retried smaller, and the result is the same.
TEST(Solver, LimitingBoundsEachNewtonMove)
{
    const std::string deck = "* edge\nVS vdd 0 1.8\nVIN in 0 PWL(0 0 1n 0 1.01n 1.8)\n"
                             "X1 out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
                             "C1 out 0 1f\n.control\ntran 10p 3n 0 1n\n.endc\n";
    const Circuit circuit = circuit_of(deck);
    Settings settings;
    const Result wide = run(circuit, settings);
    settings.terminal_step = 0.05;
    const Result narrow = run(circuit, settings);
    const int out = circuit.node("out");
    EXPECT_NEAR(wide.last[out], 0, 1e-3);
    EXPECT_NEAR(narrow.last[out], 0, 1e-3);
    EXPECT_GT(narrow.rejected, wide.rejected);
}

// Steps of up to 1 ns under ngspice's truncation rule leave backward Euler 4.4 percent late here and the
// trapezoidal rule 0.4 percent; a ladder 1 or 6 percent slower lies outside the bounds
TEST(Solver, LadderStepMatchesClosedForm)
{
    const double expected = ladder_delay(1e3, 100e-15);
    struct Bound {
        Method method;
        double delay, swing, slower;
    };
    for (const Bound& bound : {Bound{Method::trapezoidal, 20e-12, 5e-3, 1.01}, Bound{Method::backward_euler, 0.05 * expected, 3e-2, 1.06}}) {
        const char* name = bound.method == Method::trapezoidal ? "trapezoidal" : "backward Euler";
        EXPECT_GT(std::fabs(ladder_delay(bound.slower * 1e3, 100e-15) - expected), bound.delay) << name;
        Settings settings;
        settings.method = bound.method;
        settings.probes = {"n10"};
        const Result result = run(circuit_of(ladder_deck()), settings);
        ASSERT_EQ(result.figures.size(), 1u);
        ASSERT_TRUE(result.figures[0].found);
        EXPECT_NEAR(result.figures[0].value, expected, bound.delay) << name;
        double worst = 0;
        for (size_t k = 0; k < result.trace.time.size(); ++k)
            if (result.trace.time[k] > 1e-9)
                worst = std::max(worst, std::fabs(result.trace.of("n10")[k] - ladder_far_end(result.trace.time[k] - 1e-9, 1e3, 100e-15)));
        EXPECT_LT(worst, bound.swing) << name;
    }
}

// A node of 1 ps time constant under steps of up to 1 ns: the trapezoidal rule alone would swing it far
// past the input, so the step after the breakpoint is backward Euler
TEST(Solver, TrapezoidalDoesNotOvershootAfterBreakpoint)
{
    const std::string deck = "* stiff\nVIN in 0 PWL(0 0 1n 0 1.000001n 1)\nR1 in out 1k\nC1 out 0 1f\n"
                             ".control\ntran 1n 10n 0 1n\n.endc\n";
    Settings settings;
    settings.probes = {"out"};
    const Result result = run(circuit_of(deck), settings);
    const auto& out = result.trace.of("out");
    EXPECT_LT(*std::max_element(out.begin(), out.end()), 1 + 1e-3);
    EXPECT_NEAR(out.back(), 1, 1e-3);

    // One trapezoidal step of 0.1 ns from rest after the step: far past the input
    const double ratio = 0.1e-9 / 1e-12;
    EXPECT_GT(ratio / (1 + ratio / 2), 1 + 1e-3);
}

// DEVICES
TEST(Solver, FetCurrentEqualsItsTable)
{
    const std::string deck = "* bias\nVG g 0 1.1\nVD d 0 0.7\nVB b 0 -0.3\n"
                             "X1 d g 0 b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=3\n"
                             "VGP gp 0 0.2\nVDP dp 0 1.5\nVS vdd 0 1.8\n"
                             "X2 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
                             ".control\ntran 10p 20p\n.endc\n";
    const Circuit circuit = circuit_of(deck);
    const Eigen::VectorXd point = operating_point(circuit, {});
    const int nodes = static_cast<int>(circuit.nodes.size());
    const auto& nfet = *circuit.fets[0].table;
    const auto& pfet = *circuit.fets[1].table;

    // Branch current flows into the source's plus terminal, so the drain source carries minus the drain
    // current, with the drain junction's gmin to the bulk at -0.3 V
    const double drain = 3 * lookup(nfet, poram::devices::drain_current, 1.1, 0.7, -0.3).value + 3e-12 * 1.0;
    EXPECT_NEAR(-point[nodes + 1], drain, 1e-9 * drain);
    EXPECT_GT(std::fabs(3 * lookup(nfet, poram::devices::drain_current, 1.101, 0.7, -0.3).value - drain), 1e-6 * drain);

    // Mirrored pFET: vgs -1.6, vds -0.3 read at 1.6 and 0.3, the current leaving the drain, with
    // 0.3 pA of junction gmin from the bulk at the supply
    const double pulled = lookup(pfet, poram::devices::drain_current, 1.6, 0.3, 0).value + 1e-12 * 0.3;
    EXPECT_NEAR(point[nodes + 4], pulled, 1e-9 * pulled);
}

TEST(Solver, ReverseFetMatchesLookup)
{
    const std::string deck = "* reverse\nVG g 0 1.5\nVD d 0 0.2\nVS s 0 0.9\nX1 d g s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                             ".control\ntran 10p 20p\n.endc\n";
    const Circuit circuit = circuit_of(deck);
    const Eigen::VectorXd point = operating_point(circuit, {});
    const double drain = poram::devices::lookup(circuit.fets[0].table->table(), poram::devices::drain_current, 0.6, -0.7, -0.9).value;
    ASSERT_LT(drain, 0);
    // The drain acts as source, so it carries the junction gmin to the bulk at 0 V
    EXPECT_NEAR(-point[circuit.nodes.size() + 1], drain + 1e-12 * 0.2, 1e-9 * std::fabs(drain));
}

// A pFET charges 20 fF from .ic 0; the supply gives C times V plus the change of the pFET's own charges
TEST(Solver, FetChargeIsConserved)
{
    const std::string deck = "* charge\nVS vdd 0 1.8\nVG g 0 PWL(0 1.8 1n 1.8 1.1n 0)\n"
                             "X1 out g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\nC1 out 0 20f\n.ic v(out)=0\n"
                             ".control\ntran 10p 4n 0 50p\n.endc\n";
    const Circuit circuit = circuit_of(deck);
    for (Method method : {Method::backward_euler, Method::trapezoidal}) {
        Settings settings;
        settings.method = method;
        const Result result = run(circuit, settings);
        const auto held = [&](const Eigen::VectorXd& x) {
            const double out = x[circuit.node("out")], gate = x[circuit.node("g")];
            double sum = 0;
            for (auto quantity : {poram::devices::drain_charge, poram::devices::source_charge, poram::devices::bulk_charge})
                sum -= (*circuit.fets[0].table)(quantity, 1.8 - gate, 1.8 - out, 0).value;
            return 20e-15 * out + sum;
        };
        const double stored = held(result.last) - held(result.operating_point);
        EXPECT_GT(result.last[circuit.node("out")], 1.79);
        EXPECT_NEAR(result.delivered[0], stored, 1e-3 * 1e-15);
        EXPECT_NEAR(result.delivered[0] + result.delivered[1], 20e-15 * (result.last[circuit.node("out")] - result.operating_point[circuit.node("out")]), 1e-18);
        EXPECT_GT(std::fabs(result.delivered[0] - 1.01 * stored), 1e-3 * 1e-15);
    }
}

// MEASURES
TEST(Solver, FiguresReadByTheNgspiceParser)
{
    const Result result = run(circuit_of(ladder_deck()), {});
    const std::string text = "poram run 0\n" + report(circuit_of(ladder_deck()), result);
    const auto runs = poram::measure::measured_runs(text);
    ASSERT_EQ(runs.size(), 1u);
    EXPECT_NEAR(std::stod(runs[0].at("far")), result.figures[0].value, 1e-15);

    Edge edge{"x", 0.5, 0, true, 2};
    EXPECT_DOUBLE_EQ(crossing({0, 1, 2, 3, 4}, {0, 1, 0, 1, 0}, edge), 2.5);
    edge.count = 3;
    EXPECT_TRUE(std::isnan(crossing({0, 1, 2, 3, 4}, {0, 1, 0, 1, 0}, edge)));
}

// ERRORS
TEST(Solver, UnknownElementNamesItsLine)
{
    EXPECT_PRED2(contains, error_of("* t\nV1 a 0 1\nR1 a 0 1k\nD1 a 0 dmod\n.control\ntran 1p 1n\n.endc\n"), "case.sp:4: unsupported element D1");
    EXPECT_PRED2(contains, error_of("* t\nV1 a 0 1\n.model dmod d\n.control\ntran 1p 1n\n.endc\n"), "case.sp:3: unsupported card .model");
    EXPECT_PRED2(contains, error_of("* t\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1p 1n\nplot v(a)\n.endc\n"), "case.sp:6: unsupported control command plot");
    EXPECT_EQ(error_of("* t\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1p 1n\n.endc\n"), "no error");
}

TEST(Solver, FloatingNodeIsNamed)
{
    const std::string body = "* t\nV1 a 0 1\nR1 a 0 1k\nC1 a mid 1f\nC2 mid 0 1f\n";
    EXPECT_PRED2(contains, error_of(body + ".control\ntran 1p 1n\n.endc\n"), "no DC path to ground from node mid");
    EXPECT_EQ(error_of(body + "R2 mid 0 1g\n.control\ntran 1p 1n\n.endc\n"), "no error");
}

TEST(Solver, MissingTableNamesGeometryCornerAndCommand)
{
    const std::string deck = "* t\nVD d 0 1\nX1 d d 0 0 sky130_fd_pr__nfet_01v8 w=%W l=0.15\n.control\ntran 1p 1n\n.endc\n";
    std::string missing = deck;
    missing.replace(missing.find("%W"), 2, "1.1");
    const std::string error = error_of(missing);
    EXPECT_PRED2(contains, error, "sky130_fd_pr__nfet_01v8_w1.1_l0.15");
    EXPECT_PRED2(contains, error, "tt_025C_1v80");
    EXPECT_PRED2(contains, error, "poram devices MACRO tt_025C_1v80");
    std::string present = deck;
    present.replace(present.find("%W"), 2, "1.0");
    EXPECT_EQ(error_of(present), "no error");
}

// A diode whose current steps by 0.1 mA within 1 nV pins its node there; Newton needs a step near 1e-19 s
// to converge on it, which is below the minimum step given. The same step over 0.1 V converges.
TEST(Solver, NonConvergingStepNamesTimeAndNode)
{
    const std::string deck = "* t\nVS vdd 0 PWL(0 0 1n 0 2n 1.8)\nR1 vdd out 10k\nC1 out 0 10f\n"
                             "X1 out out 0 0 sky130_fd_pr__nfet_01v8 w=%W l=0.15\n.control\ntran 10p 3n\n.endc\n";
    Settings settings;
    settings.minimum_step = 1e-15;
    std::string sharp = deck;
    sharp.replace(sharp.find("%W"), 2, "3");
    const std::string error = error_of(sharp, settings);
    EXPECT_PRED2(contains, error, "case.sp: no convergence at 1.");
    EXPECT_PRED2(contains, error, "largest residual is at out");
    std::string gentle = deck;
    gentle.replace(gentle.find("%W"), 2, "4");
    EXPECT_EQ(error_of(gentle, settings), "no error");
}

TEST(Solver, GarbledAndTruncatedDecksStop)
{
    const std::string good = "* t\n.subckt pair a b\nR1 a b 1k\n.ends pair\nV1 a 0 PWL(0 0 1n 1)\nX1 a 0 pair\n"
                             ".control\ntran 1p 2n\nmeas tran m trig v(a) val=0.5 td=0 rise=1 targ v(a) val=0.6 td=0 rise=1\n.endc\n.end\n";
    EXPECT_EQ(error_of(good), "no error");
    const auto garbled = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return error_of(text);
    };
    EXPECT_PRED2(contains, garbled("1k", "1k#"), "case.sp:3: bad number");
    EXPECT_PRED2(contains, garbled("PWL(0 0 1n 1)", "PWL(0 0 1n)"), "case.sp:5: V1: PWL needs pairs");
    EXPECT_PRED2(contains, garbled("rise=1 targ", "rise=0 targ"), "case.sp:9: meas: rise must be");
    EXPECT_PRED2(contains, garbled("X1 a 0 pair", "X1 a pair"), "X1 has 1 nodes, pair has 2 ports");
    EXPECT_PRED2(contains, error_of(good.substr(0, good.find(".ends"))), "subcircuit pair is not terminated");
    EXPECT_PRED2(contains, error_of(good.substr(0, good.find(".endc"))), ".control without .endc");
    EXPECT_PRED2(contains, error_of(good.substr(0, good.find(".control"))), "no tran in the deck");
}
