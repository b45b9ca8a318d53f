#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace poram::netlist {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Instance {
    std::string name;
    std::vector<std::string> nodes;
    std::string master;
    std::vector<std::pair<std::string, std::string>> params;
    int line = 0;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::map<std::string, char> pin_info;  // *.PININFO direction: I O B P G
    std::vector<Instance> instances;
    int line = 0;
};

struct Netlist {
    std::string file;
    std::map<std::string, Subckt> subckts;
    std::vector<std::string> order;        // definition order

    const Subckt& subckt(const std::string& name) const;
    bool has(const std::string& name) const { return subckts.count(name) != 0; }
};

// Device models of sky130_fd_pr that the kit's model library defines.
bool is_primitive(const std::string& master);

// The old name that sram_1rw1r_32_256_8_sky130 uses, mapped to the one ngspice loads.
std::string primitive_name(const std::string& master);

Netlist read_spice(const std::string& path);
Netlist parse_spice(const std::string& text, const std::string& file);

double parse_number(const std::string& text);  // SPICE suffixes; throws on garbage

}  // namespace poram::netlist
