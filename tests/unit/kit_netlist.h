#pragma once

#include "netlist/flat.h"
#include "netlist/spice.h"

#include <cstdlib>
#include <string>

namespace poram::netlist {

inline const std::string& kit_macro()
{
    static const std::string macro = "sky130_sram_1kbyte_1rw1r_8x1024_8";
    return macro;
}

// Read and flattened once for the whole test binary
inline const Netlist& kit_netlist()
{
    static const Netlist netlist = [] {
        const char* root = std::getenv("PDK_ROOT");
        if (!root)
            throw Error("PDK_ROOT is not set");
        return read_spice(std::string(root) + "/sky130A/libs.ref/sky130_sram_macros/spice/" + kit_macro() + ".spice");
    }();
    return netlist;
}

inline const Flat& kit_flat()
{
    static const Flat flat = flatten(kit_netlist(), kit_macro());
    return flat;
}

}  // namespace poram::netlist
