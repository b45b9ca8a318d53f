#pragma once

#include "devices/check.h"

#include <string>
#include <vector>

namespace poram::devices {

struct DevicesSetup {
    std::string pdk_root;
    std::string macro;
    std::string out;                 // holds cut.sp; tables go to OUT/CORNER/KEY.table, runs to OUT/CORNER/KEY/
    std::string decks;
    int workers = 0;                 // 0: from cores and free memory
    std::vector<std::string> only;   // geometry keys to sweep; empty: every geometry of the cut
    int rounds = 6;                  // refinement rounds at most
    std::string record_axes;         // file to write the final axes and swept mid-points to, or empty
    std::string axes;                // recorded axes to start from instead of the first grid, or empty
    double target = 0.5;             // share of the bound above which a mid-point splits its interval
    size_t random_points = 1000;
    size_t reversed_points = 12;
    unsigned long long seed = 1;
    double hand_tolerance = 0.3;
    Bounds bounds;
};

// Sweeps, refines and checks every geometry of OUT/cut.sp at each corner, and writes the report.
// With recorded axes, each table is swept once with its mid-points, which must split no interval.
// Returns 0 when every check is met and 1 otherwise. A failed or unreadable run throws.
int run_devices(const DevicesSetup& setup, const std::vector<std::string>& corners, const std::string& report_path, const std::string& command);

}  // namespace poram::devices
