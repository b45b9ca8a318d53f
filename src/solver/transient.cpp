#include "solver/transient.h"

#include "solver/system.h"

#include <Eigen/SparseLU>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <limits>

namespace poram::solver {

namespace {

using LU = Eigen::SparseLU<Eigen::SparseMatrix<double>, Eigen::COLAMDOrdering<int>>;

std::string seconds(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g s", value);
    return buffer;
}

struct Outcome {
    bool converged = false;
    int iterations = 0;
    int worst = -1;                      // unknown of the largest residual over its tolerance
};

// Converged when the last update and the residual at the new point are both within tolerance, so the
// system's charges belong to the returned point
Outcome newton(System& system, LU& lu, Eigen::VectorXd& x, const Load& how, const Settings& settings, int limit)
{
    Outcome outcome;
    const int nodes = system.nodes();
    bool settled = false;
    for (int iteration = 0; iteration <= limit; ++iteration) {
        system.load(x, how);
        const Eigen::VectorXd& residual = system.residual();
        double worst = 0;
        bool balanced = true;
        for (int row = 0; row < residual.size(); ++row) {
            const double floor = row < nodes ? settings.abstol : settings.vntol;
            const double ratio = std::fabs(residual[row]) / (settings.reltol * system.scale()[row] + floor);
            if (!(ratio <= 1))
                balanced = false;
            if (!(ratio <= worst)) {
                worst = ratio;
                outcome.worst = row;
            }
        }
        if (settled && balanced) {
            outcome.converged = true;
            return outcome;
        }
        if (iteration == limit)
            break;

        lu.factorize(system.jacobian());
        if (lu.info() != Eigen::Success)
            return outcome;
        Eigen::VectorXd update = lu.solve(-residual);
        ++outcome.iterations;

        // Limiting: a FET terminal moves by at most terminal_step
        settled = update.allFinite();
        if (!settled)
            return outcome;
        for (int row = 0; row < update.size(); ++row) {
            if (row < nodes && system.fet_terminal()[row] && std::fabs(update[row]) > settings.terminal_step) {
                update[row] = std::copysign(settings.terminal_step, update[row]);
                settled = false;
            }
            const double next = x[row] + update[row];
            const double floor = row < nodes ? settings.vntol : settings.abstol;
            if (std::fabs(update[row]) > settings.reltol * std::max(std::fabs(x[row]), std::fabs(next)) + floor)
                settled = false;
            x[row] = next;
        }
    }
    return outcome;
}

// Largest next step from the truncation error of the node charges, by ngspice's divided differences
// (CKTterr). charges[0] is the new point, steps[0] the step that reached it.
double truncation_step(const std::vector<const Eigen::VectorXd*>& charges, const std::vector<double>& steps,
                       const Eigen::VectorXd& flow, const Eigen::VectorXd& flow_before, int order,
                       const Settings& settings, int& limiting)
{
    double step = std::numeric_limits<double>::infinity();
    const double factor = order == 1 ? 0.5 : 1.0 / 12;
    for (int node = 0; node < charges[0]->size(); ++node) {
        const double current_tolerance = settings.abstol + settings.reltol * std::max(std::fabs(flow[node]), std::fabs(flow_before[node]));
        const double charge_tolerance = settings.reltol *
            std::max({std::fabs((*charges[0])[node]), std::fabs((*charges[1])[node]), settings.chgtol}) / steps[0];
        const double tolerance = std::max(current_tolerance, charge_tolerance);
        double difference[4];
        double spans[3];
        for (int i = 0; i <= order + 1; ++i)
            difference[i] = (*charges[i])[node];
        for (int i = 0; i <= order; ++i)
            spans[i] = steps[i];
        for (int j = order;; --j) {
            for (int i = 0; i <= j; ++i)
                difference[i] = (difference[i] - difference[i + 1]) / spans[i];
            if (j == 0)
                break;
            for (int i = 0; i < j; ++i)
                spans[i] = spans[i + 1] + steps[i];
        }
        double allowed = settings.trtol * tolerance / std::max(settings.abstol, factor * std::fabs(difference[0]));
        if (order == 2)
            allowed = std::sqrt(allowed);
        if (allowed < step) {
            step = allowed;
            limiting = node;
        }
    }
    return step;
}

struct Probe {
    std::string name;
    int unknown = -1;                    // -1 reads 0 (ground)
};

std::vector<Probe> probes(const Circuit& circuit, const Settings& settings)
{
    std::vector<std::string> names = settings.probes;
    for (const Measure& measure : circuit.measures) {
        if (measure.kind == Measure::trig_targ)
            names.push_back(measure.trigger.node);
        names.push_back(measure.target.node);
    }
    std::vector<Probe> result;
    for (std::string name : names) {
        std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
        if (std::any_of(result.begin(), result.end(), [&](const Probe& probe) { return probe.name == name; }))
            continue;
        Probe probe{name, -1};
        if (name.size() > 3 && name.compare(0, 2, "i(") == 0 && name.back() == ')') {
            const std::string source = name.substr(2, name.size() - 3);
            for (size_t k = 0; k < circuit.sources.size(); ++k) {
                std::string own = circuit.sources[k].name;
                std::transform(own.begin(), own.end(), own.begin(), [](unsigned char c) { return std::tolower(c); });
                if (own == source)
                    probe.unknown = static_cast<int>(circuit.nodes.size() + k);
            }
            if (probe.unknown < 0)
                throw Error(circuit.deck + ": no source " + source + " to probe");
        } else {
            probe.unknown = circuit.node(name);
        }
        result.push_back(probe);
    }
    return result;
}

Eigen::VectorXd solve_operating_point(const Circuit& circuit, System& system, LU& lu, const Settings& settings)
{
    Eigen::VectorXd x = Eigen::VectorXd::Zero(circuit.unknowns());
    for (const auto& [node, level] : circuit.initial)
        x[node] = level;
    Load how;
    how.hold_initial = true;
    Eigen::VectorXd start = x;
    Outcome outcome = newton(system, lu, x, how, settings, settings.dc_iterations);
    if (outcome.converged)
        return x;

    // Gmin stepping, then source stepping, as ngspice falls back
    x = start;
    bool stepped = true;
    for (double shunt = 1e-3; shunt >= 1e-13 && stepped; shunt /= 10) {
        how.shunt = shunt >= 1e-12 ? shunt : 0;
        outcome = newton(system, lu, x, how, settings, settings.dc_iterations);
        stepped = outcome.converged;
    }
    if (stepped)
        return x;
    x = start;
    how.shunt = 0;
    for (int tenth = 1; tenth <= 10; ++tenth) {
        how.source_scale = tenth / 10.0;
        outcome = newton(system, lu, x, how, settings, settings.dc_iterations);
        if (!outcome.converged)
            throw Error(circuit.deck + ": no operating point; the largest residual is at " + circuit.name_of(outcome.worst));
    }
    return x;
}

}  // namespace

Eigen::VectorXd operating_point(const Circuit& circuit, const Settings& settings)
{
    System system(circuit);
    LU lu;
    lu.analyzePattern(system.jacobian());
    return solve_operating_point(circuit, system, lu, settings);
}

Result run(const Circuit& circuit, const Settings& settings)
{
    System system(circuit);
    LU lu;
    lu.analyzePattern(system.jacobian());
    const int nodes = system.nodes();
    const std::vector<Probe> probed = probes(circuit, settings);

    Result result;
    for (const Probe& probe : probed)
        result.trace.names.push_back(probe.name);
    result.trace.values.resize(probed.size());
    const auto record = [&](double time, const Eigen::VectorXd& x) {
        result.trace.time.push_back(time);
        for (size_t k = 0; k < probed.size(); ++k)
            result.trace.values[k].push_back(probed[k].unknown < 0 ? 0 : x[probed[k].unknown]);
    };

    Eigen::VectorXd x = solve_operating_point(circuit, system, lu, settings);
    result.operating_point = x;
    record(0, x);

    // STEP CONTROL
    const double stop = circuit.tran.stop;
    const double largest = circuit.tran.max_step > 0 ? circuit.tran.max_step : std::min(circuit.tran.step, stop / 50);
    const double smallest = settings.minimum_step > 0 ? settings.minimum_step : 1e-11 * largest;
    double step = std::min(std::min(stop / 100, circuit.tran.step) / 10, largest);

    // Charges at the operating point, released from the .ic hold
    Load released;
    system.load(x, released);
    std::vector<Eigen::VectorXd> charges = {system.charge()};   // newest first, up to three
    std::vector<double> spans;                                   // steps between them
    Eigen::VectorXd flow = Eigen::VectorXd::Zero(nodes);
    Eigen::VectorXd history(nodes);
    result.delivered.assign(circuit.sources.size(), 0.0);

    double time = 0;
    size_t next_break = 0;
    bool first_order = true;             // from the start, after every breakpoint and after a failed step
    while (time < stop - smallest) {
        while (next_break + 1 < circuit.breakpoints.size() && circuit.breakpoints[next_break] <= time + smallest)
            ++next_break;
        const double breakpoint = circuit.breakpoints[next_break];
        step = std::min(step, largest);
        const bool landing = time + step >= breakpoint - smallest;
        if (landing)
            step = breakpoint - time;

        const bool trapezoidal = settings.method == Method::trapezoidal && !first_order;
        const double alpha = (trapezoidal ? 2 : 1) / step;
        history = alpha * charges.front();
        if (trapezoidal)
            history += flow;
        Load how;
        how.time = time + step;
        how.alpha = alpha;
        how.history = &history;

        Eigen::VectorXd next = x;
        const Outcome outcome = newton(system, lu, next, how, settings, settings.step_iterations);
        result.iterations += outcome.iterations;
        if (!outcome.converged) {
            ++result.rejected;
            step /= 8;
            first_order = true;
            if (step < smallest)
                throw Error(circuit.deck + ": no convergence at " + seconds(time) + " with a step below " + seconds(smallest) +
                            "; the largest residual is at " + (outcome.worst < 0 ? "an unknown node" : circuit.name_of(outcome.worst)));
            continue;
        }
        const Eigen::VectorXd charge = system.charge();
        Eigen::VectorXd next_flow = alpha * (charge - charges.front());
        if (trapezoidal)
            next_flow -= flow;

        // Truncation error, with the order that the history allows
        const int order = std::min(trapezoidal ? 2 : 1, static_cast<int>(charges.size()) - 1);
        double proposed = 2 * step;
        if (order >= 1) {
            std::vector<const Eigen::VectorXd*> points = {&charge};
            for (const auto& earlier : charges)
                points.push_back(&earlier);
            std::vector<double> steps = {step};
            steps.insert(steps.end(), spans.begin(), spans.end());
            int limiting = -1;
            proposed = std::min(proposed, truncation_step(points, steps, next_flow, flow, order, settings, limiting));
            if (proposed < 0.9 * step) {
                ++result.rejected;
                step = proposed;
                if (step < smallest)
                    throw Error(circuit.deck + ": truncation error needs a step below " + seconds(smallest) + " at " + seconds(time) +
                                ", at node " + circuit.name_of(limiting));
                continue;
            }
        }

        // ACCEPT
        for (size_t k = 0; k < circuit.sources.size(); ++k) {
            const int branch = nodes + static_cast<int>(k);
            result.delivered[k] -= trapezoidal ? step * (x[branch] + next[branch]) / 2 : step * next[branch];
        }
        time += step;
        x = next;
        flow = next_flow;
        charges.insert(charges.begin(), charge);
        spans.insert(spans.begin(), step);
        if (charges.size() > 3) {
            charges.pop_back();
            spans.pop_back();
        }
        record(time, x);
        ++result.steps;

        first_order = landing;
        if (landing && next_break + 1 < circuit.breakpoints.size())
            proposed = std::min(proposed, 0.1 * std::min(step, circuit.breakpoints[next_break + 1] - time));
        step = proposed;
    }

    result.last = x;
    for (const Measure& measure : circuit.measures)
        result.figures.push_back(evaluate(measure, result.trace));
    return result;
}

std::string report(const Circuit& circuit, const Result& result)
{
    std::string text;
    for (const auto& echo : circuit.echoes)
        text += echo + "\n";
    for (const Figure& figure : result.figures)
        text += figure_text(figure);
    return text;
}

}  // namespace poram::solver
