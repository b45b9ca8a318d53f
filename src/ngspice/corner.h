#pragma once

#include <string>
#include <vector>

namespace poram::ngspice {

struct Corner {
    std::string name;          // tt_025C_1v80
    std::string section;       // tt, ss, ff of sky130.lib.spice
    double supply = 0;
    double temperature = 0;
    std::string kit_suffix;    // shipped Liberty of the same corner, or empty
};

const std::vector<Corner>& corners();
const Corner& corner(const std::string& name);  // throws on an unknown name

}  // namespace poram::ngspice
