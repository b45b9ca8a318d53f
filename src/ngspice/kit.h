#pragma once

#include "ngspice/corner.h"

#include <string>

namespace poram::ngspice {

struct Paths {
    std::string netlist;
    std::string kit_tt_liberty;
    std::string lef;
    std::string models;
    std::string spiceinit;
};

Paths kit_paths(const std::string& pdk_root, const std::string& macro);
std::string kit_liberty(const std::string& pdk_root, const std::string& macro, const Corner& corner);  // empty when not shipped

}  // namespace poram::ngspice
