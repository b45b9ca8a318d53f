#pragma once

#include "liberty/liberty.h"
#include "measure/capacitance.h"
#include "measure/read_deck.h"
#include "netlist/cut.h"

#include <map>
#include <string>
#include <vector>

namespace poram::measure {

struct Setup {
    std::string pdk_root;
    std::string macro;
    std::string out;                     // build folder of this macro
    std::string decks;                   // folder of the deck templates
    int row = 0;
    int column = 0;
    int other_column = 1;
    int workers = 0;                     // 0: from cores and free memory
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;        // one per data bit at most; bit k takes loads_pf[k % size]
    std::map<std::string, std::vector<double>> corner_loads_pf;  // a corner's own load index, in place of loads_pf
    std::map<std::string, std::vector<double>> corner_slews_ns;  // a corner's own slew index, in place of slews_ns
    double period_ns = 16;               // the return to 0 at the largest load ends about 9 ns after the rising edge at ss_100C_1v60
    double high_ns = 10;
    // Hold deck: deselected cycles after a read of 1 with the clock running, then the clock stopped
    // low until the end; its steps may be long, because only leakage moves
    std::vector<std::string> hold_corners;
    int hold_cycles = 8;
    double hold_stop_ns = 60000;         // 1.5 times the longest hold at ss_100C_1v60 (40.3 us, dout1)
    double hold_max_step_ns = 20;
};

Thresholds header_thresholds(const liberty::Header& header);

using Grid = std::vector<std::vector<double>>;  // [slew][load]

// The dout tables of one port after one history, each entry from the worst bit on that load
struct HistoryTables {
    std::string name;
    Grid rise_delay, rise_transition, fall_delay, fall_transition;
    bool write = false;                  // a write of port 0: the return to 0 only, the rise grids empty
};

// Measured figures of one corner, cached as text in the run folder.
struct Measured {
    std::string corner;
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
    std::vector<std::vector<HistoryTables>> histories;   // [port][history], in the order of the read sequence
    std::map<std::string, double> capacitance_pf;        // per pin
    double bit_spread_ns = 0;            // largest difference between bits on the same load
    double zero_peak_v = 0;              // highest dout of any read of 0
};

// A dout figure as the library writes it: the rise from the slowest history, the return to 0 from the
// fastest, because the return ends valid data and a hold check downstream must see the earliest.
struct ArcFigure {
    const char* name;                    // rise_delay ...
    const char* timing_type;             // falling_edge, rising_edge
    const char* table;                   // cell_rise ...
    Grid HistoryTables::*grid;
    bool largest;
};

const std::vector<ArcFigure>& arc_figures();

// A write has no read rise, so it takes part in the return to 0 only
bool takes_part(const HistoryTables& history, Grid HistoryTables::*grid);

// The measured histories of each port must be the sequence's, in its order and of its kind
void match_sequence(const Measured& measured, const std::vector<History>& sequence, const std::string& source);

// One written table and the history that set each of its entries, over the histories that take part
struct Selected {
    Grid values;
    std::vector<std::vector<std::string>> history;
};

Selected select_history(const std::vector<HistoryTables>& histories, const ArcFigure& figure);

// The history whose own table of a figure, interpolated at a point, is the largest (or the smallest) there
std::string setting_history(const std::vector<HistoryTables>& histories, Grid HistoryTables::*grid, bool largest, const std::vector<double>& slews_ns,
                            const std::vector<double>& loads_pf, double slew_ns, double load_pf);

struct SessionUsage {
    std::string name;
    int points = 0;
    double seconds = 0;
    double peak_mb = 0;
    double setup_seconds = -1;           // ngspice start to the first analysis; the rest of the session
    double transient_seconds = -1;       // after the transients reads the measures and quits
};

struct CornerRun {
    Measured measured;
    HoldResult hold;                     // deselected cycles after a read of 1, where the hold deck ran
    double write_one_peak_v = 0;         // highest dout0 while ones are written, zeros are written and
    double write_zero_peak_v = 0;        // the write is masked, in the read decks
    double masked_write_peak_v = 0;
    std::vector<SessionUsage> sessions;
    double seconds = 0;                  // the whole run, which every corner shares
    double period_ns = 0;                // clock of the read decks
    double high_ns = 0;
};

// A short text report of a characterisation run: the cut, every session's time and memory, the dout tables
std::string run_report(const Setup& setup, const std::vector<CornerRun>& runs, const std::string& cut_summary);

// Bit k carries load k % loads. Within a history the rise takes the slowest bit on a load and the
// return to 0 the fastest. A write history gets the return to 0 only.
Measured worst_bits(const ReadResult& result, const std::vector<double>& slews_ns, const std::vector<double>& loads_pf);

std::string write_measured(const Measured& measured);
Measured read_measured(const std::string& text, const std::string& source);

// Cut, decks, ngspice runs of every corner in one queue; writes OUT/cut.sp, OUT/CORNER/runs/... and
// OUT/CORNER/measured.txt
std::vector<CornerRun> characterise(const Setup& setup, const std::vector<ngspice::Corner>& corners);
std::string write_cut(const Setup& setup);

// The macro cut of the setup's row and columns, with the macro's pins
struct CutFiles {
    netlist::Cut cut;
    ngspice::MacroPins pins;
};

CutFiles make_cut(const Setup& setup);

liberty::Model build_model(const Setup& setup, const ngspice::Corner& corner, const Measured& measured);

}  // namespace poram::measure
