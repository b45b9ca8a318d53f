#pragma once

#include "netlist/flat.h"

#include <map>
#include <vector>

namespace poram::netlist {

constexpr int unknown = -1;

// Switch-level steady state. A net takes the one level that the seeded nets reach it with through
// conducting FETs; a net reached by both levels, or by none, stays unknown. Seeded nets keep their
// seeds and do not conduct a level through themselves to other nets.
std::vector<int> settle(const Flat& flat, const std::map<int, int>& seeds, int max_passes = 200);

}  // namespace poram::netlist
