#include "ngspice/kit.h"

#include <filesystem>

namespace poram::ngspice {

Paths kit_paths(const std::string& pdk_root, const std::string& macro)
{
    std::string base = pdk_root + "/sky130A/libs.ref/sky130_sram_macros/";
    Paths paths;
    paths.netlist = base + "spice/" + macro + ".spice";
    paths.kit_tt_liberty = base + "lib/" + macro + "_TT_1p8V_25C.lib";
    paths.lef = base + "lef/" + macro + ".lef";
    paths.models = pdk_root + "/sky130A/libs.tech/combined/sky130.lib.spice";
    paths.spiceinit = pdk_root + "/sky130A/libs.tech/combined/spinit";
    return paths;
}

std::string kit_liberty(const std::string& pdk_root, const std::string& macro, const Corner& corner)
{
    if (corner.kit_suffix.empty())
        return "";
    std::string path = pdk_root + "/sky130A/libs.ref/sky130_sram_macros/lib/" + macro + "_" + corner.kit_suffix + ".lib";
    return std::filesystem::exists(path) ? path : "";
}

}  // namespace poram::ngspice
