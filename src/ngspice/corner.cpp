#include "ngspice/corner.h"

#include <stdexcept>

namespace poram::ngspice {

const std::vector<Corner>& corners()
{
    static const std::vector<Corner> table = {
        {"tt_025C_1v80", "tt", 1.80, 25, "TT_1p8V_25C"},
        {"tt_025C_1v70", "tt", 1.70, 25, "TT_1p7V_25C"},
        {"tt_025C_1v90", "tt", 1.90, 25, "TT_1p9V_25C"},
        {"tt_000C_1v80", "tt", 1.80, 0, "TT_1p8V_0C"},
        {"tt_100C_1v80", "tt", 1.80, 100, "TT_1p8V_100C"},
        {"ss_025C_1v80", "ss", 1.80, 25, "SS_1p8V_25C"},
        {"ff_025C_1v80", "ff", 1.80, 25, "FF_1p8V_25C"},
        {"ss_100C_1v60", "ss", 1.60, 100, ""},
        {"ff_n40C_1v95", "ff", 1.95, -40, ""},
    };
    return table;
}

const Corner& corner(const std::string& name)
{
    for (const auto& entry : corners())
        if (entry.name == name)
            return entry;
    throw std::runtime_error("unknown corner " + name);
}

}  // namespace poram::ngspice
