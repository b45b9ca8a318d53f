#pragma once

#include "devices/table.h"
#include "ngspice/corner.h"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace poram::devices {

// MODELS
struct Family {
    int polarity = 1;
    bool bsim3 = false;      // reports qg, qd and qb with overlap and junction charge, and no qs
};

Family family(const std::string& model);  // throws for a model that has no sweep set-up

// Instance cards of each sky130_fd_pr geometry in a cut or slice, with m ignored
std::map<Geometry, int> list_geometries(const std::string& text, const std::string& source);

// BIAS SPACE
// Voltages as the table holds them, negated for a pFET
struct Bias {
    double vgs = 0;
    double vds = 0;
    double vbs = 0;
};

struct Axes {
    std::vector<double> vgs, vds, vbs;
    size_t points() const { return vgs.size() * vds.size() * vbs.size(); }
};

// Every node between the rails, with a tenth of the supply beyond each rail for coupling overshoot
struct Box {
    double gate_low = 0, gate_high = 0;
    double drain_high = 0;
    double bulk_low = 0, bulk_high = 0;
};

Box sweep_box(double supply);
Axes initial_axes(double supply);
std::vector<double> midpoints(const std::vector<double>& axis);

using Values = std::array<double, quantities>;

// Charge of a bias-dependent capacitance, integrated from samples over voltage and zero at 0 V
class Integral {
public:
    Integral() = default;
    Integral(std::vector<double> voltage, std::vector<double> capacitance, const std::string& name);
    double at(double voltage) const;

private:
    std::string name_;
    std::vector<double> voltage_, capacitance_, charge_;
};

// BSIM4 charges that ngspice leaves out of qg, qd, qs and qb
struct Outside {
    Integral gate_source, gate_drain, gate_bulk;   // overlap, over vgs, vgd and vgb
    Integral bulk_source, bulk_drain;              // junction, over vbs and vbd
};

// One bias point as ngspice prints it: the drain meter current, the charges of the device
// (by effective drain for BSIM4) and its internal voltages
struct Raw {
    double current = 0;
    double qg = 0, qd = 0, qs = 0, qb = 0;
    double vgs = 0, vds = 0, vbs = 0;
};

Values terminal_values(const Raw& raw, const Family& family, const Outside& outside);

// SESSIONS
struct SweepPlan {
    Axes axes;
    bool midpoints = false;          // also every interval's mid-point along each axis
    std::vector<Bias> checks;        // scattered points, either sign of vds
    bool ramps = false;              // transient charge over swing, and the model card
};

struct Swing {                       // vgs from 0 to the supply, vds = vbs = 0
    std::vector<double> vgs, intrinsic_gate, gate, threshold;
};

struct SweepResult {
    std::string ngspice;
    Table table;
    std::array<Table, 3> midpoints;  // mid-points in vgs, in vds and in vbs
    std::vector<Values> checks;
    Swing swing;
    double gate_swing = 0;           // C
    double largest_sum = 0;          // BSIM4: largest |qg + qd + qs + qb| as ngspice reports them, C
    Values gate_ramp{}, drain_ramp{};  // charge into each terminal over the ramps, table signs
    double toxe = 0, cgso = 0;       // BSIM4 model card, m and F/m
};

std::string sweep_deck(const std::string& template_text, const Geometry& geometry, const ngspice::Corner& corner, const std::string& models,
                       const SweepPlan& plan);
SweepResult read_sweep(const std::string& output, const Geometry& geometry, const ngspice::Corner& corner, const SweepPlan& plan);

}  // namespace poram::devices
