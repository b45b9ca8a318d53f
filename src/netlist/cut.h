#pragma once

#include "netlist/flat.h"

#include <string>
#include <vector>

namespace poram::netlist {

struct CutOptions {
    int row = 0;              // target row of the bit-cell array, shared by both ports
    int column = 0;           // column address (low address bits) of the target word
    int other_column = 1;     // column address of the word that is read as the opposite value
    int held_level = 0;       // Q of every held cell, against the read of 1
    int word_level = 0;       // Q of the target word's cells at the start
};

struct StateNode {
    std::string net;          // name in the written cut
    int level = 0;            // start level
};

struct CutReport {
    int flat_devices = 0;
    int live_devices = 0;
    int live_after_merge = 0;
    int loads_before_merge = 0;
    int loads_after_merge = 0;
    int dropped_devices = 0;
    int unknown_holds = 0;    // load terminals whose read-state level was not settled (tied low)
    int live_cells = 0;
    int word_address = 0;     // the target word, as the address pins give it
    int other_address = 0;
    int address_bits = 0;
    int column_bits = 0;
};

struct Cut {
    std::string subckt;       // the .SUBCKT text, with the macro's name and ports
    std::vector<StateNode> state;
    std::vector<std::string> word_q;   // Q nets of the target word's cells, port-0 column order
    std::vector<std::pair<std::string, std::string>> net_map;  // net of the cut, hierarchical name in the kit netlist
    CutReport report;
};

Cut cut_macro(const Flat& flat, const CutOptions& options);

}  // namespace poram::netlist
