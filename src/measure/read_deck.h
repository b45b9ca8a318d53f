#pragma once

#include "netlist/cut.h"
#include "ngspice/deck.h"

#include <map>
#include <string>
#include <vector>

namespace poram::measure {

using Error = ngspice::Error;  // one type for the failures of a deck, its session and its reading

struct Thresholds {           // fractions of the supply, from the shipped Liberty header
    double input_rise = 0.5;
    double input_fall = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double slew_lower = 0.1;
    double slew_upper = 0.9;
};

// What a port does in one clock cycle. The target word stores ones and the other word of the row zeros.
// A masked write addresses the target word with zeros on din and every mask bit low, so the drivers
// stay off and the word keeps its ones.
enum class Operation { idle, read_one, read_zero, write_one, write_zero, masked_write };

struct Cycle {
    Operation port0 = Operation::idle;
    Operation port1 = Operation::idle;
};

// A read of 1 and what preceded it: this port's previous cycle, the other port in the same cycle,
// and "_after_" with the other port's previous cycle where the other port reads in this cycle or wrote
// in the previous one, unless that cycle is of the same kind as this port's. A write of port 0 that leaves
// dout0 high (ones written, or a masked write over stored ones) is a history too, named by the write,
// the other port, and port 0's previous and next cycles. It has no read rise, so only its return to 0
// is measured.
struct History {
    int port = 0;
    int cycle = 0;             // 1 for the cycle of the first rising edge
    std::string name;          // zero_idle, one_other ... masked_idle_after_zero_then_one
    bool write = false;        // the return to 0 after a write, with no rise
};

// The characterisation sequence: every history that can precede a read of 1 on either port, and the
// writes of port 0 after which dout0 returns to 0
const std::vector<Cycle>& read_sequence();

// Reads of 1 and writes that leave dout0 high, in cycle order. Each must be followed by a selected
// cycle on its port (a deselected cycle does not precharge, so dout would not return to 0), and no
// two histories of a port may share a name.
std::vector<History> histories(const std::vector<Cycle>& cycles);

// A short sequence from a fresh start that reaches some of the slowest read histories by another
// stimulus than read_sequence(): ones written, both ports read 0, then 1 (each port's zero_same, which
// sets most of port 0's cell_rise at ss_100C_1v60), a write of zeros, a read of 1 on both (port 0's
// write_zero_same_after_idle, which sets some of it), and port 1 alone reads 0 and 1 with port 0
// deselected. Every history is one of read_sequence()'s.
const std::vector<Cycle>& fresh_sequence();

// Both ports read the target word in one cycle: after a read of 0, after a read of 1 and after a
// deselected cycle. The sense amplifier's kickback dips dout at loads that move with these histories,
// so the bench runs them between the grid loads where the rise slews climb steeply.
const std::vector<Cycle>& same_word_sequence();

// Each port reads the target word alone after its read of 1 (and port 1 after a deselected cycle),
// port 0 reads it after a masked write and after a write of ones while port 1 reads it after a
// deselected cycle, and both read it after a read of 1, and port 0 after its read of 1 with port 1
// after its read of 0. At ss_100C_1v60 and a step of 10 ps these reads' rise slews jump where the
// kickback's dip meets 90 percent of the supply, at loads from 9.0 to 12.75 fF that move with the
// history, and a step of 50 ps smooths the jumps, so the bench runs them at 10 ps.
const std::vector<Cycle>& dip_sequence();

// Reads of 0 in a sequence, in cycle order: dout must stay low in each
struct ZeroRead {
    int port = 0;
    int cycle = 0;
};

std::vector<ZeroRead> zero_reads(const std::vector<Cycle>& cycles);

struct ReadPlan {
    std::string models;        // sky130.lib.spice
    std::string cut_file;
    ngspice::Corner corner;
    Thresholds thresholds;
    double period_ns = 8;
    double high_ns = 4;
    double input_ramp_ns = 0.05;
    std::vector<Cycle> cycles = read_sequence();
    std::vector<double> slews_ns;        // one transient each
    std::vector<double> bit_loads_pf;    // load of data bit k on both ports
    int word_address = 0;
    int other_address = 0;
    std::vector<netlist::StateNode> state;
    int clock_edges = 0;                 // the clock stops low after this many rising edges (0: it runs on)
    double stop_ns = 0;                  // end of the transient (0: one period after the last cycle)
    double max_step_ns = 0.05;
    bool usage_marks = false;            // elapsed time at the start and around each transient (ngspice/runner.h)
    // Bench form: each measure is named with its run's suffix, and the write peaks are left out
    std::vector<std::string> run_names;
};

// Arcs of one bit after one history; the rise stays 0 after a write
struct BitArcs {
    double rise_delay_ns = 0;        // falling clock to dout rising, read of 1
    double rise_transition_ns = 0;
    double fall_delay_ns = 0;        // rising clock of the next selected cycle to dout returning to 0
    double fall_transition_ns = 0;
};

struct ReadResult {
    std::vector<History> histories;
    // [slew][history][bit]
    std::vector<std::vector<std::vector<BitArcs>>> arcs;
    double zero_peak_v = 0;          // highest dout of any read of 0
    double write_one_peak_v = 0;     // highest dout0 in the low phase of a write of ones, of zeros and
    double write_zero_peak_v = 0;    // of a masked write (characterisation form only)
    double masked_write_peak_v = 0;
};

std::string read_deck(const std::string& deck_template, const ngspice::MacroPins& pins, const ReadPlan& plan);

// Sources of the clocks, selects, addresses, write enable, data and mask over the plan's cycles
std::string stimulus(const ngspice::MacroPins& pins, const ReadPlan& plan);
ReadResult parse_read(const std::string& output, const ngspice::MacroPins& pins, const ReadPlan& plan, const std::string& deck);

// Deselected cycles after a read of 1 on both ports: nothing precharges, so dout holds the 1 until
// leakage pulls the sense amplifier over. The plan's cycles are hold_sequence(n) and it has one slew;
// its clock may stop after the deselected cycles and its transient run on (clock_edges, stop_ns).
std::vector<Cycle> hold_sequence(int deselected_cycles);

struct Hold {
    double held_ns = 0;              // rising edge of the first deselected cycle to dout at its fall threshold
    bool fell = false;               // false: never below the threshold, held_ns is the whole window
    double lowest_v = 0;             // lowest dout of the port over the window
};

struct HoldResult {
    std::vector<Hold> ports;
    double write_one_peak_v = 0;     // the write of ones before the read, as in ReadResult
    double write_zero_peak_v = 0;
};

std::string hold_deck(const std::string& deck_template, const ngspice::MacroPins& pins, const ReadPlan& plan);
HoldResult parse_hold(const std::string& output, const ngspice::MacroPins& pins, const ReadPlan& plan, const std::string& deck);

// "name = value" lines of an ngspice log, grouped by the "poram run N" echo before them.
std::vector<std::map<std::string, std::string>> measured_runs(const std::string& output);

}  // namespace poram::measure
