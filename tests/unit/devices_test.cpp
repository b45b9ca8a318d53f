#include "devices/check.h"
#include "devices/recorded.h"
#include "devices/run.h"
#include "ngspice/corner.h"
#include "ngspice/runner.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cstring>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace poram::devices;

namespace {

std::string cases(const std::string& name)
{
    return std::string(PORAM_SOURCE_DIR) + "/tests/cases/devices/" + name;
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

template <typename Action>
std::string error_of(Action action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

const Geometry nfet{"sky130_fd_pr__nfet_01v8", 1, 0.15};
const Geometry latch{"sky130_fd_pr__special_nfet_latch", 0.21, 0.15};

// Values linear in every voltage, which any interpolation between the nodes reproduces
Table linear_table()
{
    Table table;
    table.geometry = nfet;
    table.corner = "tt_025C_1v80";
    table.supply = 1.8;
    table.temperature = 25;
    table.ngspice = "ngspice-45";
    table.vgs = {-1.8, 0, 0.9, 1.8};
    table.vds = {0, 0.9, 1.8};
    table.vbs = {-1.8, 0};
    for (size_t k = 0; k < table.vbs.size(); ++k)
        for (size_t j = 0; j < table.vds.size(); ++j)
            for (size_t i = 0; i < table.vgs.size(); ++i)
                for (int quantity = 0; quantity < quantities; ++quantity) {
                    double scale = quantity == drain_current ? 1e-4 : 1e-15;
                    table.values[quantity].push_back(scale * (quantity + 1) * (3 + table.vgs[i] + 2 * table.vds[j] + 0.5 * table.vbs[k]));
                }
    return table;
}

// The linear table with the parts that lookup() takes out at vds = 0 already taken out, so that
// lookup() reads it as stored for vds of 0 and above
Table even_table()
{
    Table table = linear_table();
    const size_t gates = table.vgs.size(), drains = table.vds.size();
    for (size_t k = 0; k < table.vbs.size(); ++k)
        for (size_t i = 0; i < gates; ++i) {
            const double current = table.at(drain_current, i, 0, k);
            const double half = (table.at(drain_charge, i, 0, k) - table.at(source_charge, i, 0, k)) / 2;
            for (size_t j = 0; j < drains; ++j) {
                table.values[drain_current][table.index(i, j, k)] -= current;
                table.values[drain_charge][table.index(i, j, k)] -= half;
                table.values[source_charge][table.index(i, j, k)] += half;
            }
        }
    return table;
}

Values node_values(const Table& table, size_t i, size_t j, size_t k)
{
    Values values{};
    for (int quantity = 0; quantity < quantities; ++quantity)
        values[quantity] = table.at(static_cast<Quantity>(quantity), i, j, k);
    return values;
}

TableRequest request_for(const Table& table)
{
    return {table.geometry, table.corner, table.supply, table.temperature, table.ngspice};
}

std::string temporary_folder(const std::string& name)
{
    auto folder = std::filesystem::temp_directory_path() / ("poram_devices_" + name + "_" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("test input lacks '" + from + "'");
    return text.replace(at, from.size(), to);
}

// The recorded latch session: a 2 x 2 x 2 grid, the gate swing and two check points
SweepPlan latch_plan()
{
    SweepPlan plan;
    plan.axes.vgs = {0, 1.8};
    plan.axes.vds = {0, 1.8};
    plan.axes.vbs = {-0.9, 0};
    plan.checks = {{0.7, 1.1, -0.3}, {1.3, -0.4, 0}};
    return plan;
}

// Mid-point tables that the table's own interpolation reproduces, so that no interval splits
std::array<Table, 3> exact_midpoints(const Table& table)
{
    std::array<Table, 3> mids;
    for (int axis = 0; axis < 3; ++axis) {
        Table& mid = mids[axis];
        mid = table;
        if (axis == 0)
            mid.vgs = midpoints(table.vgs);
        if (axis == 1)
            mid.vds = midpoints(table.vds);
        if (axis == 2)
            mid.vbs = midpoints(table.vbs);
        for (auto& values : mid.values)
            values.clear();
        for (size_t k = 0; k < mid.vbs.size(); ++k)
            for (size_t j = 0; j < mid.vds.size(); ++j)
                for (size_t i = 0; i < mid.vgs.size(); ++i)
                    for (int quantity = 0; quantity < quantities; ++quantity)
                        mid.values[quantity].push_back(interpolate(table, static_cast<Quantity>(quantity), mid.vgs[i], mid.vds[j], mid.vbs[k]).value);
    }
    return mids;
}

DevicesSetup kit_setup(const std::string& folder)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root)
        throw std::runtime_error("PDK_ROOT is not set");
    DevicesSetup setup;
    setup.pdk_root = pdk_root;
    setup.macro = "sky130_sram_1kbyte_1rw1r_8x1024_8";
    setup.out = folder;
    setup.decks = std::string(PORAM_SOURCE_DIR) + "/decks";
    setup.workers = 1;
    return setup;
}

bool same_bits(const std::vector<double>& a, const std::vector<double>& b)
{
    return a.size() == b.size() && std::memcmp(a.data(), b.data(), a.size() * sizeof(double)) == 0;
}

RecordedAxes recorded_block(const std::string& corner_name)
{
    const auto& corner = poram::ngspice::corner(corner_name);
    RecordedAxes block;
    block.key = nfet.key();
    block.corner = corner.name;
    block.supply = corner.supply;
    block.axes = initial_axes(corner.supply);
    block.midpoints.vgs = midpoints(block.axes.vgs);
    block.midpoints.vds = midpoints(block.axes.vds);
    block.midpoints.vbs = midpoints(block.axes.vbs);
    return block;
}

// Line 1 the origin, then a block of lines 3 to 12 at tt_025C_1v80 and one of lines 14 to 23 at ss_100C_1v60
std::string recorded_file()
{
    return recorded_text(std::string(axes_origin) + " on 2026-12-20 06:24 UTC from the run: test", {recorded_block("tt_025C_1v80"), recorded_block("ss_100C_1v60")});
}

}  // namespace

// GEOMETRIES
TEST(Devices, GeometryKeyIgnoresTrailingZeros)
{
    EXPECT_EQ((Geometry{"sky130_fd_pr__nfet_01v8", 2.0, 0.15}.key()), "sky130_fd_pr__nfet_01v8_w2_l0.15");
    EXPECT_EQ((Geometry{"sky130_fd_pr__pfet_01v8", 0.55, 0.15}.key()), "sky130_fd_pr__pfet_01v8_w0.55_l0.15");
    EXPECT_TRUE((Geometry{"sky130_fd_pr__nfet_01v8", 2, 0.15} == Geometry{"sky130_fd_pr__nfet_01v8", 2.0000000001, 0.15}));
    EXPECT_FALSE((Geometry{"sky130_fd_pr__nfet_01v8", 2, 0.15} == Geometry{"sky130_fd_pr__nfet_01v8", 2.001, 0.15}));
}

TEST(Devices, GeometryOrderBothWays)
{
    Geometry narrow{"sky130_fd_pr__nfet_01v8", 1, 0.15};
    Geometry wide{"sky130_fd_pr__nfet_01v8", 2, 0.15};
    Geometry longer{"sky130_fd_pr__nfet_01v8", 1, 0.3};
    EXPECT_TRUE(narrow < wide);
    EXPECT_FALSE(wide < narrow);
    EXPECT_TRUE(narrow < longer);
    EXPECT_FALSE(longer < narrow);
    EXPECT_FALSE(narrow < narrow);
}

TEST(Devices, QuantityNames)
{
    EXPECT_STREQ(quantity_name(drain_current), "id");
    EXPECT_STREQ(quantity_name(source_charge), "qs");
    EXPECT_STREQ(quantity_name(bulk_charge), "qb");
    EXPECT_THROW(quantity_name(static_cast<Quantity>(quantities)), Error);
}

TEST(Devices, ListsEachGeometryOnce)
{
    auto path = cases("cut_small.sp");
    auto geometries = list_geometries(poram::ngspice::read_text(path), path);
    ASSERT_EQ(geometries.size(), 4u);
    EXPECT_EQ(geometries.at(Geometry{"sky130_fd_pr__pfet_01v8", 2, 0.15}), 3);
    EXPECT_EQ(geometries.at(Geometry{"sky130_fd_pr__nfet_01v8", 0.74, 0.15}), 2);
    EXPECT_EQ(geometries.at(Geometry{"sky130_fd_pr__special_pfet_latch", 0.14, 0.15}), 1);
    EXPECT_EQ(geometries.at(Geometry{"sky130_fd_pr__special_nfet_latch", 0.21, 0.08}), 1);
}

TEST(Devices, GeometryWithoutWidthFails)
{
    auto path = cases("cut_no_width.sp");
    auto message = error_of([&] { list_geometries(poram::ngspice::read_text(path), path); });
    EXPECT_TRUE(contains(message, "cut_no_width.sp:3")) << message;
    EXPECT_TRUE(contains(message, "has no w")) << message;
}

TEST(Devices, GarbledWidthFails)
{
    auto message = error_of([] { list_geometries(".SUBCKT a x\nX1 x x x x sky130_fd_pr__nfet_01v8 w=1.0q5 l=0.15\n.ENDS a\n", "garbled.sp"); });
    EXPECT_TRUE(contains(message, "garbled.sp:2")) << message;
}

TEST(Devices, CutWithoutDevicesFails)
{
    EXPECT_THROW(list_geometries(".SUBCKT a x\nX1 x y inverter\n.ENDS a\n", "empty.sp"), Error);
}

TEST(Devices, ModelFamilies)
{
    EXPECT_EQ(family("sky130_fd_pr__pfet_01v8").polarity, -1);
    EXPECT_FALSE(family("sky130_fd_pr__pfet_01v8").bsim3);
    EXPECT_EQ(family("sky130_fd_pr__special_nfet_latch").polarity, 1);
    EXPECT_TRUE(family("sky130_fd_pr__special_pfet_latch").bsim3);
    auto message = error_of([] { family("sky130_fd_pr__nokit_01v8"); });
    EXPECT_TRUE(contains(message, "sky130_fd_pr__nokit_01v8")) << message;
    EXPECT_THROW(polarity("sky130_fd_pr__res_nokit"), Error);
}

// TABLE FILES
TEST(Devices, TableRoundTrip)
{
    Table table = linear_table();
    Table read = read_table(table_text(table), "memory", request_for(table));
    EXPECT_EQ(read.vgs, table.vgs);
    EXPECT_EQ(read.vbs, table.vbs);
    for (int quantity = 0; quantity < quantities; ++quantity)
        for (size_t point = 0; point < table.values[quantity].size(); ++point)
            EXPECT_NEAR(read.values[quantity][point], table.values[quantity][point], 1e-11 * std::fabs(table.values[quantity][point]));
}

TEST(Devices, TableWithWrongHeaderFails)
{
    Table table = linear_table();
    std::string text = table_text(table);
    std::vector<TableRequest> wrong(7, request_for(table));
    wrong[0].geometry.model = "sky130_fd_pr__special_nfet_01v8";
    wrong[1].geometry.w_um = 2;
    wrong[2].geometry.l_um = 0.3;
    wrong[3].corner = "ss_100C_1v60";
    wrong[4].supply = 1.6;
    wrong[5].temperature = 100;
    wrong[6].ngspice = "ngspice-44";
    for (const auto& request : wrong) {
        auto message = error_of([&] { read_table(text, "memory", request); });
        EXPECT_TRUE(contains(message, request.geometry.key() + " at " + request.corner)) << message;
    }
}

TEST(Devices, GarbledTableFails)
{
    Table table = linear_table();
    std::string text = table_text(table);
    std::vector<std::string> garbled = {
        replaced(text, "poram device table", "poram liberty table"),
        replaced(text, "vds_v 3", "vds_v 4"),
        replaced(text, "vbs_v 2 -1.8 0", "vbs_v 2 0 -1.8"),
        replaced(text, "\nend\n", "\n"),
        text.substr(0, text.size() / 2),
        replaced(text, "polarity 1", "polarity -1"),
    };
    std::string row = text.substr(text.find("qb_c\n") + 5);
    row = row.substr(0, row.find('\n'));
    garbled.push_back(replaced(text, row, row + " 7"));
    garbled.push_back(replaced(text, row, "0.1 0.2 nan 0.4 0.5"));
    for (const auto& variant : garbled) {
        auto message = error_of([&] { read_table(variant, "memory", request_for(table)); });
        EXPECT_TRUE(contains(message, "sky130_fd_pr__nfet_01v8_w1_l0.15 at tt_025C_1v80")) << message;
    }
}

TEST(Devices, UnknownGeometryHasNoTable)
{
    auto folder = temporary_folder("unknown");
    Table table = linear_table();
    std::filesystem::create_directories(folder + "/tt_025C_1v80");
    std::ofstream(table_path(folder, table.geometry, table.corner)) << table_text(table);
    EXPECT_NO_THROW(load_table(folder, request_for(table)));

    TableRequest unknown = request_for(table);
    unknown.geometry.w_um = 0.77;
    auto message = error_of([&] { load_table(folder, unknown); });
    EXPECT_TRUE(contains(message, "sky130_fd_pr__nfet_01v8_w0.77_l0.15 at tt_025C_1v80")) << message;
    std::filesystem::remove_all(folder);
}

// EXCHANGE FOR NEGATIVE VDS
TEST(Devices, NegativeDrainSourceExchangesTerminals)
{
    Table table = even_table();
    double vgs = 0.6, vds = -0.5, vbs = -0.6;
    EXPECT_DOUBLE_EQ(lookup(table, drain_current, vgs, vds, vbs).value, -interpolate(table, drain_current, vgs - vds, -vds, vbs - vds).value);
    EXPECT_DOUBLE_EQ(lookup(table, drain_charge, vgs, vds, vbs).value, interpolate(table, source_charge, vgs - vds, -vds, vbs - vds).value);
    EXPECT_DOUBLE_EQ(lookup(table, source_charge, vgs, vds, vbs).value, interpolate(table, drain_charge, vgs - vds, -vds, vbs - vds).value);
    EXPECT_DOUBLE_EQ(lookup(table, gate_charge, vgs, vds, vbs).value, interpolate(table, gate_charge, vgs - vds, -vds, vbs - vds).value);
    EXPECT_DOUBLE_EQ(lookup(table, drain_current, vgs, 0.5, vbs).value, interpolate(table, drain_current, vgs, 0.5, vbs).value);

    // qg = 2e-15 (3 + vgd - 2 vds + 0.5 vbd) = 2e-15 (3 + vgs - 3.5 vds + 0.5 vbs)
    Sample sample = lookup(table, gate_charge, vgs, vds, vbs);
    EXPECT_NEAR(sample.d_vgs, 2e-15, 1e-27);
    EXPECT_NEAR(sample.d_vds, -7e-15, 1e-27);
    EXPECT_NEAR(sample.d_vbs, 1e-15, 1e-27);

    // id = -2e-4 (-vds) once its value at vds = 0 is out
    sample = lookup(table, drain_current, vgs, vds, vbs);
    EXPECT_NEAR(sample.value, 2e-4 * vds, 1e-16);
    EXPECT_NEAR(sample.d_vgs, 0, 1e-16);
    EXPECT_NEAR(sample.d_vds, 2e-4, 1e-16);
    EXPECT_NEAR(sample.d_vbs, 0, 1e-16);
}

// CONTINUITY AT VDS = 0
// The linear table's drain current at vds = 0 is of the order of 1e-4 A, and its qd and qs there
// differ by 1e-15 (3 + vgs + 0.5 vbs). The swapped table turns both the other way.
Table swapped_table()
{
    Table table = linear_table();
    std::swap(table.values[drain_charge], table.values[source_charge]);
    for (double& value : table.values[drain_current])
        value = -value;
    return table;
}

TEST(Devices, LookupIsContinuousAcrossZeroDrainSource)
{
    for (const Table& table : {linear_table(), swapped_table()}) {
        const Interpolant interpolant(table);
        ASSERT_GT(std::fabs(table.at(drain_charge, 2, 0, 1) - table.at(source_charge, 2, 0, 1)), 1e-15);
        for (double vgs : {-0.4, 0.0, 0.9, 1.3})
            for (double vbs : {-1.8, -0.7, 0.0}) {
                for (int quantity = 0; quantity < quantities; ++quantity) {
                    const Quantity read = static_cast<Quantity>(quantity);
                    const double scale = read == drain_current ? 1e-4 : 1e-15;
                    const Sample above = lookup(table, read, vgs, 1e-12, vbs);
                    const Sample below = lookup(table, read, vgs, -1e-12, vbs);
                    EXPECT_NEAR(above.value, below.value, 1e-10 * scale) << quantity_name(read) << " " << vgs << " " << vbs;
                    EXPECT_NEAR(lookup(table, read, vgs, 0, vbs).value, below.value, 1e-10 * scale);
                    EXPECT_DOUBLE_EQ(lookup(interpolant, read, vgs, -1e-12, vbs).value, below.value);
                }

                // The current's derivatives agree too, as its value is 0 all along vds = 0
                const Sample above = lookup(table, drain_current, vgs, 1e-12, vbs);
                const Sample below = lookup(table, drain_current, vgs, -1e-12, vbs);
                EXPECT_NEAR(above.d_vgs, below.d_vgs, 1e-14);
                EXPECT_NEAR(above.d_vds, below.d_vds, 1e-14);
                EXPECT_NEAR(above.d_vbs, below.d_vbs, 1e-14);
            }
    }
}

TEST(Devices, FirstRowReadsAsTheFullInterpolation)
{
    Table table = linear_table();
    table.values[drain_current][table.index(1, 0, 1)] *= 3;  // a bend, so the cubic is not exact
    const Interpolant interpolant(table);
    for (double vgs : {-2.0, -0.3, 0.45, 1.7, 2.0})
        for (double vbs : {-2.0, -0.9, 0.1})
            for (int quantity = 0; quantity < quantities; ++quantity) {
                const Quantity read = static_cast<Quantity>(quantity);
                const Sample full = interpolate(table, read, vgs, 0, vbs);
                for (const Sample& row : {interpolate_first_row(table, read, vgs, vbs), interpolant.first_row(read, vgs, vbs)}) {
                    EXPECT_EQ(row.value, full.value);
                    EXPECT_EQ(row.d_vgs, full.d_vgs);
                    EXPECT_EQ(row.d_vbs, full.d_vbs);
                }
            }
}

// A table like the kit's: 1.8 pA of drain junction gmin and 2e-26 C between qd and qs at vds = 0
TEST(Devices, LookupChangeIsBoundedAwayFromZeroDrainSource)
{
    Table table = even_table();
    const double leak = 1.8e-12, apart = 2e-26;
    for (size_t k = 0; k < table.vbs.size(); ++k)
        for (size_t j = 0; j < table.vds.size(); ++j)
            for (size_t i = 0; i < table.vgs.size(); ++i) {
                const size_t at = table.index(i, j, k);
                table.values[drain_current][at] += leak / 1.8 * (table.vds[j] - table.vbs[k]);
                table.values[drain_charge][at] += apart * (i % 2 ? 1 : -1);
            }

    for (double vds : {0.7, -0.7}) {
        const double vgs = 0.6, vbs = -0.9;
        const auto change = [&](Quantity quantity) {
            if (vds > 0)
                return lookup(table, quantity, vgs, vds, vbs).value - interpolate(table, quantity, vgs, vds, vbs).value;
            const Quantity exchanged = quantity == drain_charge ? source_charge : quantity == source_charge ? drain_charge : quantity;
            const double sign = quantity == drain_current ? -1 : 1;
            return lookup(table, quantity, vgs, vds, vbs).value -
                   sign * interpolate(table, exchanged, vgs - vds, -vds, vbs - vds).value;
        };
        EXPECT_GT(std::fabs(change(drain_current)), 0.1 * leak);
        EXPECT_LE(std::fabs(change(drain_current)), leak);
        EXPECT_LE(std::fabs(change(drain_charge)), apart / 2 * (1 + 1e-9));
        EXPECT_LE(std::fabs(change(source_charge)), apart / 2 * (1 + 1e-9));
        EXPECT_NEAR(change(drain_charge), -change(source_charge), 1e-40);
        EXPECT_EQ(change(gate_charge), 0);
        EXPECT_EQ(change(bulk_charge), 0);
    }
}

// CHARGES
TEST(Devices, IntegralOfConstantCapacitance)
{
    Integral integral({-1, -0.5, 0, 0.5, 1}, {2e-15, 2e-15, 2e-15, 2e-15, 2e-15}, "test");
    EXPECT_NEAR(integral.at(0.3), 0.6e-15, 1e-24);
    EXPECT_NEAR(integral.at(-1), -2e-15, 1e-24);
    EXPECT_THROW(integral.at(1.01), Error);
    EXPECT_THROW(Integral({0, 0.5, 0.4}, {1, 1, 1}, "falling"), Error);
    EXPECT_THROW(Integral({0.1, 0.5}, {1, 1}, "above zero"), Error);
    EXPECT_THROW(Integral({-1, 0, 1}, {1, 1}, "short"), Error);
}

TEST(Devices, LatchSourceChargeIsMinusTheSum)
{
    Raw raw;
    raw.current = 2e-5;
    raw.qg = 3e-16;
    raw.qd = -1e-16;
    raw.qb = -0.5e-16;
    Values values = terminal_values(raw, family("sky130_fd_pr__special_pfet_latch"), Outside());
    EXPECT_DOUBLE_EQ(values[source_charge], -1.5e-16);
    EXPECT_DOUBLE_EQ(values[drain_current], -2e-5);
}

TEST(Devices, Bsim4AddsOverlapAndJunction)
{
    std::vector<double> volts = {-4, 0, 4};
    Outside outside;
    outside.gate_source = Integral(volts, {1e-15, 1e-15, 1e-15}, "gs");
    outside.gate_drain = Integral(volts, {2e-15, 2e-15, 2e-15}, "gd");
    outside.gate_bulk = Integral(volts, {0, 0, 0}, "gb");
    outside.bulk_source = Integral(volts, {3e-15, 3e-15, 3e-15}, "bs");
    outside.bulk_drain = Integral(volts, {4e-15, 4e-15, 4e-15}, "bd");

    Raw raw;
    raw.qg = 5e-15;
    raw.qd = -1e-15;
    raw.qs = -2e-15;
    raw.qb = -2e-15;
    raw.vgs = 1.0;
    raw.vds = 0.5;
    raw.vbs = -0.2;
    Values values = terminal_values(raw, family("sky130_fd_pr__nfet_01v8"), outside);
    EXPECT_NEAR(values[gate_charge], 5e-15 + 1e-15 * 1.0 + 2e-15 * 0.5, 1e-27);
    EXPECT_NEAR(values[drain_charge], -1e-15 - 2e-15 * 0.5 - 4e-15 * -0.7, 1e-27);
    EXPECT_NEAR(values[source_charge], -2e-15 - 1e-15 * 1.0 - 3e-15 * -0.2, 1e-27);
    EXPECT_NEAR(values[gate_charge] + values[drain_charge] + values[source_charge] + values[bulk_charge], 0, 1e-27);

    // reverse mode: ngspice reports the effective drain, which is the source
    raw.vds = -0.5;
    Values reverse = terminal_values(raw, family("sky130_fd_pr__nfet_01v8"), outside);
    EXPECT_NEAR(reverse[drain_charge], -2e-15 - 2e-15 * 1.5 - 4e-15 * 0.3, 1e-27);
    EXPECT_NEAR(reverse[source_charge], -1e-15 - 1e-15 * 1.0 - 3e-15 * -0.2, 1e-27);
}

// ACCURACY BOUNDS
TEST(Devices, CurrentJustPastItsBounds)
{
    Table table = even_table();
    Bounds bounds;
    std::vector<Bias> points = {{0.9, 0.9, 0}};
    Values values = node_values(table, 2, 1, 1);
    double current = values[drain_current];

    for (double share : {0.0199, 0.0201}) {
        Values ngspice = values;
        ngspice[drain_current] = current / (1 + share);
        auto accuracy = check_accuracy(table, points, {ngspice}, 1e-15, bounds);
        EXPECT_EQ(accuracy.current.ratio <= 1, share < 0.02) << share;
    }

    // below 50 nA the 1 nA floor holds
    Table small = table;
    for (auto& value : small.values[drain_current])
        value *= 1e-5;
    double tiny = node_values(small, 2, 1, 1)[drain_current];
    for (double error : {0.99e-9, 1.01e-9}) {
        Values ngspice = node_values(small, 2, 1, 1);
        ngspice[drain_current] = tiny - error;
        auto accuracy = check_accuracy(small, points, {ngspice}, 1e-15, bounds);
        EXPECT_EQ(accuracy.current.ratio <= 1, error < 1e-9) << error;
    }
}

TEST(Devices, ChargeChangeJustPastItsBound)
{
    Table table = even_table();
    Bounds bounds;
    double swing = 0.5e-15;
    std::vector<Bias> points = {{0, 0, -1.8}, {0.9, 0.9, 0}};
    for (double share : {0.0199, 0.0201}) {
        std::vector<Values> ngspice = {node_values(table, 1, 0, 0), node_values(table, 2, 1, 1)};
        ngspice[1][drain_charge] += share * swing;
        auto accuracy = check_accuracy(table, points, ngspice, swing, bounds);
        EXPECT_EQ(accuracy.charge.ratio <= 1, share < 0.02) << share;
        EXPECT_EQ(accuracy.charge.quantity, drain_charge);
        EXPECT_EQ(accuracy.pairs, 1u);
    }
}

TEST(Devices, WorstErrorInEitherOrder)
{
    Table table = even_table();
    std::vector<Bias> points = {{0, 0, -1.8}, {0.9, 0.9, 0}};
    std::vector<Values> ngspice = {node_values(table, 1, 0, 0), node_values(table, 2, 1, 1)};
    ngspice[0][drain_current] *= 1.015;
    ngspice[1][drain_current] *= 1.018;
    auto forward = check_accuracy(table, points, ngspice, 1e-15, Bounds());
    EXPECT_DOUBLE_EQ(forward.current.at.vgs, 0.9);

    std::swap(points[0], points[1]);
    std::swap(ngspice[0], ngspice[1]);
    auto backward = check_accuracy(table, points, ngspice, 1e-15, Bounds());
    EXPECT_DOUBLE_EQ(backward.current.at.vgs, 0.9);
    EXPECT_DOUBLE_EQ(forward.current.ratio, backward.current.ratio);
}

TEST(Devices, WorstChargePairInEitherOrder)
{
    Table table = even_table();
    double swing = 1e-15;
    std::vector<Bias> points = {{0, 0, -1.8}, {0.9, 0.9, 0}, {1.8, 1.8, 0}};
    std::vector<Values> ngspice = {node_values(table, 1, 0, 0), node_values(table, 2, 1, 1), node_values(table, 3, 2, 1)};
    ngspice[1][drain_charge] += 0.012 * swing;   // first pair 1.2 percent off, second 1.8 percent
    ngspice[2][drain_charge] += 0.030 * swing;
    auto forward = check_accuracy(table, points, ngspice, swing, Bounds());
    EXPECT_NEAR(forward.charge.ratio, 0.9, 1e-6);
    EXPECT_DOUBLE_EQ(forward.charge.at.vgs, 1.8);
    EXPECT_DOUBLE_EQ(forward.charge.from.vgs, 0.9);

    std::reverse(points.begin(), points.end());
    std::reverse(ngspice.begin(), ngspice.end());
    auto backward = check_accuracy(table, points, ngspice, swing, Bounds());
    EXPECT_NEAR(backward.charge.ratio, 0.9, 1e-6);
    EXPECT_DOUBLE_EQ(backward.charge.at.vgs, 0.9);
    EXPECT_DOUBLE_EQ(backward.charge.from.vgs, 1.8);
}

TEST(Devices, SymmetryCheckUsesTheExchange)
{
    Table table = even_table();
    Bias reversed{0, -0.9, -0.9};  // exchanged: vgd 0.9, vds 0.9, vbd 0
    Values ngspice = node_values(table, 2, 1, 1);
    ngspice[drain_current] = -ngspice[drain_current];
    std::swap(ngspice[drain_charge], ngspice[source_charge]);
    auto symmetry = check_symmetry(table, {reversed}, {ngspice}, 1e-15, Bounds());
    EXPECT_NEAR(symmetry.current.ratio, 0, 1e-9);
    EXPECT_NEAR(symmetry.charge.ratio, 0, 1e-9);

    std::swap(ngspice[drain_charge], ngspice[source_charge]);
    EXPECT_FALSE(check_symmetry(table, {reversed}, {ngspice}, 1e-15, Bounds()).met());
}

TEST(Devices, MissingNgspiceValuesFail)
{
    Table table = linear_table();
    EXPECT_THROW(check_accuracy(table, {{0, 0, 0}, {0.9, 0, 0}}, {Values{}}, 1e-15, Bounds()), Error);
    EXPECT_THROW(check_accuracy(table, {{0, 0, 0}}, {Values{}}, 0, Bounds()), Error);
}

// REFINEMENT
TEST(Devices, RefinementSplitsOnlyIntervalsPastTheTarget)
{
    Table table = linear_table();
    std::array<Table, 3> mids = exact_midpoints(table);

    // vgs interval 1 (0 to 0.9 V) misses half its bound just past, vgs interval 2 just short
    double swing = 1e-15;
    mids[0].values[gate_charge][mids[0].index(1, 1, 0)] += 0.0101 * swing;
    mids[0].values[gate_charge][mids[0].index(2, 2, 1)] += 0.0099 * swing;
    Refinement refinement = refine(table, mids, swing, Bounds(), 0.5);
    EXPECT_EQ(refinement.added, 1u);
    EXPECT_EQ(refinement.axes.vgs, (std::vector<double>{-1.8, 0, 0.45, 0.9, 1.8}));
    EXPECT_EQ(refinement.axes.vds, table.vds);
    EXPECT_EQ(refinement.axes.vbs, table.vbs);
    EXPECT_NEAR(refinement.worst, 0.505, 1e-6);
}

TEST(Devices, RandomPointsAvoidTheGrid)
{
    Box box = sweep_box(1.8);
    Axes avoid = initial_axes(1.8);
    auto first = random_points(box, avoid, 200, 1);
    auto again = random_points(box, avoid, 200, 1);
    ASSERT_EQ(first.size(), 200u);
    for (size_t k = 0; k < first.size(); ++k) {
        EXPECT_EQ(first[k].vgs, again[k].vgs);
        EXPECT_GE(first[k].vds, 0);
        EXPECT_LE(first[k].vds, box.drain_high);
        for (double value : avoid.vbs)
            EXPECT_GE(std::fabs(first[k].vbs - value), 1e-3);
    }
    for (const Bias& bias : reversed_points(1.8, 50, 2)) {
        EXPECT_LT(bias.vds, 0);
        EXPECT_LE(bias.vbs, 0);
        EXPECT_GE(bias.vbs, -1.8);
        EXPECT_LE(bias.vgs - bias.vbs, 1.8);  // gate between the rails
    }
}

// RECORDED NGSPICE SESSION
TEST(Devices, ReadsRecordedLatchSweep)
{
    const auto& corner = poram::ngspice::corner("tt_025C_1v80");
    auto result = read_sweep(poram::ngspice::read_text(cases("latch_sweep.out")), latch, corner, latch_plan());
    EXPECT_EQ(result.ngspice, "ngspice-45");
    EXPECT_EQ(result.checks.size(), 2u);
    EXPECT_GT(result.table.at(drain_current, 1, 1, 1), 1e-5);                     // on at vgs = vds = 1.8
    EXPECT_GT(result.gate_swing, 0.1e-15);
    EXPECT_LT(result.gate_swing, 1e-15);
    EXPECT_LT(result.checks[1][drain_current], 0);                                // reversed
}

TEST(Devices, GarbledOrShortSweepFails)
{
    const auto& corner = poram::ngspice::corner("tt_025C_1v80");
    std::string text = poram::ngspice::read_text(cases("latch_sweep.out"));
    auto row = text.substr(text.find("\n0\t") + 1);
    row = row.substr(0, row.find('\n'));
    std::vector<std::string> broken = {
        replaced(text, row, replaced(row, "e", "x")),
        replaced(text, row + "\n", ""),
        replaced(text, "ngspice-45 done", ""),
        replaced(text, "poram-block swing", "poram-block nothing"),
        "",
    };
    for (const auto& variant : broken) {
        auto message = error_of([&] { read_sweep(variant, latch, corner, latch_plan()); });
        EXPECT_TRUE(contains(message, "sky130_fd_pr__special_nfet_latch_w0.21_l0.15 at tt_025C_1v80")) << message;
    }
}

TEST(Devices, DeckNeedsEveryField)
{
    const auto& corner = poram::ngspice::corner("tt_025C_1v80");
    std::string deck = sweep_deck(poram::ngspice::read_text(std::string(PORAM_SOURCE_DIR) + "/decks/device_sweep.sp"), latch, corner, "models.spice",
                                  latch_plan());
    EXPECT_EQ(deck.rfind("* Poram device sweep: sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 at tt_025C_1v80", 0), 0u);
    EXPECT_TRUE(contains(deck, "set num_threads=1"));
    auto message = error_of([&] { sweep_deck("* title {model} {unknown}\n", latch, corner, "models.spice", latch_plan()); });
    EXPECT_TRUE(contains(message, "{unknown}")) << message;
}

// RUNS THAT FAIL
TEST(Devices, MissingModelNamesDeviceAndCorner)
{
    auto folder = temporary_folder("missing_model");
    std::ofstream(folder + "/cut.sp") << ".SUBCKT a x\nX1 x x x x sky130_fd_pr__nokit_01v8 w=1 l=0.15\n.ENDS a\n";
    DevicesSetup setup = kit_setup(folder);
    auto message = error_of([&] { run_devices(setup, {"ss_100C_1v60"}, folder + "/report.txt", "test"); });
    EXPECT_TRUE(contains(message, "sky130_fd_pr__nokit_01v8_w1_l0.15 at ss_100C_1v60")) << message;
    std::filesystem::remove_all(folder);
}

TEST(Devices, FailedNgspiceRunNamesDeviceAndCorner)
{
    auto folder = temporary_folder("failed_run");
    std::ofstream(folder + "/cut.sp") << ".SUBCKT a x\nX1 x x x x sky130_fd_pr__nfet_01v8 w=7 l=0.15\n.ENDS a\n";
    DevicesSetup setup = kit_setup(folder);
    ::setenv("PORAM_NGSPICE", ("sh " + cases("ngspice_fails.sh")).c_str(), 1);
    auto message = error_of([&] { run_devices(setup, {"tt_025C_1v80"}, folder + "/report.txt", "test"); });
    ::unsetenv("PORAM_NGSPICE");
    EXPECT_TRUE(contains(message, "tt_025C_1v80/sky130_fd_pr__nfet_01v8_w7_l0.15")) << message;
    EXPECT_TRUE(contains(message, "exited with status")) << message;
    std::filesystem::remove_all(folder);
}

// HAND CALCULATION
TEST(Devices, HandCalculationOfGateCharge)
{
    // Cox = 3.9 * 8.854e-12 / 4.148e-9 = 8.325e-3 F/m2; Cox W L = 8.741 fF for 7 um by 0.15 um
    HandCheck check = gate_charge_by_hand(4.148e-9, 7, 0.15, 1.0, 8.741e-15, 0.3);
    EXPECT_NEAR(check.oxide, 8.3247e-3, 1e-6);
    EXPECT_NEAR(check.hand, 8.741e-15, 0.002e-15);
    EXPECT_TRUE(check.met());
    EXPECT_THROW(gate_charge_by_hand(0, 7, 0.15, 1.0, 1e-15, 0.3), Error);
}

TEST(Devices, RecordedWideNfetAgreesWithHand)
{
    std::ifstream stream(cases("hand_nfet_w7_tt.txt"));
    ASSERT_TRUE(stream.good());
    std::string word;
    double toxe = 0;
    stream >> word >> toxe;
    ASSERT_EQ(word, "toxe");
    Swing swing;
    std::string header;
    std::getline(stream >> std::ws, header);
    double vgs, charge, threshold;
    while (stream >> vgs >> charge >> threshold) {
        swing.vgs.push_back(vgs);
        swing.intrinsic_gate.push_back(charge);
        swing.threshold.push_back(threshold);
    }
    ASSERT_EQ(swing.vgs.size(), 101u);
    Geometry wide{"sky130_fd_pr__nfet_01v8", 7, 0.15};
    HandCheck check = hand_check(swing, toxe, wide, 0.3);
    EXPECT_TRUE(check.met()) << check.ratio;

    // a factor of 2 either way is caught
    for (double factor : {2.0, 0.5}) {
        Swing scaled = swing;
        for (double& value : scaled.intrinsic_gate)
            value *= factor;
        EXPECT_FALSE(hand_check(scaled, toxe, wide, 0.3).met()) << factor;
    }
    Swing empty;
    EXPECT_THROW(hand_check(empty, toxe, wide, 0.3), Error);
}

TEST(Devices, CutWithoutHandNfetFailsTheRun)
{
    auto folder = temporary_folder("no_hand");
    std::ofstream(folder + "/cut.sp") << ".SUBCKT a x\nX1 x x x x sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ENDS a\n";
    DevicesSetup setup = kit_setup(folder);
    auto message = error_of([&] { run_devices(setup, {"tt_025C_1v80"}, folder + "/report.txt", "test"); });
    EXPECT_TRUE(contains(message, "cut.sp has no sky130_fd_pr__nfet_01v8_w7_l0.15")) << message;

    // nor may a run leave it out of the geometries it sweeps
    std::ofstream(folder + "/cut.sp") << ".SUBCKT a x\nX1 x x x x sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX2 x x x x sky130_fd_pr__nfet_01v8 w=7 l=0.15\n.ENDS a\n";
    setup.only = {nfet.key()};
    message = error_of([&] { run_devices(setup, {"tt_025C_1v80"}, folder + "/report.txt", "test"); });
    EXPECT_TRUE(contains(message, "leave out sky130_fd_pr__nfet_01v8_w7_l0.15")) << message;
    EXPECT_FALSE(std::filesystem::exists(folder + "/tt_025C_1v80")) << "no session may start";
    std::filesystem::remove_all(folder);
}

// ZERO POINTS
TEST(Devices, AccuracyOverZeroPointsFails)
{
    Table table = even_table();
    EXPECT_FALSE(Accuracy().met());
    EXPECT_FALSE(check_accuracy(table, {}, {}, 1e-15, Bounds()).met());
    EXPECT_FALSE(check_symmetry(table, {}, {}, 1e-15, Bounds()).met());

    // one point has no pair, so its charge change is unchecked
    EXPECT_FALSE(check_accuracy(table, {{0.9, 0.9, 0}}, {node_values(table, 2, 1, 1)}, 1e-15, Bounds()).met());
    std::vector<Values> two = {node_values(table, 1, 0, 0), node_values(table, 2, 1, 1)};
    EXPECT_TRUE(check_accuracy(table, {{0, 0, -1.8}, {0.9, 0.9, 0}}, two, 1e-15, Bounds()).met());
}

TEST(Devices, RatioThatIsNotANumberFails)
{
    Table table = linear_table();
    std::vector<Bias> points = {{0, 0, -1.8}, {0.9, 0.9, 0}, {1.8, 1.8, 0}};
    std::vector<Values> ngspice = {node_values(table, 1, 0, 0), node_values(table, 2, 1, 1), node_values(table, 3, 2, 1)};
    ngspice[1][drain_current] = std::nan("");
    EXPECT_FALSE(check_accuracy(table, points, ngspice, 1e-15, Bounds()).met());
}

// RECORDED AXES
TEST(Devices, RecordedAxesReadBackBitForBit)
{
    RecordedAxes block = recorded_block("tt_025C_1v80");
    block.axes.vgs = {-1.98, 0.1 + 0.2 - 0.3, 0.1 + 0.2, 1.0 / 3, 0.7000000000000001, 1.98};
    block.midpoints.vbs = {-1.0 / 7, 2.0 / 3, 1e-17};
    std::sort(block.midpoints.vbs.begin(), block.midpoints.vbs.end());
    std::string text = recorded_text(std::string(axes_origin) + " on 2026-12-20 06:24 UTC from the run: test", {block});
    AxesFile file = read_recorded(text, "axes.txt");
    ASSERT_EQ(file.blocks.size(), 1u);
    const RecordedAxes& read = file.find(nfet, poram::ngspice::corner("tt_025C_1v80"));
    EXPECT_TRUE(same_bits(read.axes.vgs, block.axes.vgs));
    EXPECT_TRUE(same_bits(read.axes.vds, block.axes.vds));
    EXPECT_TRUE(same_bits(read.axes.vbs, block.axes.vbs));
    EXPECT_TRUE(same_bits(read.midpoints.vgs, block.midpoints.vgs));
    EXPECT_TRUE(same_bits(read.midpoints.vbs, block.midpoints.vbs));
    EXPECT_EQ(read.supply, 1.8);
    EXPECT_EQ(recorded_text(file.origin, file.blocks), text);
}

TEST(Devices, RecordedAxesWithoutTheGeometryOrCornerFail)
{
    AxesFile file = read_recorded(recorded_file(), "axes.txt");
    const auto& tt = poram::ngspice::corner("tt_025C_1v80");
    auto message = error_of([&] { file.find(Geometry{"sky130_fd_pr__pfet_01v8", 1.12, 0.15}, tt); });
    EXPECT_TRUE(contains(message, "axes.txt line 25: the file ends without a block for sky130_fd_pr__pfet_01v8_w1.12_l0.15 at tt_025C_1v80")) << message;

    AxesFile tt_only = read_recorded(recorded_text(file.origin, {file.blocks[0]}), "axes.txt");
    message = error_of([&] { tt_only.find(nfet, poram::ngspice::corner("ss_100C_1v60")); });
    EXPECT_TRUE(contains(message, "axes.txt line 14: the file ends without a block for sky130_fd_pr__nfet_01v8_w1_l0.15 at ss_100C_1v60")) << message;
}

TEST(Devices, TruncatedOrGarbledRecordedAxesFail)
{
    std::string text = recorded_file();
    std::string vgs = text.substr(text.find("vgs_v 23 "));
    vgs = vgs.substr(0, vgs.find('\n'));
    std::vector<std::pair<std::string, std::string>> broken = {
        {text.substr(0, text.find("vbs_mid_v", text.find("corner ss"))), "axes.txt line 21: ends inside the block of sky130_fd_pr__nfet_01v8_w1_l0.15 at ss_100C_1v60"},
        {text.substr(0, text.find("blocks 2")), "axes.txt line 24: ends without its closing 'blocks' line"},
        {text.substr(0, text.find("vgs_v 23 ") + 40), "axes.txt line 6: vgs_v count 23 does not match"},
        {replaced(text, vgs, replaced(vgs, " 0.18 ", " 0.1q8 ")), "axes.txt line 6: bad number '0.1q8'"},
        {replaced(text, vgs, replaced(vgs, " 0.18 0.36 ", " 0.36 0.18 ")), "axes.txt line 6: vgs_v does not rise at '0.18'"},
        {replaced(text, "blocks 2", "blocks 3"), "axes.txt line 25: the file holds 2 blocks"},
        {replaced(text, "Axes recorded", "Axes made up"), "axes.txt line 1: not a file of recorded axes"},
    };
    for (const auto& [variant, expected] : broken) {
        auto message = error_of([&] { read_recorded(variant, "axes.txt"); });
        EXPECT_TRUE(contains(message, expected)) << message;
    }
}

TEST(Devices, RecordedAxesForAnotherSupplyFail)
{
    // the tt block relabelled as ss: its supply line, then its axes once the supply line is mended
    std::string text = replaced(recorded_file(), "corner tt_025C_1v80", "corner ss_100C_1v60");
    text = replaced(text, "corner ss_100C_1v60\nsupply_v 1.6", "corner tt_025C_1v80\nsupply_v 1.6");
    AxesFile file = read_recorded(text, "axes.txt");
    const auto& ss = poram::ngspice::corner("ss_100C_1v60");
    auto message = error_of([&] { file.find(nfet, ss); });
    EXPECT_TRUE(contains(message, "axes.txt line 5: sky130_fd_pr__nfet_01v8_w1_l0.15 at ss_100C_1v60: recorded for a supply of 1.8 V")) << message;

    file = read_recorded(replaced(text, "supply_v 1.8", "supply_v 1.6"), "axes.txt");
    message = error_of([&] { file.find(nfet, ss); });
    EXPECT_TRUE(contains(message, "axes.txt line 6: sky130_fd_pr__nfet_01v8_w1_l0.15 at ss_100C_1v60: vgs axis runs from -1.98 V to 1.98 V")) << message;
}

TEST(Devices, MidpointThatWouldSplitFailsRecordedTable)
{
    Table table = linear_table();
    std::array<Table, 3> mids = exact_midpoints(table);
    double swing = 1e-15;
    Fit fit = check_fit(table, mids, swing, Bounds(), 0.5);
    EXPECT_TRUE(fit.met());
    EXPECT_EQ(fit.where, "");

    // vds interval 0 to 0.9 V misses half its bound at one mid-point, on one line only
    mids[1].values[bulk_charge][mids[1].index(3, 0, 1)] += 0.0102 * swing;
    fit = check_fit(table, mids, swing, Bounds(), 0.5);
    EXPECT_FALSE(fit.met());
    EXPECT_EQ(fit.splits, 1u);
    EXPECT_EQ(fit.where, "vds 0.45 V");
    EXPECT_NEAR(fit.worst, 0.51, 1e-6);
}

TEST(Devices, CheckPointNearRecordedMidpointIsRedrawn)
{
    const auto& tt = poram::ngspice::corner("tt_025C_1v80");
    RecordedAxes block = recorded_block("tt_025C_1v80");
    Box box = sweep_box(tt.supply);
    auto before = random_points(box, swept_values(block.axes, block.midpoints), 50, 1);

    // a mid-point of an earlier round 0.4 mV from the first point's vgs
    double near = before[0].vgs + 0.0004;
    block.midpoints.vgs.push_back(near);
    std::sort(block.midpoints.vgs.begin(), block.midpoints.vgs.end());
    std::string text = recorded_text(std::string(axes_origin) + " on 2026-12-20 06:24 UTC from the run: test", {block});
    AxesFile file = read_recorded(text, "axes.txt");
    const RecordedAxes& read = file.find(nfet, tt);
    auto after = random_points(box, swept_values(read.axes, read.midpoints), 50, 1);
    EXPECT_NE(after[0].vgs, before[0].vgs);
    for (const Bias& bias : after)
        EXPECT_GE(std::fabs(bias.vgs - near), 1e-3);

    // the grid's own mid-points are kept clear too
    Axes swept = swept_values(block.axes, Axes());
    EXPECT_TRUE(std::binary_search(swept.vgs.begin(), swept.vgs.end(), midpoints(block.axes.vgs)[3]));
}

TEST(Devices, CommittedRecordedAxesReadBackWhole)
{
    auto path = cases("axes_sky130_sram_1kbyte_1rw1r_8x1024_8.txt");
    std::string text = poram::ngspice::read_text(path);
    AxesFile file = read_recorded(text, path);
    EXPECT_EQ(file.blocks.size(), 42u);
    EXPECT_EQ(recorded_text(file.origin, file.blocks), text);
    for (const RecordedAxes& block : file.blocks)
        EXPECT_EQ(block.supply, poram::ngspice::corner(block.corner).supply) << block.key;
    for (const char* corner : {"tt_025C_1v80", "ss_100C_1v60"})
        EXPECT_NO_THROW(file.find(hand_geometry, poram::ngspice::corner(corner)));
}
