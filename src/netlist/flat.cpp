#include "netlist/flat.h"

#include <algorithm>

namespace poram::netlist {

namespace {

bool is_supply(const std::string& name)
{
    return name == "vccd1" || name == "vdd" || name == "VDD" || name == "vccd0";
}

bool is_return(const std::string& name)
{
    return name == "vssd1" || name == "gnd" || name == "GND" || name == "vssd0" || name == "0";
}

struct Flattener {
    const Netlist& netlist;
    Flat& flat;

    int new_net(const std::string& name)
    {
        flat.net_names.push_back(name);
        return static_cast<int>(flat.net_names.size()) - 1;
    }

    void expand(int block_index)
    {
        const Subckt& subckt = netlist.subckt(flat.blocks[block_index].master);
        std::string prefix = flat.blocks[block_index].path.empty() ? "" : flat.blocks[block_index].path + ".";

        auto local = [&](const std::string& node) {
            auto& nets = flat.blocks[block_index].nets;
            std::string name = node_key(node);
            auto found = nets.find(name);
            if (found != nets.end())
                return found->second;
            int id = name == "0" ? flat.ground : new_net(prefix + node);
            flat.blocks[block_index].nets[name] = id;
            return id;
        };

        for (const auto& instance : subckt.instances) {
            if (is_primitive(instance.master)) {
                Device device;
                device.name = instance.name;
                device.model = primitive_name(instance.master);
                device.block = block_index;
                for (const auto& node : instance.nodes)
                    device.nets.push_back(local(node));
                for (const auto& [key, value] : instance.params) {
                    if (key == "m")
                        device.multiplier = parse_number(value);
                    else
                        device.params.emplace_back(key, value);
                }
                flat.devices.push_back(device);
                continue;
            }
            // ngspice would scale every device inside by m and pass other parameters down; the
            // flattener does neither, so such an instance is refused rather than read wrongly
            if (!instance.params.empty())
                throw Error("instance " + prefix + instance.name + " of subcircuit " + instance.master + " has parameters (" +
                            instance.params.front().first + "=...), which the flattener does not apply");
            Block child;
            child.path = prefix + instance.name;
            child.master = instance.master;
            child.parent = block_index;
            const Subckt& master = netlist.subckt(instance.master);
            child.ports = master.ports;
            std::vector<int> bound;
            for (const auto& node : instance.nodes)
                bound.push_back(local(node));
            for (size_t i = 0; i < master.ports.size(); ++i)
                child.nets[node_key(master.ports[i])] = bound[i];
            flat.blocks.push_back(child);
            expand(static_cast<int>(flat.blocks.size()) - 1);
        }
    }
};

}  // namespace

std::string node_key(const std::string& name)
{
    std::string key = name;
    std::transform(key.begin(), key.end(), key.begin(), [](unsigned char c) { return std::tolower(c); });
    return key;
}

bool Block::has(const std::string& local) const
{
    return nets.count(node_key(local)) != 0;
}

int Block::net(const std::string& local) const
{
    auto found = nets.find(node_key(local));
    if (found == nets.end())
        throw Error("no net " + local + " in " + (path.empty() ? master : path));
    return found->second;
}

int Flat::net(int block, const std::string& local) const
{
    return blocks.at(block).net(local);
}

std::vector<int> Flat::children(int block) const
{
    std::vector<int> result;
    for (size_t i = 0; i < blocks.size(); ++i)
        if (blocks[i].parent == block)
            result.push_back(static_cast<int>(i));
    return result;
}

bool is_fet(const std::string& model)
{
    return model.find("fet") != std::string::npos;
}

bool is_pfet(const std::string& model)
{
    return model.find("pfet") != std::string::npos;
}

Flat flatten(const Netlist& netlist, const std::string& top)
{
    Flat flat;
    flat.top = top;
    const Subckt& subckt = netlist.subckt(top);
    Block root;
    root.master = top;
    root.ports = subckt.ports;
    for (const auto& port : subckt.ports) {
        flat.net_names.push_back(port);
        int id = static_cast<int>(flat.net_names.size()) - 1;
        root.nets[node_key(port)] = id;
        flat.ports.push_back(port);
        if (is_supply(port))
            flat.power = id;
        if (is_return(port))
            flat.ground = id;
    }
    if (flat.power < 0 || flat.ground < 0)
        throw Error(netlist.file + ": " + top + " has no supply or ground pin");
    flat.blocks.push_back(root);
    Flattener flattener{netlist, flat};
    flattener.expand(0);
    return flat;
}

}  // namespace poram::netlist
