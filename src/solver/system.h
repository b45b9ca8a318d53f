#pragma once

#include "solver/circuit.h"

#include <Eigen/Dense>
#include <Eigen/Sparse>

#include <vector>

namespace poram::solver {

// How one Newton load treats time: the node charges enter as alpha * q(x) - history
struct Load {
    double time = 0;
    double alpha = 0;                    // 0 in the operating point
    const Eigen::VectorXd* history = nullptr;
    bool hold_initial = false;           // .ic nodes held by a stiff conductance
    double shunt = 0;                    // S from every node to ground, for gmin stepping
    double source_scale = 1;             // for source stepping
};

// Modified nodal equations of one circuit. Every load stamps the same entries in the same order, so the
// matrix pattern and its symbolic analysis are made once.
class System {
public:
    static constexpr double gmin = 1e-12;       // S
    static constexpr double initial_hold = 1e10; // S, as ngspice holds .ic nodes in the operating point

    explicit System(const Circuit& circuit);

    void load(const Eigen::VectorXd& x, const Load& how);

    const Eigen::SparseMatrix<double>& jacobian() const { return jacobian_; }
    const Eigen::VectorXd& residual() const { return residual_; }
    const Eigen::VectorXd& charge() const { return charge_; }   // node charges at the last load
    const Eigen::VectorXd& scale() const { return scale_; }     // largest current term into each row
    const std::vector<bool>& fet_terminal() const { return fet_terminal_; }
    int nodes() const { return nodes_; }

private:
    void add(int row, int column, double value);
    void stamp_fets(const Eigen::VectorXd& x, double alpha);

    const Circuit& circuit_;
    int nodes_ = 0;
    bool recording_ = true;
    std::vector<std::pair<int, int>> entries_;
    std::vector<int> slots_;
    size_t cursor_ = 0;

    Eigen::SparseMatrix<double> jacobian_;
    Eigen::VectorXd residual_, charge_, scale_;
    std::vector<bool> fet_terminal_;
};

}  // namespace poram::solver
