#pragma once

#include "measure/flow.h"

#include <string>
#include <utility>
#include <vector>

namespace poram::measure {

// Decks and rows for signoff's spec check, which stands in for its generic arcs check on the macro cut,
// bounded by the library's own values: the read sequence at the last clock slew of the index and at the
// middle of the interval after the second, the fresh sequence at the middle of the last interval, the
// same-word sequence at the third clock slew and at the middle of the last interval between the grid
// loads from 5.5 to 12 fF, each bit of a port on its own load, and every input's charge over swing.
struct BenchDeck {
    std::string name;                    // grid, between, fresh, same, same_between, cross_zero, cross_idle
    double slew_ns = 0;
    std::vector<Cycle> cycles;
    std::vector<double> loads_pf;        // one a bit, repeated over the bits
};

// Loads spread evenly between 5.5 and 12 fF, where the kickback's dip meets 90 percent of the supply at
// ss_100C_1v60, clipped to the load index and moved off its points, so that each lies inside an interval
std::vector<double> same_word_loads(const std::vector<double>& index_pf, int count);

// Loads of the decks where both ports read the target word from different previous cycles: five
// loads between 6.05 and 6.6 fF, just above the step of dout1's rise slew at ss_100C_1v60, and three
// between 9.4 and 10.6 fF, where both ports' rise slews climb steeply. Each must lie inside the load
// index.
std::vector<double> cross_loads(const std::vector<double>& index_pf);

struct SignoffBench {
    std::vector<std::pair<std::string, std::string>> decks;  // bench name, deck text, written as FOLDER/NAME.sp
    std::string spec_toml;
};

// Each point gets a two-sided row on the history that set its value and a one-sided row on every
// other history that takes part: an upper bound on the rise, a lower bound on the return to 0.
SignoffBench signoff_bench(const Setup& setup, const ngspice::Corner& corner, const std::string& library_path, const Measured& measured,
                           const std::string& folder);

}  // namespace poram::measure
