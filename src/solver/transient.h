#pragma once

#include "solver/circuit.h"
#include "solver/measure.h"

#include <Eigen/Dense>

#include <string>
#include <vector>

namespace poram::solver {

enum class Method { backward_euler, trapezoidal };

// Tolerances in the ngspice sense, with ngspice's defaults. The deck's .option lines are reported, never applied.
struct Settings {
    Method method = Method::trapezoidal;
    double reltol = 1e-3;
    double vntol = 1e-6;                 // V
    double abstol = 1e-12;               // A
    double chgtol = 1e-14;               // C
    double trtol = 7;                    // ngspice's overestimate factor of the truncation error
    double terminal_step = 0.5;          // V, largest change of a FET terminal in one Newton iteration
    int dc_iterations = 100;             // ngspice itl1
    int step_iterations = 10;            // ngspice itl4
    double minimum_step = 0;             // s; 0 takes ngspice's 1e-11 of the maximum step
    std::vector<std::string> probes;     // nodes and i(SOURCE) recorded besides the measured nodes
};

struct Result {
    Trace trace;
    Eigen::VectorXd operating_point, last;
    std::vector<double> delivered;       // C, charge out of each source's plus terminal
    std::vector<Figure> figures;         // one for each measure of the deck, found or not
    int steps = 0, rejected = 0, iterations = 0;
};

// DC solution at time 0 with the .ic nodes held, as ngspice does without uic
Eigen::VectorXd operating_point(const Circuit& circuit, const Settings& settings);

// Throws Error when Newton fails below the minimum step, naming the time and the node of the largest residual
Result run(const Circuit& circuit, const Settings& settings);

// The echo lines and figures as ngspice prints them
std::string report(const Circuit& circuit, const Result& result);

}  // namespace poram::solver
