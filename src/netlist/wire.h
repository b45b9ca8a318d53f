#pragma once

#include "netlist/spice.h"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace poram::netlist {

// Per-cell figures of one wordline or bitline, in ohm and farad.
struct WireLine {
    double resistance = 0.0;
    double ground = 0.0;      // gnd net and substrate as one node, as the cell's taps join them
    double gnd = 0.0;         // gnd wires alone, with the taps parted
    double substrate = 0.0;   // substrate alone, with the taps parted
    double vdd = 0.0;         // vdd wires and n-well
    double cell = 0.0;        // storage nodes
    double next = 0.0;        // same kind of line in the adjacent row or column
};

struct WireRc {
    std::string file;
    double cell_width = 0.0;  // m, wordline length of one cell
    double cell_height = 0.0; // m, bitline length of one cell
    std::map<std::string, WireLine> lines;
    std::map<std::pair<std::string, std::string>, double> couplings;  // F per cell

    const WireLine& line(const std::string& name) const;
    double coupling(const std::string& first, const std::string& second) const;  // either order
};

const std::vector<std::string>& wire_line_names();  // wl0 wl1 bl0 br0 bl1 br1

WireRc read_wire_rc(const std::string& path);

}  // namespace poram::netlist
