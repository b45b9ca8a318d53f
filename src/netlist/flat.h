#pragma once

#include "netlist/spice.h"

#include <string>
#include <unordered_map>
#include <vector>

namespace poram::netlist {

struct Device {
    std::string name;                  // local instance name
    std::string model;                 // after primitive_name()
    std::vector<int> nets;             // drain gate source bulk for a FET
    std::vector<std::pair<std::string, std::string>> params;  // without m
    double multiplier = 1;
    int block = 0;                     // enclosing block
};

// One subcircuit instance of the flattened hierarchy; block 0 is the top.
struct Block {
    std::string path;                  // Xbank0.Xbitcell_array
    std::string master;
    int parent = -1;
    std::vector<std::string> ports;
    std::unordered_map<std::string, int> nets;  // local name, lower case, to flat net

    // SPICE node names ignore case (the kit's dff arrays name VDD what their ports call vdd)
    bool has(const std::string& local) const;
    int net(const std::string& local) const;   // throws when absent
};

std::string node_key(const std::string& name);

struct Flat {
    std::string top;
    std::vector<std::string> net_names;
    std::vector<Block> blocks;
    std::vector<Device> devices;
    std::vector<std::string> ports;    // top ports, in order
    int power = -1;                    // flat nets of the supply pins
    int ground = -1;

    int net(int block, const std::string& local) const;  // throws when absent
    std::vector<int> children(int block) const;
};

// The supply pins are found from *.PININFO (P and G), or from the names vdd/gnd.
Flat flatten(const Netlist& netlist, const std::string& top);

bool is_fet(const std::string& model);
bool is_pfet(const std::string& model);

}  // namespace poram::netlist
