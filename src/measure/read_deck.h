#pragma once

#include "measure/corner.h"
#include "netlist/cut.h"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace poram::measure {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Thresholds {           // fractions of the supply, from the shipped Liberty header
    double input_rise = 0.5;
    double input_fall = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double slew_lower = 0.1;
    double slew_upper = 0.9;
};

struct MacroPins {
    std::string macro;
    std::vector<std::string> ports;  // in subcircuit order
    std::string power;
    std::string ground;
    int address_bits = 0;
    int data_bits = 0;
    int mask_bits = 0;
};

MacroPins macro_pins(const std::string& macro, const std::vector<std::string>& ports);

struct ReadPlan {
    std::string models;        // sky130.lib.spice
    std::string cut_file;
    Corner corner;
    Thresholds thresholds;
    double period_ns = 8;
    double high_ns = 4;
    double input_ramp_ns = 0.05;
    std::vector<double> slews_ns;        // one transient each
    std::vector<double> bit_loads_pf;    // load of data bit k on both ports
    int word_address = 0;
    int other_address = 0;
    std::vector<netlist::StateNode> state;
    // Bench form: every bit takes run_loads_pf[run] in its run, and each measure is named with the run's suffix
    std::vector<double> run_loads_pf;
    std::vector<std::string> run_names;
};

// One clock slew of the read deck: arcs of every bit of both ports.
struct BitArcs {
    double rise_delay_ns = 0;        // falling clock to dout rising, read of 1
    double rise_transition_ns = 0;
    double fall_delay_ns = 0;        // rising clock to dout returning to 0
    double fall_transition_ns = 0;
    double zero_peak_v = 0;          // highest dout in the read of 0
};

struct ReadResult {
    // [slew][port][bit]
    std::vector<std::vector<std::vector<BitArcs>>> arcs;
};

std::string read_deck(const std::string& deck_template, const MacroPins& pins, const ReadPlan& plan);
ReadResult parse_read(const std::string& output, const MacroPins& pins, const ReadPlan& plan, const std::string& deck);

// "name = value" lines of an ngspice log, grouped by the "poram run N" echo before them.
std::vector<std::map<std::string, std::string>> measured_runs(const std::string& output);

std::string fill(std::string text, const std::map<std::string, std::string>& fields);

// Fields that every deck template shares: macro, corner, models, section, cut, temperature, supply,
// power, ground, ports (the instance's nodes) and initial (.ic of the live cells)
std::map<std::string, std::string> common_fields(const MacroPins& pins, const Corner& corner, const std::string& models, const std::string& cut,
                                                 const std::vector<netlist::StateNode>& state);
std::string format(double value);

}  // namespace poram::measure
