#pragma once

#include "ngspice/corner.h"
#include "ngspice/error.h"
#include "netlist/cut.h"

#include <map>
#include <string>
#include <vector>

namespace poram::ngspice {

struct MacroPins {
    std::string macro;
    std::vector<std::string> ports;  // in subcircuit order
    std::string power;
    std::string ground;
    int address_bits = 0;
    int data_bits = 0;
    int mask_bits = 0;
};

MacroPins macro_pins(const std::string& macro, const std::vector<std::string>& ports);

std::string fill(std::string text, const std::map<std::string, std::string>& fields);

// Fields that every deck template shares: macro, corner, models, section, cut, temperature, supply,
// power, ground, ports (the instance's nodes) and initial (.ic of the live cells)
std::map<std::string, std::string> common_fields(const MacroPins& pins, const Corner& corner, const std::string& models, const std::string& cut,
                                                 const std::vector<netlist::StateNode>& state);
std::string format(double value);

}  // namespace poram::ngspice
