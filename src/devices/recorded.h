#pragma once

#include "devices/sweep.h"
#include "ngspice/corner.h"

#include <string>
#include <vector>

namespace poram::devices {

// Final axes of one table as make devices left them, and every mid-point that its rounds swept
struct RecordedAxes {
    std::string key;                 // sky130_fd_pr__nfet_01v8_w1_l0.15
    std::string corner;
    double supply = 0;               // V
    Axes axes;
    Axes midpoints;
    int line = 0;                    // of the block's device line
    int supply_line = 0;
    int axis_lines[3] = {0, 0, 0};   // vgs, vds, vbs
};

struct AxesFile {
    std::string source;
    std::string origin;              // first line: the job and the run that wrote it
    std::vector<RecordedAxes> blocks;
    int lines = 0;

    // The block of one geometry at one corner, checked against the corner's supply and bias box.
    // Throws with the file and line when it is absent or does not fit the corner.
    const RecordedAxes& find(const Geometry& geometry, const ngspice::Corner& corner) const;
};

extern const char* const axes_origin;  // "Axes recorded by poram devices (make devices)"

std::string recorded_text(const std::string& origin, const std::vector<RecordedAxes>& blocks);

// Throws with the file and line on a garbled, truncated or falling block
AxesFile read_recorded(const std::string& text, const std::string& source);

// Values that check points keep 1 mV from: the grid, its own mid-points and those of every round before
Axes swept_values(const Axes& axes, const Axes& midpoints);

}  // namespace poram::devices
