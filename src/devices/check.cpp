#include "devices/check.h"

#include <algorithm>
#include <cstdio>
#include <iterator>
#include <random>

namespace poram::devices {

namespace {

const Quantity charges[] = {gate_charge, drain_charge, source_charge, bulk_charge};

// A ratio that is not a number is kept, so that it fails the check
void take(Worst& worst, double ratio, Quantity quantity, const Bias& at, const Bias& from, double table, double ngspice)
{
    if (std::isnan(ratio) || ratio > worst.ratio) {
        worst.ratio = ratio;
        worst.quantity = quantity;
        worst.at = at;
        worst.from = from;
        worst.table = table;
        worst.ngspice = ngspice;
    }
}

void check_inputs(const Table& table, const std::vector<Bias>& points, const std::vector<Values>& ngspice, double gate_swing)
{
    if (!(gate_swing > 0))
        throw Error(table.geometry.key() + " at " + table.corner + ": no gate charge swing to bound the charges");
    if (points.size() != ngspice.size())
        throw Error(table.geometry.key() + " at " + table.corner + ": " + std::to_string(ngspice.size()) + " ngspice values for " +
                    std::to_string(points.size()) + " points");
}

// Maps the generator's bits itself, because std::uniform_real_distribution differs between libraries
class Uniform {
public:
    explicit Uniform(unsigned long long seed) : generator_(seed) {}
    double operator()(double low, double high) { return low + (high - low) * static_cast<double>(generator_() >> 11) * 0x1.0p-53; }

private:
    std::mt19937_64 generator_;
};

std::string text_of(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

bool near_any(double value, const std::vector<double>& avoid)
{
    return std::any_of(avoid.begin(), avoid.end(), [&](double other) { return std::fabs(value - other) < 1e-3; });
}

}  // namespace

double current_ratio(double table, double ngspice, const Bounds& bounds)
{
    return std::fabs(table - ngspice) / std::max(bounds.current_share * std::fabs(ngspice), bounds.current_floor);
}

double charge_ratio(double table, double ngspice, double gate_swing, const Bounds& bounds)
{
    if (!(gate_swing > 0))
        throw Error("charge bound needs a positive gate charge swing");
    return std::fabs(table - ngspice) / (bounds.charge_share * gate_swing);
}

Accuracy check_accuracy(const Table& table, const std::vector<Bias>& points, const std::vector<Values>& ngspice, double gate_swing,
                        const Bounds& bounds)
{
    check_inputs(table, points, ngspice, gate_swing);
    Accuracy accuracy;
    accuracy.points = points.size();
    std::vector<Values> tabled;
    for (const Bias& bias : points) {
        Values values{};
        for (int quantity = 0; quantity < quantities; ++quantity)
            values[quantity] = lookup(table, static_cast<Quantity>(quantity), bias.vgs, bias.vds, bias.vbs).value;
        tabled.push_back(values);
    }

    for (size_t k = 0; k < points.size(); ++k) {
        double ratio = current_ratio(tabled[k][drain_current], ngspice[k][drain_current], bounds);
        take(accuracy.current, ratio, drain_current, points[k], points[k], tabled[k][drain_current], ngspice[k][drain_current]);
    }
    for (size_t k = 1; k < points.size(); ++k) {
        ++accuracy.pairs;
        for (Quantity quantity : charges) {
            double table_change = tabled[k][quantity] - tabled[k - 1][quantity];
            double ngspice_change = ngspice[k][quantity] - ngspice[k - 1][quantity];
            take(accuracy.charge, charge_ratio(table_change, ngspice_change, gate_swing, bounds), quantity, points[k], points[k - 1], table_change,
                 ngspice_change);
        }
    }
    return accuracy;
}

Accuracy check_symmetry(const Table& table, const std::vector<Bias>& points, const std::vector<Values>& ngspice, double gate_swing,
                        const Bounds& bounds)
{
    check_inputs(table, points, ngspice, gate_swing);
    Accuracy accuracy;
    accuracy.points = points.size();
    for (size_t k = 0; k < points.size(); ++k) {
        const Bias& bias = points[k];
        double current = lookup(table, drain_current, bias.vgs, bias.vds, bias.vbs).value;
        take(accuracy.current, current_ratio(current, ngspice[k][drain_current], bounds), drain_current, bias, bias, current,
             ngspice[k][drain_current]);
        for (Quantity quantity : charges) {
            double charge = lookup(table, quantity, bias.vgs, bias.vds, bias.vbs).value;
            take(accuracy.charge, charge_ratio(charge, ngspice[k][quantity], gate_swing, bounds), quantity, bias, bias, charge, ngspice[k][quantity]);
        }
    }
    return accuracy;
}

Accuracy check_ramps(const Table& table, const Values& gate_ramp, const Values& drain_ramp, double gate_swing, const Bounds& bounds)
{
    Accuracy accuracy;
    Bias rest{0, 0, 0};
    Bias gate_high{table.supply, 0, 0};
    Bias drain_high{0, table.supply, 0};
    for (const auto& [end, measured] : {std::make_pair(gate_high, gate_ramp), std::make_pair(drain_high, drain_ramp)}) {
        ++accuracy.pairs;
        for (Quantity quantity : charges) {
            double change = lookup(table, quantity, end.vgs, end.vds, end.vbs).value - lookup(table, quantity, 0, 0, 0).value;
            take(accuracy.charge, charge_ratio(change, measured[quantity], gate_swing, bounds), quantity, end, rest, change, measured[quantity]);
        }
    }
    accuracy.current.ratio = 0;
    return accuracy;
}

// REFINEMENT
Refinement refine(const Table& table, const std::array<Table, 3>& midpoints, double gate_swing, const Bounds& bounds, double target)
{
    const std::vector<double>* axes[3] = {&table.vgs, &table.vds, &table.vbs};
    Refinement refinement;
    std::vector<double>* refined[3] = {&refinement.axes.vgs, &refinement.axes.vds, &refinement.axes.vbs};

    for (int axis = 0; axis < 3; ++axis) {
        const Table& mids = midpoints[axis];
        size_t intervals = axes[axis]->size() - 1;
        size_t counts[3] = {mids.vgs.size(), mids.vds.size(), mids.vbs.size()};
        size_t expected[3] = {table.vgs.size(), table.vds.size(), table.vbs.size()};
        expected[axis] = intervals;
        for (int other = 0; other < 3; ++other)
            if (counts[other] != expected[other])
                throw Error(table.geometry.key() + " at " + table.corner + ": mid-point table does not match the grid");

        std::vector<double> worst(intervals, 0.0);
        for (size_t k = 0; k < mids.vbs.size(); ++k)
            for (size_t j = 0; j < mids.vds.size(); ++j)
                for (size_t i = 0; i < mids.vgs.size(); ++i) {
                    size_t interval = axis == 0 ? i : axis == 1 ? j : k;
                    double ratio = current_ratio(interpolate(table, drain_current, mids.vgs[i], mids.vds[j], mids.vbs[k]).value,
                                                 mids.at(drain_current, i, j, k), bounds);
                    for (Quantity quantity : charges)
                        ratio = std::max(ratio, charge_ratio(interpolate(table, quantity, mids.vgs[i], mids.vds[j], mids.vbs[k]).value,
                                                             mids.at(quantity, i, j, k), gate_swing, bounds));
                    worst[interval] = std::max(worst[interval], ratio);
                }

        const std::vector<double>& old = *axes[axis];
        const std::vector<double>& mid = axis == 0 ? mids.vgs : axis == 1 ? mids.vds : mids.vbs;
        for (size_t i = 0; i < old.size(); ++i) {
            refined[axis]->push_back(old[i]);
            if (i < intervals) {
                refinement.worst = std::max(refinement.worst, worst[i]);
                if (worst[i] > target) {
                    refined[axis]->push_back(mid[i]);
                    ++refinement.added;
                }
            }
        }
    }
    return refinement;
}

Fit check_fit(const Table& table, const std::array<Table, 3>& midpoints, double gate_swing, const Bounds& bounds, double target)
{
    Refinement refinement = refine(table, midpoints, gate_swing, bounds, target);
    Fit fit;
    fit.splits = refinement.added;
    fit.worst = refinement.worst;
    const char* names[3] = {"vgs", "vds", "vbs"};
    const std::vector<double>* before[3] = {&table.vgs, &table.vds, &table.vbs};
    const std::vector<double>* after[3] = {&refinement.axes.vgs, &refinement.axes.vds, &refinement.axes.vbs};
    for (int axis = 0; axis < 3; ++axis) {
        std::vector<double> added;
        std::set_difference(after[axis]->begin(), after[axis]->end(), before[axis]->begin(), before[axis]->end(), std::back_inserter(added));
        if (added.empty())
            continue;
        fit.where += std::string(fit.where.empty() ? "" : "; ") + names[axis];
        for (size_t i = 0; i < added.size(); ++i)
            fit.where += (i ? ", " : " ") + text_of(added[i]);
        fit.where += " V";
    }
    return fit;
}

std::vector<Bias> random_points(const Box& box, const Axes& avoid, size_t count, unsigned long long seed)
{
    Uniform uniform(seed);
    std::vector<Bias> points;
    for (size_t draws = 0; points.size() < count; ++draws) {
        if (draws > 100 * count)
            throw Error("random bias points keep landing on the grid");
        Bias bias{uniform(box.gate_low, box.gate_high), uniform(0, box.drain_high), uniform(box.bulk_low, box.bulk_high)};
        if (near_any(bias.vgs, avoid.vgs) || near_any(bias.vds, avoid.vds) || near_any(bias.vbs, avoid.vbs))
            continue;
        points.push_back(bias);
    }
    return points;
}

std::vector<Bias> reversed_points(double supply, size_t count, unsigned long long seed)
{
    Uniform uniform(seed);
    std::vector<Bias> points;
    while (points.size() < count) {
        double gate = uniform(0, supply), drain = uniform(0, supply), source = uniform(0, supply);
        if (drain > source)
            std::swap(drain, source);
        if (source - drain < 1e-3)
            continue;
        points.push_back({gate - source, drain - source, -source});
    }
    return points;
}

// HAND CALCULATION
const Geometry hand_geometry{"sky130_fd_pr__nfet_01v8", 7, 0.15};

HandCheck gate_charge_by_hand(double toxe, double w_um, double l_um, double overdrive, double simulated, double tolerance)
{
    if (!(toxe > 0) || !(w_um > 0) || !(l_um > 0) || !(overdrive > 0))
        throw Error("hand calculation needs a positive toxe, W, L and overdrive");
    HandCheck check;
    check.toxe = toxe;
    check.w_um = w_um;
    check.l_um = l_um;
    check.overdrive = overdrive;
    check.oxide = 3.9 * 8.8541878128e-12 / toxe;
    check.hand = check.oxide * w_um * 1e-6 * l_um * 1e-6 * overdrive;
    check.simulated = simulated;
    check.ratio = simulated / check.hand;
    check.tolerance = tolerance;
    return check;
}

HandCheck hand_check(const Swing& swing, double toxe, const Geometry& geometry, double tolerance)
{
    const auto& vgs = swing.vgs;
    if (vgs.size() < 2 || swing.intrinsic_gate.size() != vgs.size() || swing.threshold.size() != vgs.size())
        throw Error(geometry.key() + ": no gate swing for the hand calculation");
    double threshold = swing.threshold.back();
    if (!(threshold > vgs.front() && threshold < vgs.back()))
        throw Error(geometry.key() + ": threshold " + std::to_string(threshold) + " V lies outside the gate swing");

    size_t i = std::upper_bound(vgs.begin(), vgs.end(), threshold) - vgs.begin() - 1;
    double t = (threshold - vgs[i]) / (vgs[i + 1] - vgs[i]);
    double at_threshold = swing.intrinsic_gate[i] + t * (swing.intrinsic_gate[i + 1] - swing.intrinsic_gate[i]);
    return gate_charge_by_hand(toxe, geometry.w_um, geometry.l_um, vgs.back() - threshold, swing.intrinsic_gate.back() - at_threshold, tolerance);
}

}  // namespace poram::devices
