#pragma once

#include "measure/bench.h"
#include "measure/flow.h"
#include "netlist/slice.h"

#include <string>
#include <vector>

namespace poram::measure {

// The slice reads the other cell (0) on both ports, then the live cell (1) on both ports, then the
// other cell again; a first deselected cycle precharges
const std::vector<Cycle>& slice_sequence();
constexpr int slice_read_cycle = 3;

struct SlicePlan {
    std::string models;
    ngspice::Corner corner;
    Thresholds thresholds;
    double period_ns = 16;
    double high_ns = 10;
    double slew_ns = 0.04;
    double load_pf = 0.012;
    double max_step_ns = 0.05;
    int word_address = 0;
    int other_address = 0;
};

struct SliceFigures {
    double wordline_delay_ns = 0;    // wl_en0 to the far end of wl0, both at 50 percent
    double bitline_swing_ns = 0;     // far end of wl0 at 50 percent to bl0 - br0 at 10 percent of the supply
    double clk_to_dout_ns = 0;       // falling clk0 to dout0 rising, after a read of 0
    double clk_to_dout1_ns = 0;      // the same on port 1, which reads the row in the same cycle
    double zero_peak_v = 0;          // highest dout of either port in the reads of 0
    std::vector<std::string> flipped;  // live cell nodes that left their stored value
    std::vector<std::string> problems; // wrong reads, flips and figures that did not trigger
};

// A deck of the slice. The run form measures every figure, the reads of 0 and the live cells' stored
// values; the bench form (signoff) measures only the figures named, so that no measure of it can fail
// on a slice that is known to read wrongly.
std::string slice_deck(const std::string& deck_template, const netlist::Slice& slice, const std::string& subckt, const SlicePlan& plan, int bit,
                       const std::vector<std::string>& bench_figures = {});
SliceFigures parse_slice(const std::string& output, const netlist::Slice& slice, const SlicePlan& plan, const std::string& deck);

struct SliceSize {
    int rows = 0;
    int columns = 0;
};

struct SliceSetup {
    Setup macro;                     // kit paths, decks and workers
    std::vector<SliceSize> sizes;
    std::string wire_file;
    int bit = 0;
    double slew_ns = 0.04;
    double load_pf = 0.012;
    SliceSize reference = {128, 64}; // compared without wire RC against the macro cut
};

// Runs every size with wire RC at each corner, and the reference size without wire RC beside the
// macro cut under the same stimulus; writes the report and returns the failures (wrong reads, flips)
std::vector<std::string> run_slices(const SliceSetup& setup, const std::vector<std::string>& corners, const std::string& report_path,
                                    const std::string& command_line);

// Figures recorded in a slice report for one corner, size and wire form; a figure that the run could
// not measure is NaN and the run's findings are in problems
SliceFigures recorded_figures(const std::string& report_text, const std::string& report_path, const std::string& corner, int rows, int columns,
                              bool wire);

// The pass-gate bench: the reference size with wire RC at each corner, with rows within 5 percent or
// 2 ps of its recorded bitline swing time and clk-to-dout. Where the recorded slice with wire RC read
// wrongly, clk-to-dout is held on the reference size without wire RC instead.
SignoffBench slice_bench(const SliceSetup& setup, const std::vector<std::string>& corners, const std::string& recorded_path,
                         const std::string& folder);

}  // namespace poram::measure
