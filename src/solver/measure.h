#pragma once

#include "solver/deck.h"

#include <string>
#include <vector>

namespace poram::solver {

// Node voltages at every accepted time point
struct Trace {
    std::vector<double> time;
    std::vector<std::string> names;      // lower case
    std::vector<std::vector<double>> values;

    const std::vector<double>& of(const std::string& node) const;  // throws when not recorded
};

struct Figure {
    std::string name;
    bool found = false;
    double value = 0;
    double target = 0, trigger = 0;      // s, of a trig/targ measure
    double at = 0;                       // s, of a max or min
    Measure::Kind kind = Measure::trig_targ;
};

// Time of the edge's crossing, linear between samples; NaN when it does not occur
double crossing(const std::vector<double>& time, const std::vector<double>& values, const Edge& edge);

Figure evaluate(const Measure& measure, const Trace& trace);

// As ngspice prints it, so that one parser reads both; a figure that was not found prints nothing
std::string figure_text(const Figure& figure);

}  // namespace poram::solver
