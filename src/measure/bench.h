#pragma once

#include "measure/flow.h"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace poram::measure {

// Decks and rows for signoff's spec check, which stands in for its generic arcs check on the macro cut,
// bounded by the library's own values: the read sequence at the last clock slew of the index and at the
// middle of the interval after the second, the fresh sequence at the middle of the last interval, the
// same-word sequence at the third clock slew and at the middle of the last interval between the grid
// loads from 5.5 to 12 fF, the dip sequence at the third clock slew just above the first load, each bit
// of a port on its own load, and every input's charge over swing.
struct BenchDeck {
    std::string name;                    // grid, between, fresh, same, same_between, dip
    double slew_ns = 0;
    std::vector<Cycle> cycles;
    std::vector<double> loads_pf;        // one a bit, repeated over the bits
    double max_step_ns = 0.05;           // the transient's largest time step
    int minutes = 0;                     // signoff's time-out of a run, 0 for its own (30 minutes)
};

// Loads spread evenly between 5.5 and 12 fF, where the rise slews climb steeply at ss_100C_1v60, clipped
// to the load index and moved off its points, so that each lies inside an interval
std::vector<double> same_word_loads(const std::vector<double>& index_pf, int count);

// Loads of the dip deck: 0.1, 0.25, 0.5, 0.75, 1, 1.5, 2.5 and 4 fF above the first point of the load
// index, just above the light loads whose rise slews jump, where a jump would show if the index began too
// low
std::vector<double> dip_loads(const std::vector<double>& index_pf);

struct SignoffBench {
    std::vector<std::pair<std::string, std::string>> decks;  // bench name, deck text, written as FOLDER/NAME.sp
    std::map<std::string, int> minutes;                      // a bench's time-out where it is not signoff's own
    std::string spec_toml;
};

// Each point gets a two-sided row on the history that set its value and a one-sided row on every
// other history that takes part: an upper bound on the rise, a lower bound on the return to 0.
SignoffBench signoff_bench(const Setup& setup, const ngspice::Corner& corner, const std::string& library_path, const Measured& measured,
                           const std::string& folder);

}  // namespace poram::measure
