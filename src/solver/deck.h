#pragma once

#include "netlist/spice.h"

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace poram::solver {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// SOURCE WAVEFORMS
struct Waveform {
    enum Kind { constant, piecewise, pulse };
    Kind kind = constant;
    double level = 0;                    // V, the DC value
    std::vector<double> times, values;   // PWL corners
    double initial = 0, pulsed = 0;      // PULSE v1 v2 td tr tf pw per
    double delay = 0, rise = 0, fall = 0, width = 0, period = 0;

    double at(double time) const;
    std::vector<double> corners(double stop) const;  // breakpoints in (0, stop]
};

Waveform parse_waveform(const std::vector<std::string>& words);  // words after the nodes; throws Error

// ELEMENTS OUTSIDE THE FET INSTANCES
struct Element {
    char kind = 0;                       // r c v b
    std::string name;
    std::vector<std::string> nodes;      // two terminals, then the controlling pair of a B source
    double value = 0;                    // ohm or F
    Waveform wave;
    std::string file;
    int line = 0;
};

// MEASUREMENTS
struct Edge {
    std::string node;
    double level = 0;                    // V
    double delay = 0;                    // s, crossings before it are not counted
    bool rising = true;
    int count = 1;
};

struct Measure {
    enum Kind { trig_targ, maximum, minimum };
    Kind kind = trig_targ;
    std::string name;
    Edge trigger, target;                // target.node is the probed node of max and min
    double from = 0, to = -1;            // window of max and min, to < 0 for the whole run
    int line = 0;
};

Measure parse_measure(const std::vector<std::string>& words, const std::string& where);

struct Tran {
    double step = 0, stop = 0, max_step = 0;  // s; max_step 0 when not given
    int line = 0;
};

struct Deck {
    std::string file;
    std::string title;
    std::string section;                 // of the kit's .lib
    std::vector<std::string> models;     // kit model files named by .lib and .include, not read
    bool has_temperature = false;
    double temperature = 0;
    std::vector<std::string> options;    // .option lines as written
    netlist::Netlist netlist;            // subcircuits and the deck's top level as top()
    std::map<std::string, std::vector<Element>> passives;  // R and C inside each subcircuit
    std::vector<Element> elements;       // top-level R, C, V and B
    std::vector<std::pair<std::string, double>> initial;   // .ic node and V
    bool has_tran = false;
    Tran tran;
    std::vector<Measure> measures;
    std::vector<std::string> echoes;     // echo texts of the .control block, printed ahead of the figures

    static const char* top() { return "poram_deck_top"; }
};

// First line is the title. An .include that is not a kit model file is read relative to the deck.
Deck parse_deck(const std::string& text, const std::string& file);
Deck read_deck(const std::string& path);

}  // namespace poram::solver
