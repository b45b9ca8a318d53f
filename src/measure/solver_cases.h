#pragma once

#include "ngspice/corner.h"

#include <map>
#include <string>
#include <vector>

namespace poram::measure {

// A deck template of tests/cases/solver, run by ngspice and by the solver from the same text
struct SolverCase {
    std::string name;
    std::string file;                    // template: {models} {section} {temperature} {supply} {half} {low} {high} {slew} {load} {fixtures}
    bool slew = false;                   // takes a drawn input ramp
    bool load = false;                   // takes a drawn output load
    bool both_methods = false;           // the solver runs it with backward Euler too
    std::vector<std::string> ceilings;   // voltage figures that must not exceed the supply (no overshoot)
};

struct SolverCaseSetup {
    std::string pdk_root;
    std::string macro;                   // names the tables' poram devices run
    std::string tables;                  // FOLDER of FOLDER/CORNER/KEY.table
    std::string out;                     // run folders
    std::string fixtures;                // fills {fixtures}, the folder of files taken from elsewhere
    std::vector<SolverCase> cases;
    std::vector<std::string> corners;
    unsigned long long seed = 1;
    double slew_low_ns = 0.005, slew_high_ns = 0.5;     // full input ramp, drawn log-uniform
    double load_low_pf = 0.002, load_high_pf = 0.075;
    int workers = 0;                     // 0: from cores and free memory
};

// The larger of 5 percent and 2 ps
bool within_bound(double reference_s, double value_s);

// A solver figure against ngspice's: a time within the bound, or a voltage of the ceiling list that
// neither simulator takes above the supply. A figure missing or not a number on either side misses.
struct FigureCheck {
    double reference = 0, value = 0;     // NaN where missing or garbled
    bool met = false;
};

FigureCheck check_figure(const std::string& reference, const std::string* value, bool ceiling, double supply);

struct CaseDraw {
    double slew_ns = 0, load_pf = 0;
};

// One draw a case and corner, in the order of the corners and then the cases, from the seed alone
std::vector<std::vector<CaseDraw>> draw_points(const SolverCaseSetup& setup);

// The cases of tests/cases/solver under the given source folder
std::vector<SolverCase> small_cases(const std::string& source);

// Fills the template's placeholders; a placeholder left over is an error naming the file
std::string case_deck(const std::string& text, const std::string& file, const ngspice::Corner& corner, const std::string& models,
                      const std::string& fixtures, const CaseDraw& draw);

// Runs every case at every corner in ngspice and in the solver, writes the report, and returns the
// number of figures that miss their bound or that either simulator did not give
int run_solver_cases(const SolverCaseSetup& setup, const std::string& report_path, const std::string& command);

}  // namespace poram::measure
