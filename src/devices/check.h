#pragma once

#include "devices/sweep.h"

#include <cmath>
#include <string>
#include <vector>

namespace poram::devices {

struct Bounds {
    double current_share = 0.02;
    double current_floor = 1e-9;     // A
    double charge_share = 0.02;      // of the device's full-swing gate charge
};

// Error over its bound: 1 is exactly at the bound
double current_ratio(double table, double ngspice, const Bounds& bounds);
double charge_ratio(double table, double ngspice, double gate_swing, const Bounds& bounds);

struct Worst {
    double ratio = -1;
    Quantity quantity = drain_current;
    Bias at;
    Bias from;                       // first point of a charge pair
    double table = 0;
    double ngspice = 0;
};

struct Accuracy {
    Worst current, charge;
    size_t points = 0;
    size_t pairs = 0;
    // A check that compared nothing leaves a ratio at -1 and fails
    bool met() const { return current.ratio >= 0 && charge.ratio >= 0 && current.ratio <= 1 && charge.ratio <= 1; }
};

// Current at every point, and each terminal charge as its change from one point to the next
Accuracy check_accuracy(const Table& table, const std::vector<Bias>& points, const std::vector<Values>& ngspice, double gate_swing,
                        const Bounds& bounds);

// Current and each terminal charge at every point, through the exchange for negative vds
Accuracy check_symmetry(const Table& table, const std::vector<Bias>& points, const std::vector<Values>& ngspice, double gate_swing,
                        const Bounds& bounds);

// Charge into each terminal over the transient's gate ramp (vgs 0 to the supply at vds = vbs = 0)
// and drain ramp (vds 0 to the supply at vgs = vbs = 0), against the table's change
Accuracy check_ramps(const Table& table, const Values& gate_ramp, const Values& drain_ramp, double gate_swing, const Bounds& bounds);

// REFINEMENT
struct Refinement {
    Axes axes;
    size_t added = 0;
    double worst = 0;                // largest error over its bound at any mid-point
};

// Splits every interval whose mid-point, on any line of the other two axes, misses target times the bound
Refinement refine(const Table& table, const std::array<Table, 3>& midpoints, double gate_swing, const Bounds& bounds, double target);

// Recorded axes must need no split: every interval whose mid-point misses target times a bound fails
// the table, and nothing is refined further
struct Fit {
    size_t splits = 0;
    double worst = 0;                // largest error over its bound at any mid-point
    std::string where;               // mid-points that would be added, by axis
    bool met() const { return splits == 0; }
};

Fit check_fit(const Table& table, const std::array<Table, 3>& midpoints, double gate_swing, const Bounds& bounds, double target);

// Points drawn from a fixed seed inside the box, each coordinate at least 1 mV from every value in avoid
std::vector<Bias> random_points(const Box& box, const Axes& avoid, size_t count, unsigned long long seed);

// Negative-vds points with gate, drain and source between the rails and the bulk at its rail
std::vector<Bias> reversed_points(double supply, size_t count, unsigned long long seed);

// HAND CALCULATION
extern const Geometry hand_geometry;  // sky130_fd_pr__nfet_01v8 W = 7 um, L = 0.15 um

// Gate charge in strong inversion against Cox W L (vgs - Vt), Cox = 3.9 eps0 / toxe
struct HandCheck {
    double toxe = 0;                 // m
    double w_um = 0, l_um = 0;
    double overdrive = 0;            // V
    double oxide = 0;                // F/m2
    double hand = 0;                 // C
    double simulated = 0;            // C
    double ratio = 0;
    double tolerance = 0;
    bool met() const { return std::fabs(ratio - 1) <= tolerance; }
};

HandCheck gate_charge_by_hand(double toxe, double w_um, double l_um, double overdrive, double simulated, double tolerance);

// The intrinsic gate charge that ngspice reports, from vgs = Vt to the supply at vds = vbs = 0
HandCheck hand_check(const Swing& swing, double toxe, const Geometry& geometry, double tolerance);

}  // namespace poram::devices
