#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace poram::liberty {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// "source:line: message"
Error error_at(const std::string& source, int line, const std::string& message);

// GENERAL GROUP PARSER
struct Word {
    std::string text;                         // quotes removed
    int line = 0;
};

struct Attribute {
    std::string name;
    bool complex = false;                     // name(a, b); rather than name : value ;
    std::vector<Word> values;
    int line = 0;
};

struct Group {
    std::string type;                         // library, cell, pin, timing ...
    std::vector<Word> names;
    int line = 0;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;

    const Attribute* attribute(const std::string& name) const;
    const Group* group(const std::string& type) const;
};

// The top-level statements become the children of an unnamed root group.
Group parse_text(const std::string& text, const std::string& source);
Group parse_file(const std::string& path);

// HEADER OF A SHIPPED LIBRARY
struct Header {
    std::string library_name;
    std::string time_unit;                    // "1ns"
    std::string voltage_unit;
    std::string current_unit;
    std::string resistance_unit;
    std::string leakage_power_unit;
    std::string pulling_resistance_unit;
    double capacitive_load_scale = 0;         // capacitive_load_unit(1, pF)
    std::string capacitive_load_name;         // "pF" or "ff"
    std::string operating_conditions;         // "OC"
    double process = 0;
    double voltage = 0;
    double temperature = 0;
    double nom_process = 0;
    double nom_voltage = 0;
    double nom_temperature = 0;
    std::map<std::string, double> thresholds; // input_threshold_pct_rise ... slew_upper_threshold_pct_fall
    std::vector<std::pair<std::string, double>> voltage_map;

    double threshold(const std::string& key) const;
    // seconds per time unit, farads per capacitance unit
    double time_scale() const;
    double capacitance_scale() const;
};

// input_threshold_pct_fall ... slew_upper_threshold_pct_rise, in the order a library lists them
const std::vector<std::string>& threshold_keys();

Header read_header(const std::string& path);

// TABLES AND ARCS
struct Table {
    std::string name;                         // cell_rise, rise_transition, rise_constraint ...
    std::string template_name;
    std::vector<double> index_1;              // slew, in library time units
    std::vector<double> index_2;              // load, in library capacitance units
    std::vector<std::vector<double>> values;  // values[i1][i2]

    // Bilinear inside the grid, linear extrapolation outside it.
    double at(double x1, double x2) const;
};

struct Arc {
    std::string pin;                          // "dout0" for a bus, or the pin's own name
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::vector<Table> tables;

    const Table* table(const std::string& name) const;
};

struct Library {
    Header header;
    std::string cell;
    double area = 0;
    std::vector<Arc> arcs;
    std::map<std::string, double> capacitance; // pin or bus name to capacitance, library units
};

Library read_library(const std::string& path);

// The table in ns and pF, converted by its own library's header
Table in_ns_pf(const Table& table, const Header& header);

// One table of an arc, in ns and pF; throws when the library has no such table
Table arc_table_ns_pf(const Library& library, const std::string& pin, const std::string& timing_type, const std::string& table_name);

// LIBRARY WRITTEN FROM MEASUREMENTS
struct BusType {
    std::string name;
    int width = 0;
    int from = 0;
    int to = 0;
};

struct InputPin {
    std::string name;                         // bus or pin name
    std::string bus_type;                     // empty for a single pin
    double capacitance_pf = 0;
    bool clock = false;
    std::string memory_write_address;         // din bus: its address bus
    std::string memory_write_clock;
    double max_transition_ns = 0;             // 0: not written
};

struct OutputArc {
    std::string related_pin;
    std::string timing_type;                  // falling_edge or rising_edge
    std::string timing_sense;                 // non_unate
    std::string delay_name;                   // cell_rise or cell_fall
    std::string transition_name;              // rise_transition or fall_transition
    std::vector<std::vector<double>> delay_ns;
    std::vector<std::vector<double>> transition_ns;
};

struct OutputPin {
    std::string name;
    std::string bus_type;
    std::string memory_read_address;
    double max_capacitance_pf = 0;
    double min_capacitance_pf = 0;
    std::vector<OutputArc> arcs;
};

struct PgPin {
    std::string name;
    std::string voltage_name;
    std::string pg_type;
};

struct Model {
    Header header;                            // copied from the shipped file of the macro
    std::string library_name;
    std::string cell;
    double area = 0;
    int address_width = 0;
    int word_width = 0;
    std::vector<double> slew_index_ns;
    std::vector<double> load_index_pf;
    std::vector<BusType> bus_types;
    std::vector<PgPin> pg_pins;
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
};

std::string write_library(const Model& model);

}  // namespace poram::liberty
