#pragma once

#include "devices/table.h"
#include "solver/deck.h"

#include <map>
#include <memory>
#include <string>
#include <unordered_map>
#include <vector>

namespace poram::solver {

struct Corner {
    std::string name;                    // tt_025C_1v80
    double supply = 0;                   // V
    double temperature = 0;              // C
};

// Device tables of one corner. find() gives nullptr for a table that does not exist.
class Tables {
public:
    virtual ~Tables() = default;
    virtual std::shared_ptr<const devices::Interpolant> find(const devices::Geometry& geometry, const Corner& corner) = 0;
    virtual std::string where() const = 0;  // named in the error for a missing table
    std::string command(const std::string& keys, const Corner& corner) const;  // the poram devices run that makes them

protected:
    std::string folder_ = "FOLDER", macro_ = "MACRO";
};

// Tables swept by poram devices into FOLDER/CORNER/KEY.table
class FolderTables : public Tables {
public:
    FolderTables(std::string folder, std::string macro);
    std::shared_ptr<const devices::Interpolant> find(const devices::Geometry& geometry, const Corner& corner) override;
    std::string where() const override { return folder_; }

private:
    std::map<std::string, std::shared_ptr<const devices::Interpolant>> loaded_;
};

// Tables made in memory, keyed by geometry and corner
class MemoryTables : public Tables {
public:
    void add(const devices::Table& table);
    std::shared_ptr<const devices::Interpolant> find(const devices::Geometry& geometry, const Corner& corner) override;
    std::string where() const override { return "the tables given in memory"; }

private:
    std::map<std::string, std::shared_ptr<const devices::Interpolant>> tables_;
};

// CIRCUIT ELEMENTS
// Node -1 is ground; unknowns are the node voltages, then one current for each voltage source.
struct Fet {
    std::string name;                    // flat path
    int drain = -1, gate = -1, source = -1, bulk = -1;
    double multiplier = 1;
    int polarity = 1;                    // -1 for a pFET, whose table is stored mirrored
    std::shared_ptr<const devices::Interpolant> table;
};

struct Resistor {
    int a = -1, b = -1;
    double conductance = 0;
};

struct Capacitor {
    int a = -1, b = -1;
    double capacitance = 0;
};

struct VoltageSource {
    std::string name;
    int plus = -1, minus = -1;
    Waveform wave;
    bool follows = false;                // a B source: v(plus) - v(minus) = v(control_plus) - v(control_minus)
    int control_plus = -1, control_minus = -1;
};

struct Circuit {
    Corner corner;
    std::string deck;
    std::vector<std::string> nodes;      // names as written, hierarchy joined with '.'
    std::unordered_map<std::string, int> index;  // lower-case name to node
    std::vector<Fet> fets;
    std::vector<Resistor> resistors;
    std::vector<Capacitor> capacitors;
    std::vector<VoltageSource> sources;
    std::vector<std::pair<int, double>> initial;  // .ic node and V
    std::vector<double> breakpoints;     // source corners in (0, stop], with stop
    Tran tran;
    std::vector<Measure> measures;
    std::vector<std::string> options, echoes;

    int unknowns() const { return static_cast<int>(nodes.size() + sources.size()); }
    int node(const std::string& name) const;      // throws naming the node; -1 for ground
    std::string name_of(int unknown) const;        // node name or the source's current
};

// Checks the deck's temperature against the corner and every node for a DC path
Circuit build(const Deck& deck, const Corner& corner, Tables& tables);

}  // namespace poram::solver
