#include "netlist/state.h"

#include <numeric>

namespace poram::netlist {

namespace {

struct Groups {
    std::vector<int> parent;

    explicit Groups(size_t size) : parent(size) { std::iota(parent.begin(), parent.end(), 0); }

    int find(int x)
    {
        while (parent[x] != x) {
            parent[x] = parent[parent[x]];
            x = parent[x];
        }
        return x;
    }

    void join(int a, int b) { parent[find(a)] = find(b); }
};

}  // namespace

std::vector<int> settle(const Flat& flat, const std::map<int, int>& seeds, int max_passes)
{
    const size_t count = flat.net_names.size();
    std::vector<int> value(count, unknown);
    std::vector<char> seeded(count, 0);
    for (const auto& [net, level] : seeds) {
        value[net] = level;
        seeded[net] = 1;
    }

    for (int pass = 0; pass < max_passes; ++pass) {
        Groups groups(count);
        std::vector<std::pair<int, int>> links;  // free net, seeded net

        // CONDUCTING CHANNELS
        for (const auto& device : flat.devices) {
            if (!is_fet(device.model))
                continue;
            int gate = value[device.nets[1]];
            if (gate == unknown || gate != (is_pfet(device.model) ? 0 : 1))
                continue;
            int drain = device.nets[0];
            int source = device.nets[2];
            if (seeded[drain] && seeded[source])
                continue;
            if (seeded[drain])
                links.emplace_back(source, drain);
            else if (seeded[source])
                links.emplace_back(drain, source);
            else
                groups.join(drain, source);
        }

        // LEVELS REACHING EACH GROUP
        std::vector<int> reached(count, 0);  // bit 0: low, bit 1: high
        for (const auto& [free, fixed] : links)
            reached[groups.find(free)] |= value[fixed] == 1 ? 2 : 1;

        bool changed = false;
        for (size_t net = 0; net < count; ++net) {
            if (seeded[net])
                continue;
            int mask = reached[groups.find(static_cast<int>(net))];
            int level = mask == 1 ? 0 : mask == 2 ? 1 : unknown;
            if (level != value[net]) {
                value[net] = level;
                changed = true;
            }
        }
        if (!changed)
            break;
    }
    return value;
}

}  // namespace poram::netlist
