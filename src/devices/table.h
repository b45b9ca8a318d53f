#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace poram::devices {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A device geometry of a cut: m is not part of it, and W=2 and W=2.0 are one geometry
struct Geometry {
    std::string model;       // sky130_fd_pr__nfet_01v8 ...
    double w_um = 0;
    double l_um = 0;

    std::string key() const; // sky130_fd_pr__nfet_01v8_w2_l0.15
};

bool operator<(const Geometry& a, const Geometry& b);
bool operator==(const Geometry& a, const Geometry& b);

enum Quantity { drain_current, gate_charge, drain_charge, source_charge, bulk_charge };
constexpr int quantities = 5;
const char* quantity_name(Quantity quantity);   // id qg qd qs qb

// Drain current (A) and terminal charges (C) of one geometry at one corner, over gate-source,
// drain-source and bulk-source voltage. Values are stored with vgs varying fastest, then vds, then vbs.
struct Table {
    Geometry geometry;
    std::string corner;      // tt_025C_1v80
    double supply = 0;       // V
    double temperature = 0;  // C
    std::string ngspice;     // version string of the ngspice that swept it
    std::vector<double> vgs, vds, vbs;
    std::array<std::vector<double>, quantities> values;

    size_t index(size_t gate, size_t drain, size_t bulk) const { return (bulk * vds.size() + drain) * vgs.size() + gate; }
    double at(Quantity quantity, size_t gate, size_t drain, size_t bulk) const { return values[quantity][index(gate, drain, bulk)]; }
};

// A value and its first derivatives, as Newton needs them
struct Sample {
    double value = 0;
    double d_vgs = 0;
    double d_vds = 0;
    double d_vbs = 0;
};

// Monotone cubic in vgs and in vds, linear in vbs; outside the axes the end intervals extend linearly.
// Throws when the table's axes or values are inconsistent.
Sample interpolate(const Table& table, Quantity quantity, double vgs, double vds, double vbs);

// The same at the first vds of the axis, from that row alone and without d_vds
Sample interpolate_first_row(const Table& table, Quantity quantity, double vgs, double vbs);

// The same interpolation with the table checked and its vgs slopes worked out once, for callers that
// sample one table many times
class Interpolant {
public:
    explicit Interpolant(Table table);  // throws as interpolate() does, and on any value that is not a number
    const Table& table() const { return table_; }
    Sample operator()(Quantity quantity, double vgs, double vds, double vbs) const;
    Sample first_row(Quantity quantity, double vgs, double vbs) const;  // as interpolate_first_row()

private:
    Table table_;
    std::array<std::vector<double>, quantities> vgs_slopes_;
};

// Either sign of vds. Below 0 the source and drain are exchanged: the table is read at vgd, -vds and
// vbd, the current changes sign and qd and qs trade places. Both sides are read with the parts that the
// exchange turns over taken out: the drain current's value at vds = 0, and half of qd - qs there, at the
// same vgs and vbs. gate_charge and bulk_charge are read as stored.
Sample lookup(const Table& table, Quantity quantity, double vgs, double vds, double vbs);
Sample lookup(const Interpolant& table, Quantity quantity, double vgs, double vds, double vbs);

// +1 for an nFET, -1 for a pFET. A pFET table holds negated voltages, currents and charges, so that
// it reads like an nFET table. Throws for a model that is neither.
int polarity(const std::string& model);

// TABLE FILES
struct TableRequest {
    Geometry geometry;
    std::string corner;
    double supply = 0;
    double temperature = 0;
    std::string ngspice;     // empty: any version
};

std::string table_path(const std::string& folder, const Geometry& geometry, const std::string& corner);  // FOLDER/CORNER/KEY.table
std::string table_text(const Table& table);

// Refuses a table whose header differs from the request, naming the device and corner asked for
Table read_table(const std::string& text, const std::string& source, const TableRequest& request);
Table load_table(const std::string& folder, const TableRequest& request);  // from table_path(); throws when absent

}  // namespace poram::devices
