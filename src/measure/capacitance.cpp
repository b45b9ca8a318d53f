#include "measure/capacitance.h"

#include "ngspice/runner.h"

#include <cmath>
#include <sstream>

namespace poram::measure {

using ngspice::MacroPins;
using ngspice::common_fields;
using ngspice::fill;
using ngspice::format;
using ngspice::usage_mark;

namespace {

std::string seconds(double nanoseconds)
{
    return format(nanoseconds) + "n";
}

std::string source_name(size_t index)
{
    return "VPIN" + std::to_string(index);
}

}  // namespace

std::string capacitance_deck(const std::string& deck_template, const MacroPins& pins, const CapacitancePlan& plan)
{
    const double supply = plan.corner.supply;
    std::ostringstream rest;
    for (size_t i = 0; i < plan.inputs.size(); ++i) {
        double start = (i + 0.5) * plan.window_ns;
        rest << source_name(i) << " " << plan.inputs[i] << " 0 PWL(0 0 " << seconds(start) << " 0 " << seconds(start + plan.ramp_ns) << " "
             << format(supply) << ")\n";
    }
    for (size_t i = 0; i < pins.ports.size(); ++i)
        if (pins.ports[i].rfind("dout", 0) == 0)
            rest << "CLOAD" << i << " " << pins.ports[i] << " 0 1f\n";

    // Charge flows out of the source's positive node, so the drawn charge is minus the integral.
    std::ostringstream runs;
    if (plan.usage_marks)
        runs << usage_mark();
    runs << "echo \"poram run 0\"\n";
    runs << "save";
    for (size_t i = 0; i < plan.inputs.size(); ++i)
        runs << " i(" << source_name(i) << ")";
    runs << "\n" << (plan.usage_marks ? usage_mark() : "") << "tran 10p " << seconds((plan.inputs.size() + 0.5) * plan.window_ns) << " 0 50p\n"
         << (plan.usage_marks ? usage_mark() : "");
    for (size_t i = 0; i < plan.inputs.size(); ++i) {
        double start = (i + 0.5) * plan.window_ns;
        runs << "meas tran charge_" << i << " integ i(" << source_name(i) << ") from=" << seconds(start) << " to=" << seconds(start + plan.ramp_ns)
             << "\n";
        if (plan.print_farads)
            runs << "let capacitance_" << i << " = -charge_" << i << "/" << format(supply) << "\nprint capacitance_" << i << "\n";
    }

    auto fields = common_fields(pins, plan.corner, plan.models, plan.cut_file, plan.state);
    fields["rest"] = rest.str();
    fields["runs"] = runs.str();
    return fill(deck_template, fields);
}

std::map<std::string, double> parse_capacitance(const std::string& output, const CapacitancePlan& plan, const std::string& deck)
{
    auto runs = measured_runs(output);
    if (runs.size() != 1)
        throw Error(deck + ": the capacitance run did not finish");
    std::map<std::string, double> result;
    for (size_t i = 0; i < plan.inputs.size(); ++i) {
        std::string name = "charge_" + std::to_string(i);
        auto found = runs[0].find(name);
        if (found == runs[0].end())
            throw Error(deck + ": no measure " + name + " for " + plan.inputs[i]);
        char* end = nullptr;
        double charge = -std::strtod(found->second.c_str(), &end);
        if (end == found->second.c_str() || *end != '\0' || !std::isfinite(charge))
            throw Error(deck + ": measure " + name + " for " + plan.inputs[i] + " failed (" + found->second + ")");
        double picofarads = charge / plan.corner.supply * 1e12;
        if (picofarads <= 0)
            throw Error(deck + ": " + plan.inputs[i] + " drew no charge on its ramp");
        result[plan.inputs[i]] = picofarads;
    }
    return result;
}

}  // namespace poram::measure
