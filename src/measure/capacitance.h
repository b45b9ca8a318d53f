#pragma once

#include "measure/read_deck.h"

#include <map>
#include <string>
#include <vector>

namespace poram::measure {

struct CapacitancePlan {
    std::string models;
    std::string cut_file;
    ngspice::Corner corner;
    double ramp_ns = 2;        // slow full-swing ramp
    double window_ns = 4;      // one pin after another
    std::vector<std::string> inputs;
    std::vector<netlist::StateNode> state;
    bool print_farads = false; // bench form: also print capacitance_N, the charge over the swing
    bool usage_marks = false;  // elapsed time at the start and around the transient (ngspice/runner.h)
};

// Every input rests low, then each ramps 0 to supply in its own window in one transient.
std::string capacitance_deck(const std::string& deck_template, const ngspice::MacroPins& pins, const CapacitancePlan& plan);

// Pin name to capacitance in pF: charge drawn from its source over the ramp, divided by the swing.
std::map<std::string, double> parse_capacitance(const std::string& output, const CapacitancePlan& plan, const std::string& deck);

}  // namespace poram::measure
