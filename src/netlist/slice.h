#pragma once

#include "netlist/cut.h"
#include "netlist/wire.h"

#include <string>
#include <vector>

namespace poram::netlist {

struct SliceOptions {
    int rows = 0;                 // N: cells on each kept column, the live one included
    int columns = 0;              // M: array cells on the target row, both live cells included
    int bit = 0;                  // data bit whose columns are read
    int row = 0;
    int column = 0;               // column address of the live word
    int other_column = 1;         // column address of the cell read the cycle before
    const WireRc* wire = nullptr; // no ladders when absent
    int sections = 8;             // held groups along each line
};

struct SliceReport {
    int macro_rows = 0;
    int macro_columns = 0;
    int column_held = 0;          // held cells on each kept array column
    int row_held = 0;             // held cells on the target row
    int replica_held = 0;         // held cells on each replica column
    int column_sections = 0;
    int row_sections = 0;
    int resistors = 0;
    int capacitors = 0;
};

struct Slice {
    std::string name;             // subcircuit name
    std::string subckt;
    std::vector<std::string> ports;
    std::vector<StateNode> state;
    std::string word_q;           // storage node of the live cell read as 1
    std::string other_q;          // storage node of the live cell read as 0 the cycle before
    CutReport cut;
    SliceReport report;
};

// Probe ports, after the macro's own inputs, the bit's two dout pins and the supplies
const std::vector<std::string>& slice_probes();  // wl_en0 wl_en1 wl0_far wl1_far bl0 br0 bl1 br1

Slice slice_macro(const Flat& flat, const SliceOptions& options);

}  // namespace poram::netlist
