#pragma once

#include "netlist/cut.h"

#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace poram::netlist {

// What the macro cut and the slice share: the target word, the live blocks and the read state.
struct CutAnalysis {
    std::vector<int> cell_of;          // owning bit cell of each block, or -1
    std::vector<int> gate_of;          // owning decoder or wordline-driver gate
    std::vector<int> column_of;        // owning precharge or column-mux cell
    std::vector<int> bit_of;           // owning sense amplifier or write driver (slice only)
    std::vector<char> live_block;
    std::vector<int> level;            // switch-level read state of the target word
    std::set<int> wordlines;           // target row of both ports and the replica wordlines
    std::set<int> word_bitlines;       // bitlines that the column mux selects for the target word
    std::set<int> active_bitlines;     // target and other word, and the replica bitlines
    std::set<int> word_cells;
    std::vector<char> kept;
    int rows = 0;
    int columns = 0;                   // array columns
    int ways = 0;                      // columns of one mux group

    bool device_live(const Device& device) const;
};

// bit < 0 keeps every data bit live; otherwise only that bit's columns, sense amplifier and write driver
CutAnalysis analyse_cut(const Flat& flat, const CutOptions& options, CutReport& report, int bit = -1);

// Device lines of a cut. Live devices keep their nets; a held device keeps its kept nets and has the
// others tied to the rail of their read-state level. Devices on the same nets with the same geometry
// are in parallel, so they merge into one line with the summed multiplier.
class Emitter {
public:
    Emitter(const Flat& flat, const CutAnalysis& analysis, CutReport& report);

    std::string& name(int net) { return names_[net]; }
    std::string net_name(int net);
    // rename, where given, places a kept net of this device on another node (a ladder section)
    void add(const Device& device, double multiplier, const std::function<std::string(int net)>& rename = {});
    void add_line(const std::string& line) { extra_ << line << "\n"; }
    std::string body();
    const std::vector<std::string>& names() const { return names_; }

private:
    const Flat& flat_;
    const CutAnalysis& analysis_;
    CutReport& report_;
    std::vector<std::string> names_;
    std::map<std::string, double> merged_;
    std::vector<std::string> order_;
    std::ostringstream extra_;
};

// Live cells of the cut get q0, qb0, q1 ... in block order; returns their start state
std::vector<StateNode> name_live_cells(const Flat& flat, const CutAnalysis& analysis, const CutOptions& options, Emitter& emitter,
                                       std::vector<std::string>& word_q);

bool starts_with(const std::string& text, const std::string& prefix);
std::string join_params(const Device& device);

}  // namespace poram::netlist
