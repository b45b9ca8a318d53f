#include "devices/table.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <random>
#include <string>
#include <vector>

using namespace poram::devices;

namespace {

using Field = std::function<double(double vgs, double vds, double vbs)>;

const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// Every quantity gets the field, scaled by its place, so that a mix-up between them shows
Table table_of(std::vector<double> vgs, std::vector<double> vds, std::vector<double> vbs, const Field& field)
{
    Table table;
    table.geometry = {"sky130_fd_pr__nfet_01v8", 1, 0.15};
    table.corner = "ss_100C_1v60";
    table.supply = 1.6;
    table.temperature = 100;
    table.vgs = std::move(vgs);
    table.vds = std::move(vds);
    table.vbs = std::move(vbs);
    for (int quantity = 0; quantity < quantities; ++quantity)
        for (double bulk : table.vbs)
            for (double drain : table.vds)
                for (double gate : table.vgs)
                    table.values[quantity].push_back((quantity + 1) * field(gate, drain, bulk));
    return table;
}

// Corner values all differ. Rows of plane vbs = -1 along vgs = 0, 1, 3:
//   vds = 0:  0  5  9
//   vds = 2:  8 10 26
//   vds = 3: 18 23 27
// The plane vbs = -0.5 adds 30 to each value, the plane vbs = 0 doubles it and adds 60.
Table hand_table()
{
    const double rows[3][3] = {{0, 5, 9}, {8, 10, 26}, {18, 23, 27}};
    Table table = table_of({0, 1, 3}, {0, 2, 3}, {-1, -0.5, 0}, [](double, double, double) { return 0.0; });
    for (size_t bulk = 0; bulk < 3; ++bulk)
        for (size_t drain = 0; drain < 3; ++drain)
            for (size_t gate = 0; gate < 3; ++gate) {
                const double base = rows[drain][gate];
                const double value = bulk == 0 ? base : bulk == 1 ? base + 30 : 2 * base + 60;
                for (int quantity = 0; quantity < quantities; ++quantity)
                    table.values[quantity][table.index(gate, drain, bulk)] = value;
            }
    return table;
}

// Subthreshold bend, saturation in vds and body effect; grids refined where the current bends
double current(double vgs, double vds, double vbs)
{
    const double overdrive = (vgs - 0.45 + 0.15 * vbs) / 0.08;
    const double channel = 0.08 * std::log1p(std::exp(overdrive));
    return 1e-4 * channel * channel * (1 - std::exp(-vds / 0.25)) * (1 + 0.1 * vds) + 1e-6 * vgs * vds;
}

Table device_table()
{
    return table_of({0, 0.2, 0.35, 0.45, 0.55, 0.7, 1.0, 1.4, 1.8}, {0, 0.05, 0.15, 0.3, 0.6, 1.0, 1.8},
                    {-1.8, -0.9, -0.3, 0}, current);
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

double value_at(const Table& table, double vgs, double vds, double vbs)
{
    return interpolate(table, drain_current, vgs, vds, vbs).value;
}

}  // namespace

// HAND CALCULATION
TEST(Interpolate, OffGridInTheLastIntervals)
{
    // Half-way along an interval of width h from value a (slope p) to value b (slope q) the cubic gives
    // (a + b) / 2 + h (p - q) / 8.
    // Slopes: an inner node between intervals h0 (below) and h1 (above) with secants d0, d1 takes
    // (w0 + w1) d0 d1 / (w0 d1 + w1 d0), w0 = 2 h1 + h0, w1 = h1 + 2 h0; an end node with end interval h0,
    // next interval h1 and secants d0, d1 takes ((2 h0 + h1) d0 - h0 d1) / (h0 + h1), or 0 when that turns
    // against d0.
    // Along vgs at 2, half-way along [1, 3], plane vbs = -1:
    //   vds = 0: secants 5, 2; slope at 1 is 9 * 5 * 2 / (5 * 2 + 4 * 5) = 3, at 3 it is (5 * 2 - 2 * 5) / 3 = 0;
    //            7 + 2 * (3 - 0) / 8 = 7.75
    //   vds = 2: secants 2, 8; slopes 9 * 2 * 8 / (5 * 8 + 4 * 2) = 3 and (5 * 8 - 2 * 2) / 3 = 12;
    //            18 + 2 * (3 - 12) / 8 = 15.75
    //   vds = 3: the vds = 0 row plus 18, so 25.75
    // Along vds through 7.75, 15.75, 25.75 at 0, 2, 3: secants 4 and 10; slope at 2 is
    // 9 * 4 * 10 / (4 * 10 + 5 * 4) = 6, at 3 it is (4 * 10 - 1 * 4) / 3 = 12; at vds 2.5, half-way along
    // [2, 3]: 20.75 + 1 * (6 - 12) / 8 = 20.
    // Planes keep shifts and positive scales: 20 at vbs -1, 50 at -0.5, 2 * 20 + 60 = 100 at 0.
    // vbs -0.2 lies 0.6 of the way from -0.5 to 0: 50 + 0.6 * 50 = 80, and d/dvbs = 50 / 0.5 = 100.
    const Sample sample = interpolate(hand_table(), drain_current, 2, 2.5, -0.2);
    EXPECT_NEAR(sample.value, 80, 1e-12);
    EXPECT_NEAR(sample.d_vbs, 100, 1e-12);
    EXPECT_NEAR(interpolate(hand_table(), drain_current, 2, 2.5, -1).value, 20, 1e-12);
}

TEST(Interpolate, NodesGiveTheirValues)
{
    const Table table = hand_table();
    for (size_t bulk = 0; bulk < 3; ++bulk)
        for (size_t drain = 0; drain < 3; ++drain)
            for (size_t gate = 0; gate < 3; ++gate)
                EXPECT_DOUBLE_EQ(value_at(table, table.vgs[gate], table.vds[drain], table.vbs[bulk]),
                                 table.at(drain_current, gate, drain, bulk));
}

TEST(Interpolate, LinearFieldIsExact)
{
    const auto field = [](double vgs, double vds, double vbs) { return 0.3 + 2 * vgs - 0.7 * vds + 0.4 * vbs; };
    const Table table =
        table_of({-0.2, 0, 0.1, 0.45, 1.0, 1.8}, {0, 0.05, 0.3, 0.9, 1.8}, {-1.8, -0.9, -0.3, 0}, field);
    for (double vgs : {-0.5, -0.2, 0.03, 0.3, 0.77, 1.8, 2.1})
        for (double vds : {-0.1, 0.0, 0.01, 0.5, 1.7, 2.0})
            for (double vbs : {-2.0, -1.8, -1.2, -0.6, -0.1, 0.0, 0.2}) {
                const Sample sample = interpolate(table, drain_current, vgs, vds, vbs);
                EXPECT_NEAR(sample.value, field(vgs, vds, vbs), 1e-12) << vgs << " " << vds << " " << vbs;
                EXPECT_NEAR(sample.d_vgs, 2, 1e-12);
                EXPECT_NEAR(sample.d_vds, -0.7, 1e-12);
                EXPECT_NEAR(sample.d_vbs, 0.4, 1e-12);
            }
}

TEST(Interpolate, TwoPointsAreBilinear)
{
    const Table table = table_of({0, 1.8}, {0, 1.8}, {-1.8, 0},
                                 [](double vgs, double vds, double vbs) { return vgs * vds + vbs; });
    const Sample sample = interpolate(table, drain_current, 0.9, 0.9, -0.9);
    EXPECT_NEAR(sample.value, 0.81 - 0.9, 1e-12);
    EXPECT_NEAR(sample.d_vgs, 0.9, 1e-12);
    EXPECT_NEAR(sample.d_vds, 0.9, 1e-12);
    EXPECT_NEAR(sample.d_vbs, 1, 1e-12);
}

// NO OVERSHOOT
TEST(Interpolate, StepStaysBetweenItsLevels)
{
    const auto step = [](double x, double edge) { return x < edge ? 0.0 : 1.0; };
    const std::vector<Field> fields = {
        [&](double vgs, double, double) { return step(vgs, 0.5); },
        [&](double, double vds, double) { return step(vds, 0.7); },
        [&](double vgs, double vds, double) { return step(vgs, 0.5) * step(vds, 0.7); },
        [&](double vgs, double vds, double) { return step(vgs, 0.5) + step(vds, 0.7); },
    };
    for (const Field& field : fields) {
        const Table table = table_of({0, 0.1, 0.3, 0.4, 0.6, 0.65, 0.9, 1.2}, {0, 0.2, 0.5, 0.6, 0.8, 1.4},
                                     {-1, 0}, field);
        const double highest = field(1.2, 1.4, 0);
        for (double vgs = 0; vgs <= 1.2; vgs += 0.0125)
            for (double vds = 0; vds <= 1.4; vds += 0.0125) {
                const double value = value_at(table, vgs, vds, -0.5);
                EXPECT_GE(value, -1e-12) << vgs << " " << vds;
                EXPECT_LE(value, highest + 1e-12) << vgs << " " << vds;
                EXPECT_GE(value_at(table, vgs + 0.005, vds, -0.5), value - 1e-12) << vgs << " " << vds;
                EXPECT_GE(value_at(table, vgs, vds + 0.005, -0.5), value - 1e-12) << vgs << " " << vds;
            }

        // Flat runs stay flat
        EXPECT_EQ(value_at(table, 0.2, 0.1, -0.5), field(0.2, 0.1, 0));
        EXPECT_EQ(value_at(table, 1.0, 1.0, -0.5), field(1.0, 1.0, 0));
    }
}

TEST(Interpolate, MonotoneDataStayWithinEachCell)
{
    std::mt19937 generator(7);
    std::uniform_real_distribution<double> uniform(0, 1);
    const std::vector<double> vgs = {0, 0.15, 0.2, 0.5, 0.55, 1.1, 1.8};
    const std::vector<double> vds = {0, 0.05, 0.3, 0.35, 0.9, 1.8};
    for (int trial = 0; trial < 40; ++trial) {
        // Rising along both axes, with flat runs and jumps
        std::vector<std::vector<double>> grid(vds.size(), std::vector<double>(vgs.size()));
        for (size_t drain = 0; drain < vds.size(); ++drain)
            for (size_t gate = 0; gate < vgs.size(); ++gate) {
                const double rise = uniform(generator) < 0.5 ? 0 : uniform(generator);
                const double left = gate == 0 ? 0 : grid[drain][gate - 1];
                const double below = drain == 0 ? 0 : grid[drain - 1][gate];
                grid[drain][gate] = std::max(left, below) + rise;
            }
        Table table = table_of(vgs, vds, {0, 1}, [](double, double, double) { return 0.0; });
        for (size_t drain = 0; drain < vds.size(); ++drain)
            for (size_t gate = 0; gate < vgs.size(); ++gate)
                for (size_t bulk = 0; bulk < 2; ++bulk)
                    table.values[drain_current][table.index(gate, drain, bulk)] = grid[drain][gate];

        for (size_t drain = 0; drain + 1 < vds.size(); ++drain)
            for (size_t gate = 0; gate + 1 < vgs.size(); ++gate) {
                const double lowest = grid[drain][gate];
                const double highest = grid[drain + 1][gate + 1];
                for (double t = 0; t <= 1; t += 0.05)
                    for (double u = 0; u <= 1; u += 0.05) {
                        const double x = vgs[gate] + t * (vgs[gate + 1] - vgs[gate]);
                        const double y = vds[drain] + u * (vds[drain + 1] - vds[drain]);
                        const double value = value_at(table, x, y, 0.5);
                        EXPECT_GE(value, lowest - 1e-12) << trial << " " << x << " " << y;
                        EXPECT_LE(value, highest + 1e-12) << trial << " " << x << " " << y;
                    }
            }
    }
}

// DERIVATIVES
TEST(Interpolate, DerivativesMatchCentralDifferences)
{
    const Table table = device_table();
    const double step = 1e-6;
    const double points[][3] = {{0.27, 0.11, -0.5},  {0.5, 0.42, -1.2}, {0.61, 0.02, 0},     {1.23, 1.3, -0.05},
                                {1.7, 1.75, -1.6},   {0.41, 0.8, -0.2}, {-0.1, 0.5, -0.5},   {2.0, 0.2, -0.7},
                                {0.8, -0.05, -0.4},  {0.9, 2.1, -1.0},  {0.65, 0.25, -2.0},  {1.1, 0.7, 0.15},
                                {-0.2, 2.0, 0.1}};
    for (const auto& point : points) {
        const double vgs = point[0];
        const double vds = point[1];
        const double vbs = point[2];
        const Sample sample = interpolate(table, drain_current, vgs, vds, vbs);
        const auto difference = [&](double gate, double drain, double bulk) {
            return (value_at(table, vgs + gate, vds + drain, vbs + bulk) -
                    value_at(table, vgs - gate, vds - drain, vbs - bulk)) / (2 * step);
        };
        const double d_vgs = difference(step, 0, 0);
        const double d_vds = difference(0, step, 0);
        const double d_vbs = difference(0, 0, step);
        const double scale = 1e-4;  // A per V, the order of the derivatives
        EXPECT_NEAR(sample.d_vgs, d_vgs, 1e-6 * scale) << vgs << " " << vds << " " << vbs;
        EXPECT_NEAR(sample.d_vds, d_vds, 1e-6 * scale) << vgs << " " << vds << " " << vbs;
        EXPECT_NEAR(sample.d_vbs, d_vbs, 1e-6 * scale) << vgs << " " << vds << " " << vbs;
    }
}

TEST(Interpolate, SlopesAgreeAcrossNodes)
{
    const Table table = device_table();
    const double side = 1e-9;
    for (double node : {0.35, 0.55, 1.0}) {
        const Sample below = interpolate(table, drain_current, node - side, 0.4, -0.6);
        const Sample above = interpolate(table, drain_current, node + side, 0.4, -0.6);
        EXPECT_NEAR(below.d_vgs, above.d_vgs, 1e-6 * std::abs(below.d_vgs) + 1e-12) << node;
        EXPECT_NEAR(below.d_vds, above.d_vds, 1e-6 * std::abs(below.d_vds) + 1e-12) << node;
    }
    for (double node : {0.05, 0.3, 1.0}) {
        const Sample below = interpolate(table, drain_current, 0.8, node - side, -0.6);
        const Sample above = interpolate(table, drain_current, 0.8, node + side, -0.6);
        EXPECT_NEAR(below.d_vgs, above.d_vgs, 1e-6 * std::abs(below.d_vgs) + 1e-12) << node;
        EXPECT_NEAR(below.d_vds, above.d_vds, 1e-6 * std::abs(below.d_vds) + 1e-12) << node;
    }
}

// VBS
TEST(Interpolate, HalfWayBetweenPlanesIsTheMean)
{
    const Table table = device_table();
    const double planes[][2] = {{-1.8, -0.9}, {-0.9, -0.3}, {-0.3, 0}};
    for (const auto& plane : planes) {
        const Sample low = interpolate(table, drain_current, 0.62, 0.47, plane[0]);
        const Sample high = interpolate(table, drain_current, 0.62, 0.47, plane[1]);
        const Sample middle = interpolate(table, drain_current, 0.62, 0.47, (plane[0] + plane[1]) / 2);
        EXPECT_NEAR(middle.value, (low.value + high.value) / 2, 1e-15);
        EXPECT_NEAR(middle.d_vgs, (low.d_vgs + high.d_vgs) / 2, 1e-13);
        EXPECT_NEAR(middle.d_vds, (low.d_vds + high.d_vds) / 2, 1e-13);
        EXPECT_NEAR(middle.d_vbs, (high.value - low.value) / (plane[1] - plane[0]), 1e-13);
        EXPECT_NE(low.value, high.value);
    }
}

// EXTRAPOLATION
TEST(Interpolate, BeyondEachEndContinuesLinearly)
{
    const Table table = device_table();
    const double vgs = 0.63;
    const double vds = 0.52;
    const double vbs = -0.45;
    struct End {
        int axis;                            // 0 vgs, 1 vds, 2 vbs
        double edge;
        double outward;                      // -1 below the first point, +1 past the last
    };
    const End ends[] = {{0, 0, -1}, {0, 1.8, 1}, {1, 0, -1}, {1, 1.8, 1}, {2, -1.8, -1}, {2, 0, 1}};
    for (const End& end : ends) {
        const auto at = [&](double offset) {
            double bias[3] = {vgs, vds, vbs};
            bias[end.axis] = end.edge + end.outward * offset;
            return interpolate(table, drain_current, bias[0], bias[1], bias[2]);
        };
        const auto along = [&](const Sample& sample) {
            return end.axis == 0 ? sample.d_vgs : end.axis == 1 ? sample.d_vds : sample.d_vbs;
        };
        const Sample edge = at(0);
        for (double offset : {0.01, 0.2, 0.7}) {
            const Sample beyond = at(offset);
            EXPECT_NEAR(beyond.value, edge.value + along(edge) * end.outward * offset, 1e-16)
                << end.axis << " " << end.outward << " " << offset;
            EXPECT_NEAR(along(beyond), along(edge), 1e-14) << end.axis << " " << end.outward << " " << offset;
        }
        // Just inside the end the slope is the one that continues
        const double inside = 1e-9;
        const double slope = (edge.value - at(-inside).value) / inside * end.outward;
        EXPECT_NEAR(slope, along(edge), 1e-6 * std::abs(along(edge)) + 1e-9) << end.axis << " " << end.outward;
    }
}

// PRECOMPUTED FORM
TEST(Interpolate, InterpolantAgreesWithInterpolate)
{
    const Table table = device_table();
    const Interpolant interpolant(table);
    for (double vgs : {-0.3, 0.1, 0.47, 0.9, 1.8, 2.2})
        for (double vds : {-0.1, 0.02, 0.4, 1.2, 2.0})
            for (double vbs : {-2.0, -1.0, -0.1, 0.3})
                for (int quantity = 0; quantity < quantities; ++quantity) {
                    const Sample direct = interpolate(table, Quantity(quantity), vgs, vds, vbs);
                    const Sample prepared = interpolant(Quantity(quantity), vgs, vds, vbs);
                    EXPECT_DOUBLE_EQ(prepared.value, direct.value);
                    EXPECT_DOUBLE_EQ(prepared.d_vgs, direct.d_vgs);
                    EXPECT_DOUBLE_EQ(prepared.d_vds, direct.d_vds);
                    EXPECT_DOUBLE_EQ(prepared.d_vbs, direct.d_vbs);
                }
    EXPECT_NEAR(interpolant(bulk_charge, 0.6, 0.3, -0.2).value, 5 * value_at(table, 0.6, 0.3, -0.2), 1e-15);
}

// INCONSISTENT TABLES
TEST(Interpolate, ValueCountMustFillTheAxes)
{
    for (int extra : {-1, 1}) {
        Table table = device_table();
        if (extra < 0)
            table.values[bulk_charge].pop_back();
        else
            table.values[bulk_charge].push_back(0);
        const std::string message = error_of([&] { value_at(table, 0.5, 0.5, -0.5); });
        EXPECT_TRUE(contains(message, "ss_100C_1v60")) << message;
        EXPECT_TRUE(contains(message, std::to_string(table.values[bulk_charge].size()) + " values")) << message;
        EXPECT_TRUE(contains(error_of([&] { Interpolant{table}; }), "ss_100C_1v60"));
    }
}

TEST(Interpolate, AxisNeedsTwoPoints)
{
    for (int axis = 0; axis < 3; ++axis) {
        Table table = table_of({0, 0.9, 1.8}, {0, 0.9, 1.8}, {-1.8, -0.9, 0}, current);
        std::vector<double>& shortened = axis == 0 ? table.vgs : axis == 1 ? table.vds : table.vbs;
        const char* name = axis == 0 ? "vgs" : axis == 1 ? "vds" : "vbs";
        shortened = {0, 0.9};
        for (int quantity = 0; quantity < quantities; ++quantity)
            table.values[quantity].resize(table.vgs.size() * table.vds.size() * table.vbs.size());
        EXPECT_EQ(error_of([&] { value_at(table, 0.5, 0.5, 0.5); }), "no error");

        for (size_t points : {1, 0}) {
            shortened.resize(points);
            for (int quantity = 0; quantity < quantities; ++quantity)
                table.values[quantity].resize(table.vgs.size() * table.vds.size() * table.vbs.size());
            const std::string message = error_of([&] { value_at(table, 0.5, 0.5, 0.5); });
            EXPECT_TRUE(contains(message, "ss_100C_1v60")) << message;
            EXPECT_TRUE(contains(message, std::string("the ") + name + " axis has " + std::to_string(points)))
                << message;
            EXPECT_TRUE(contains(error_of([&] { Interpolant{table}; }), "ss_100C_1v60"));
        }
    }
}

TEST(Interpolate, AxisMustAscend)
{
    for (int axis = 0; axis < 3; ++axis) {
        const char* name = axis == 0 ? "vgs" : axis == 1 ? "vds" : "vbs";
        const auto with_axis = [&](std::vector<double> points) {
            Table table = table_of({0, 0.9, 1.8}, {0, 0.9, 1.8}, {-1.8, -0.9, 0}, current);
            (axis == 0 ? table.vgs : axis == 1 ? table.vds : table.vbs) = points;
            return table;
        };

        // The smallest step still ascends
        const Table close = with_axis({0, 0.9, std::nextafter(0.9, 1.8)});
        EXPECT_EQ(error_of([&] { value_at(close, 0.5, 0.5, -1.0); }), "no error");

        const std::vector<std::vector<double>> garbled = {{0, 0, 1.8},
                                                          {0, 0.9, 0.8},
                                                          {0.9, 0, 1.8},
                                                          {0, not_a_number, 1.8},
                                                          {0, 0.9, std::numeric_limits<double>::infinity()}};
        for (const std::vector<double>& points : garbled) {
            const Table table = with_axis(points);
            const std::string message = error_of([&] { value_at(table, 0.5, 0.5, 0.5); });
            EXPECT_TRUE(contains(message, "ss_100C_1v60")) << message;
            EXPECT_TRUE(contains(message, std::string("the ") + name + " axis")) << message;
            EXPECT_TRUE(contains(error_of([&] { Interpolant{table}; }), "ss_100C_1v60"));
        }
    }
}

TEST(Interpolate, GarbledValueOrVoltageThrows)
{
    Table table = device_table();
    table.values[drain_current][table.index(4, 3, 1)] = not_a_number;
    const std::string message = error_of([&] { value_at(table, 0.5, 0.4, -0.5); });
    EXPECT_TRUE(contains(message, "ss_100C_1v60")) << message;
    EXPECT_TRUE(contains(message, "not a number")) << message;
    EXPECT_TRUE(contains(error_of([&] { Interpolant{table}; }), "ss_100C_1v60"));
    EXPECT_EQ(error_of([&] { interpolate(table, gate_charge, 0.5, 0.4, -0.5); }), "no error");

    const Table clean = device_table();
    const Interpolant interpolant(clean);
    const double infinity = std::numeric_limits<double>::infinity();
    const std::vector<std::vector<double>> biases = {
        {not_a_number, 0.4, -0.5}, {0.5, not_a_number, -0.5}, {0.5, 0.4, not_a_number}, {infinity, 0.4, -0.5}};
    for (const std::vector<double>& bias : biases) {
        EXPECT_TRUE(contains(error_of([&] { value_at(clean, bias[0], bias[1], bias[2]); }), "ss_100C_1v60"));
        EXPECT_TRUE(contains(error_of([&] { interpolant(drain_current, bias[0], bias[1], bias[2]); }),
                             "ss_100C_1v60"));
    }

    for (int quantity : {quantities, 7}) {
        EXPECT_TRUE(contains(error_of([&] { interpolate(clean, Quantity(quantity), 0.5, 0.4, -0.5); }),
                             "ss_100C_1v60"));
        EXPECT_TRUE(contains(error_of([&] { interpolant(Quantity(quantity), 0.5, 0.4, -0.5); }), "ss_100C_1v60"));
    }
}
