#include "devices/table.h"

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>

namespace poram::devices {

namespace {

// VALUE WITH ITS VGS DERIVATIVE
struct Dual {
    double value = 0;
    double d_vgs = 0;
};

Dual operator+(Dual a, Dual b) { return {a.value + b.value, a.d_vgs + b.d_vgs}; }
Dual operator-(Dual a, Dual b) { return {a.value - b.value, a.d_vgs - b.d_vgs}; }
Dual operator*(Dual a, Dual b) { return {a.value * b.value, a.d_vgs * b.value + a.value * b.d_vgs}; }
Dual operator*(double a, Dual b) { return {a * b.value, a * b.d_vgs}; }
Dual operator/(Dual a, double b) { return {a.value / b, a.d_vgs / b}; }

Dual operator/(Dual a, Dual b)
{
    const double quotient = a.value / b.value;
    return {quotient, (a.d_vgs - quotient * b.d_vgs) / b.value};
}

double value_of(double number) { return number; }
double value_of(Dual number) { return number.value; }

// MONOTONE NODE SLOPES
// Both slopes stay within three times the secants beside them and are 0 at a local extremum, so the
// cubic of an interval never leaves the range of its two end values.
template <typename Number>
Number inner_slope(double before, double after, Number left, Number right)
{
    if (value_of(left) * value_of(right) <= 0)
        return Number{};
    const double left_weight = 2 * after + before;
    const double right_weight = after + 2 * before;
    return (left_weight + right_weight) * left * right / (left_weight * right + right_weight * left);
}

template <typename Number>
Number end_slope(double end, double next, Number end_secant, Number next_secant)
{
    const Number slope = ((2 * end + next) * end_secant - end * next_secant) / (end + next);
    if (value_of(slope) * value_of(end_secant) <= 0)
        return Number{};
    if (value_of(end_secant) * value_of(next_secant) <= 0 &&
        std::abs(value_of(slope)) > 3 * std::abs(value_of(end_secant)))
        return 3 * end_secant;
    return slope;
}

template <typename Number, typename Values>
Number node_slope(const std::vector<double>& axis, size_t node, const Values& node_value)
{
    const auto secant = [&](size_t low) {
        return (node_value(low + 1) - node_value(low)) / (axis[low + 1] - axis[low]);
    };
    const size_t last = axis.size() - 1;
    if (last == 1)
        return secant(0);
    if (node == 0)
        return end_slope(axis[1] - axis[0], axis[2] - axis[1], secant(0), secant(1));
    if (node == last)
        return end_slope(axis[last] - axis[last - 1], axis[last - 1] - axis[last - 2], secant(last - 1),
                         secant(last - 2));
    return inner_slope(axis[node] - axis[node - 1], axis[node + 1] - axis[node], secant(node - 1), secant(node));
}

// CUBIC HERMITE WEIGHTS
struct Hermite {
    double low = 0;                      // weights of the end values and end slopes
    double high = 0;
    double low_slope = 0;
    double high_slope = 0;
    double d_low = 0;                    // their derivatives along the axis
    double d_high = 0;
    double d_low_slope = 0;
    double d_high_slope = 0;
};

Hermite hermite(double low, double high, double x)
{
    const double width = high - low;
    const double t = (x - low) / width;
    const double s = 1 - t;
    Hermite weights;
    weights.low = (1 + 2 * t) * s * s;
    weights.high = t * t * (3 - 2 * t);
    weights.low_slope = width * t * s * s;
    weights.high_slope = -width * t * t * s;
    weights.d_low = -6 * t * s / width;
    weights.d_high = 6 * t * s / width;
    weights.d_low_slope = s * (1 - 3 * t);
    weights.d_high_slope = t * (3 * t - 2);
    return weights;
}

// AXIS SEARCH
struct Position {
    size_t low = 0;                      // interval [low, low + 1] of the axis
    double inside = 0;                   // the voltage held within the axis
    double beyond = 0;                   // how far the voltage lies past the end, signed
};

Position position(const std::vector<double>& axis, double x)
{
    Position result;
    result.low = std::upper_bound(axis.begin() + 1, axis.end() - 1, x) - axis.begin() - 1;
    result.inside = std::clamp(x, axis.front(), axis.back());
    result.beyond = x - result.inside;
    return result;
}

// CHECKS
std::string name_of(const Table& table)
{
    return table.geometry.key() + " at " + table.corner;
}

// An axis whose ends are finite and whose steps all ascend holds no NaN or infinity either.
void check_axis(const Table& table, const std::vector<double>& axis, const char* axis_name)
{
    if (axis.size() < 2)
        throw Error(name_of(table) + ": the " + axis_name + " axis has " + std::to_string(axis.size()) +
                    " points, at least 2 are needed");
    if (!std::isfinite(axis.front()) || !std::isfinite(axis.back()))
        throw Error(name_of(table) + ": the " + axis_name + " axis does not end in finite voltages");
    for (size_t point = 1; point < axis.size(); ++point)
        if (!(axis[point - 1] < axis[point]))
            throw Error(name_of(table) + ": the " + axis_name + " axis does not ascend at point " +
                        std::to_string(point) + " (" + std::to_string(axis[point - 1]) + " then " +
                        std::to_string(axis[point]) + ")");
}

void check(const Table& table)
{
    check_axis(table, table.vgs, "vgs");
    check_axis(table, table.vds, "vds");
    check_axis(table, table.vbs, "vbs");
    const size_t points = table.vgs.size() * table.vds.size() * table.vbs.size();
    for (int quantity = 0; quantity < quantities; ++quantity)
        if (table.values[quantity].size() != points)
            throw Error(name_of(table) + ": " + quantity_name(Quantity(quantity)) + " has " +
                        std::to_string(table.values[quantity].size()) + " values, its axes need " +
                        std::to_string(points));
}

std::string bias_text(double vgs, double vds, double vbs)
{
    return "vgs " + std::to_string(vgs) + " V, vds " + std::to_string(vds) + " V, vbs " + std::to_string(vbs) + " V";
}

void check_quantity(const Table& table, Quantity quantity)
{
    if (quantity < 0 || quantity >= quantities)
        throw Error(name_of(table) + ": no quantity " + std::to_string(int(quantity)));
}

void check_sample(const Table& table, Quantity quantity, const Sample& sample, double vgs, double vds, double vbs)
{
    if (std::isfinite(sample.value) && std::isfinite(sample.d_vgs) && std::isfinite(sample.d_vds) &&
        std::isfinite(sample.d_vbs))
        return;
    throw Error(name_of(table) + ": " + quantity_name(quantity) + " is not a number at " + bias_text(vgs, vds, vbs));
}

// ONE VBS PLANE
struct Patch {
    double value = 0;
    double d_vgs = 0;
    double d_vds = 0;
};

struct Point {
    Position gate;
    Position drain;
    Hermite along_gate;
    Hermite along_drain;
};

// One vds row at the held vgs
Dual row_at(const Table& table, const double* values, const double* gate_slopes, size_t plane, size_t row,
            const Point& point)
{
    const size_t gates = table.vgs.size();
    const size_t gate = point.gate.low;
    const size_t start = (plane * table.vds.size() + row) * gates;
    const double* line = values + start;
    double low_slope = 0;
    double high_slope = 0;
    if (gate_slopes) {
        low_slope = gate_slopes[start + gate];
        high_slope = gate_slopes[start + gate + 1];
    } else {
        const auto node_value = [line](size_t node) { return line[node]; };
        low_slope = node_slope<double>(table.vgs, gate, node_value);
        high_slope = node_slope<double>(table.vgs, gate + 1, node_value);
    }
    const Hermite& weights = point.along_gate;
    return {weights.low * line[gate] + weights.high * line[gate + 1] + weights.low_slope * low_slope +
                weights.high_slope * high_slope,
            weights.d_low * line[gate] + weights.d_high * line[gate + 1] + weights.d_low_slope * low_slope +
                weights.d_high_slope * high_slope};
}

// Along vgs on the vds rows first, then along vds through those results with slopes limited afresh,
// so a patch stays within the four corners of its cell; a bicubic with fixed nodal slopes overshoots
// where the vds slopes of its two vgs edges differ. The vds slopes then vary with vgs, so they carry
// their vgs derivative along.
Patch patch(const Table& table, const double* values, const double* gate_slopes, size_t plane, const Point& point)
{
    const size_t drains = table.vds.size();
    const size_t drain = point.drain.low;
    const size_t first_row = drain == 0 ? 0 : drain - 1;
    const size_t last_row = std::min(drain + 2, drains - 1);

    // Rows at the held vgs
    Dual rows[4];
    for (size_t row = first_row; row <= last_row; ++row)
        rows[row - first_row] = row_at(table, values, gate_slopes, plane, row, point);

    // Along vds through the rows
    const auto row_value = [&rows, first_row](size_t row) { return rows[row - first_row]; };
    const Dual low = row_value(drain);
    const Dual high = row_value(drain + 1);
    const Dual low_slope = node_slope<Dual>(table.vds, drain, row_value);
    const Dual high_slope = node_slope<Dual>(table.vds, drain + 1, row_value);
    const Hermite& weights = point.along_drain;
    const Dual at = weights.low * low + weights.high * high + weights.low_slope * low_slope +
                    weights.high_slope * high_slope;
    const Dual d_vds = weights.d_low * low + weights.d_high * high + weights.d_low_slope * low_slope +
                       weights.d_high_slope * high_slope;

    // Beyond the axes
    const double gate_beyond = point.gate.beyond;
    const double drain_beyond = point.drain.beyond;
    Patch result;
    result.value = at.value + at.d_vgs * gate_beyond + d_vds.value * drain_beyond +
                   d_vds.d_vgs * gate_beyond * drain_beyond;
    result.d_vgs = at.d_vgs + d_vds.d_vgs * drain_beyond;
    result.d_vds = d_vds.value + d_vds.d_vgs * gate_beyond;
    return result;
}

Sample evaluate(const Table& table, const double* values, const double* gate_slopes, double vgs, double vds,
                double vbs)
{
    Point point;
    point.gate = position(table.vgs, vgs);
    point.drain = position(table.vds, vds);
    point.along_gate = hermite(table.vgs[point.gate.low], table.vgs[point.gate.low + 1], point.gate.inside);
    point.along_drain = hermite(table.vds[point.drain.low], table.vds[point.drain.low + 1], point.drain.inside);
    const size_t plane = position(table.vbs, vbs).low;
    const Patch below = patch(table, values, gate_slopes, plane, point);
    const Patch above = patch(table, values, gate_slopes, plane + 1, point);

    // Linear in vbs, on past the end planes too
    const double spacing = table.vbs[plane + 1] - table.vbs[plane];
    const double weight = (vbs - table.vbs[plane]) / spacing;
    Sample sample;
    sample.value = below.value + weight * (above.value - below.value);
    sample.d_vgs = below.d_vgs + weight * (above.d_vgs - below.d_vgs);
    sample.d_vds = below.d_vds + weight * (above.d_vds - below.d_vds);
    sample.d_vbs = (above.value - below.value) / spacing;
    return sample;
}

// The first vds row alone, with no vds derivative. It gives what evaluate() gives at that vds.
Sample evaluate_first_row(const Table& table, const double* values, const double* gate_slopes, double vgs, double vbs)
{
    Point point;
    point.gate = position(table.vgs, vgs);
    point.along_gate = hermite(table.vgs[point.gate.low], table.vgs[point.gate.low + 1], point.gate.inside);
    const size_t plane = position(table.vbs, vbs).low;
    const Dual below = row_at(table, values, gate_slopes, plane, 0, point);
    const Dual above = row_at(table, values, gate_slopes, plane + 1, 0, point);
    const double beyond = point.gate.beyond;
    const double below_value = below.value + below.d_vgs * beyond;
    const double above_value = above.value + above.d_vgs * beyond;

    const double spacing = table.vbs[plane + 1] - table.vbs[plane];
    const double weight = (vbs - table.vbs[plane]) / spacing;
    Sample sample;
    sample.value = below_value + weight * (above_value - below_value);
    sample.d_vgs = below.d_vgs + weight * (above.d_vgs - below.d_vgs);
    sample.d_vbs = (above_value - below_value) / spacing;
    return sample;
}

}  // namespace

Sample interpolate_first_row(const Table& table, Quantity quantity, double vgs, double vbs)
{
    check_quantity(table, quantity);
    check(table);
    const Sample sample = evaluate_first_row(table, table.values[quantity].data(), nullptr, vgs, vbs);
    check_sample(table, quantity, sample, vgs, table.vds.front(), vbs);
    return sample;
}

Sample Interpolant::first_row(Quantity quantity, double vgs, double vbs) const
{
    check_quantity(table_, quantity);
    const Sample sample =
        evaluate_first_row(table_, table_.values[quantity].data(), vgs_slopes_[quantity].data(), vgs, vbs);
    check_sample(table_, quantity, sample, vgs, table_.vds.front(), vbs);
    return sample;
}

Sample interpolate(const Table& table, Quantity quantity, double vgs, double vds, double vbs)
{
    check_quantity(table, quantity);
    check(table);
    const Sample sample = evaluate(table, table.values[quantity].data(), nullptr, vgs, vds, vbs);
    check_sample(table, quantity, sample, vgs, vds, vbs);
    return sample;
}

Interpolant::Interpolant(Table table) : table_(std::move(table))
{
    check(table_);
    const size_t gates = table_.vgs.size();
    const size_t lines = table_.vds.size() * table_.vbs.size();
    for (int quantity = 0; quantity < quantities; ++quantity) {
        const std::vector<double>& values = table_.values[quantity];
        for (size_t point = 0; point < values.size(); ++point)
            if (!std::isfinite(values[point]))
                throw Error(name_of(table_) + ": " + quantity_name(Quantity(quantity)) + " is not a number at " +
                            bias_text(table_.vgs[point % gates], table_.vds[point / gates % table_.vds.size()],
                                      table_.vbs[point / gates / table_.vds.size()]));
        std::vector<double>& slopes = vgs_slopes_[quantity];
        slopes.resize(values.size());
        for (size_t line = 0; line < lines; ++line) {
            const double* row = values.data() + line * gates;
            const auto node_value = [row](size_t node) { return row[node]; };
            for (size_t node = 0; node < gates; ++node)
                slopes[line * gates + node] = node_slope<double>(table_.vgs, node, node_value);
        }
    }
}

Sample Interpolant::operator()(Quantity quantity, double vgs, double vds, double vbs) const
{
    check_quantity(table_, quantity);
    const Sample sample =
        evaluate(table_, table_.values[quantity].data(), vgs_slopes_[quantity].data(), vgs, vds, vbs);
    check_sample(table_, quantity, sample, vgs, vds, vbs);
    return sample;
}

}  // namespace poram::devices
