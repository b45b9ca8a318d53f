#include "solver/system.h"

#include <algorithm>
#include <cmath>

namespace poram::solver {

namespace {

double voltage(const Eigen::VectorXd& x, int node)
{
    return node < 0 ? 0 : x[node];
}

}  // namespace

System::System(const Circuit& circuit) : circuit_(circuit), nodes_(static_cast<int>(circuit.nodes.size()))
{
    const int size = circuit.unknowns();
    residual_ = Eigen::VectorXd::Zero(size);
    charge_ = Eigen::VectorXd::Zero(nodes_);
    scale_ = Eigen::VectorXd::Zero(size);
    fet_terminal_.assign(nodes_, false);
    for (const Fet& fet : circuit.fets)
        for (int node : {fet.drain, fet.gate, fet.source, fet.bulk})
            if (node >= 0)
                fet_terminal_[node] = true;

    // Pattern from one load at zero
    Load first;
    first.alpha = 1;
    const Eigen::VectorXd history = Eigen::VectorXd::Zero(nodes_);
    first.history = &history;
    load(Eigen::VectorXd::Zero(size), first);

    std::vector<Eigen::Triplet<double>> triplets;
    for (const auto& [row, column] : entries_)
        triplets.emplace_back(row, column, 0.0);
    jacobian_.resize(size, size);
    jacobian_.setFromTriplets(triplets.begin(), triplets.end());
    jacobian_.makeCompressed();
    const int* outer = jacobian_.outerIndexPtr();
    const int* inner = jacobian_.innerIndexPtr();
    for (const auto& [row, column] : entries_) {
        const int* found = std::lower_bound(inner + outer[column], inner + outer[column + 1], row);
        slots_.push_back(static_cast<int>(found - inner));
    }
    entries_.clear();
    recording_ = false;
}

void System::add(int row, int column, double value)
{
    if (row < 0 || column < 0)
        return;
    if (recording_)
        entries_.emplace_back(row, column);
    else
        jacobian_.valuePtr()[slots_[cursor_++]] += value;
}

void System::load(const Eigen::VectorXd& x, const Load& how)
{
    if (!recording_)
        std::fill(jacobian_.valuePtr(), jacobian_.valuePtr() + jacobian_.nonZeros(), 0.0);
    cursor_ = 0;
    residual_.setZero();
    charge_.setZero();
    scale_.setZero();

    const auto current = [&](int node, double value) {
        if (node < 0)
            return;
        residual_[node] += value;
        scale_[node] = std::max(scale_[node], std::fabs(value));
    };

    // Diagonals always, so no pivot is missing from the pattern
    for (int unknown = 0; unknown < circuit_.unknowns(); ++unknown)
        add(unknown, unknown, unknown < nodes_ ? how.shunt : 0);
    for (int node = 0; node < nodes_; ++node)
        current(node, how.shunt * x[node]);

    stamp_fets(x, how.alpha);

    for (const Resistor& resistor : circuit_.resistors) {
        const double flow = resistor.conductance * (voltage(x, resistor.a) - voltage(x, resistor.b));
        current(resistor.a, flow);
        current(resistor.b, -flow);
        add(resistor.a, resistor.a, resistor.conductance);
        add(resistor.a, resistor.b, -resistor.conductance);
        add(resistor.b, resistor.a, -resistor.conductance);
        add(resistor.b, resistor.b, resistor.conductance);
    }

    for (const Capacitor& capacitor : circuit_.capacitors) {
        const double held = capacitor.capacitance * (voltage(x, capacitor.a) - voltage(x, capacitor.b));
        if (capacitor.a >= 0)
            charge_[capacitor.a] += held;
        if (capacitor.b >= 0)
            charge_[capacitor.b] -= held;
        const double slope = how.alpha * capacitor.capacitance;
        add(capacitor.a, capacitor.a, slope);
        add(capacitor.a, capacitor.b, -slope);
        add(capacitor.b, capacitor.a, -slope);
        add(capacitor.b, capacitor.b, slope);
    }

    // Branch k carries the current from plus through the source to minus
    for (size_t k = 0; k < circuit_.sources.size(); ++k) {
        const VoltageSource& source = circuit_.sources[k];
        const int branch = nodes_ + static_cast<int>(k);
        current(source.plus, x[branch]);
        current(source.minus, -x[branch]);
        add(source.plus, branch, 1);
        add(source.minus, branch, -1);
        add(branch, source.plus, 1);
        add(branch, source.minus, -1);
        const double across = voltage(x, source.plus) - voltage(x, source.minus);
        double wanted = 0;
        if (source.follows) {
            wanted = voltage(x, source.control_plus) - voltage(x, source.control_minus);
            add(branch, source.control_plus, -1);
            add(branch, source.control_minus, 1);
        } else {
            wanted = how.source_scale * source.wave.at(how.time);
        }
        residual_[branch] = across - wanted;
        scale_[branch] = std::max({std::fabs(voltage(x, source.plus)), std::fabs(voltage(x, source.minus)), std::fabs(wanted)});
    }

    for (const auto& [node, level] : circuit_.initial) {
        const double conductance = how.hold_initial ? initial_hold : 0;
        add(node, node, conductance);
        residual_[node] += conductance * (x[node] - level);

        // The hold is a conductance to ground beside a source of conductance * level, and both currents
        // count in the node's scale. Otherwise one last bit of the node leaves a residual of 2 uA.
        scale_[node] = std::max({scale_[node], conductance * std::fabs(x[node]), conductance * std::fabs(level)});
    }

    // Charge currents
    if (how.alpha > 0)
        for (int node = 0; node < nodes_; ++node)
            current(node, how.alpha * charge_[node] - (*how.history)[node]);
}

void System::stamp_fets(const Eigen::VectorXd& x, double alpha)
{
    static const devices::Quantity charges[4] = {devices::drain_charge, devices::gate_charge, devices::source_charge,
                                                 devices::bulk_charge};
    for (const Fet& fet : circuit_.fets) {
        const int terminals[4] = {fet.drain, fet.gate, fet.source, fet.bulk};
        const double p = fet.polarity;
        const double source = voltage(x, fet.source);
        const double vgs = p * (voltage(x, fet.gate) - source);
        const double vds = p * (voltage(x, fet.drain) - source);
        const double vbs = p * (voltage(x, fet.bulk) - source);
        const double m = fet.multiplier;

        // Derivatives by terminal voltage; the two polarity signs cancel
        const auto by_terminal = [&](const devices::Sample& s, double out[4]) {
            out[0] = m * s.d_vds;
            out[1] = m * s.d_vgs;
            out[3] = m * s.d_vbs;
            out[2] = -(out[0] + out[1] + out[3]);
        };

        const devices::Sample drain = devices::lookup(*fet.table, devices::drain_current, vgs, vds, vbs);
        double slope[4];
        by_terminal(drain, slope);
        const double flow = m * p * drain.value;
        if (fet.drain >= 0) {
            residual_[fet.drain] += flow;
            scale_[fet.drain] = std::max(scale_[fet.drain], std::fabs(flow));
        }
        if (fet.source >= 0) {
            residual_[fet.source] -= flow;
            scale_[fet.source] = std::max(scale_[fet.source], std::fabs(flow));
        }
        for (int column = 0; column < 4; ++column) {
            add(fet.drain, terminals[column], slope[column]);
            add(fet.source, terminals[column], -slope[column]);
        }

        // Junction gmin of both sides. The lookup takes the drain junction's current at vds = 0 out of
        // the table's drain current, which then holds only its change with vds.
        for (const int side : {fet.source, fet.drain}) {
            const double conductance = gmin * m;
            const double leak = conductance * (voltage(x, side) - voltage(x, fet.bulk));
            if (side >= 0)
                residual_[side] += leak;
            if (fet.bulk >= 0)
                residual_[fet.bulk] -= leak;
            add(side, side, conductance);
            add(side, fet.bulk, -conductance);
            add(fet.bulk, side, -conductance);
            add(fet.bulk, fet.bulk, conductance);
        }

        for (int row = 0; row < 4; ++row) {
            const devices::Sample held = devices::lookup(*fet.table, charges[row], vgs, vds, vbs);
            const int node = terminals[row];
            if (node >= 0)
                charge_[node] += m * p * held.value;
            by_terminal(held, slope);
            for (int column = 0; column < 4; ++column)
                add(node, terminals[column], alpha * slope[column]);
        }
    }
}

}  // namespace poram::solver
