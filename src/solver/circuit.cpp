#include "solver/circuit.h"

#include "netlist/flat.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <numeric>
#include <set>

namespace poram::solver {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string table_key(const devices::Geometry& geometry, const Corner& corner)
{
    return corner.name + "/" + geometry.key();
}

const std::set<std::string>& fet_models()
{
    static const std::set<std::string> models = {
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__special_nfet_01v8",
        "sky130_fd_pr__special_nfet_latch", "sky130_fd_pr__special_pfet_latch"};
    return models;
}

// Flat nets become nodes only when an element touches them, so the top's spare pins do not float
class Builder {
public:
    Builder(const Deck& deck, Circuit& circuit) : circuit_(circuit), file_(deck.file)
    {
        try {
            flat_ = netlist::flatten(deck.netlist, Deck::top());
        } catch (const netlist::Error& error) {
            throw Error(error.what());
        }
        node_of_net_.assign(flat_.net_names.size(), -2);
    }

    const netlist::Flat& flat() const { return flat_; }

    int net_node(int net)
    {
        if (net == flat_.ground)
            return -1;
        if (net >= static_cast<int>(node_of_net_.size()))
            node_of_net_.resize(net + 1, -2);
        if (node_of_net_[net] == -2) {
            node_of_net_[net] = static_cast<int>(circuit_.nodes.size());
            circuit_.nodes.push_back(flat_.net_names[net]);
            circuit_.index[lower(flat_.net_names[net])] = node_of_net_[net];
        }
        return node_of_net_[net];
    }

    // A local name of a block, made a new net when no instance used it
    int local_node(int block, const std::string& name)
    {
        const std::string key = netlist::node_key(name);
        if (key == "0" || (block == 0 && key == "gnd"))
            return -1;
        if (block == 0 && hierarchical(key))
            return net_node(instance_net(name));
        netlist::Block& owner = flat_.blocks[block];
        if (!owner.has(key)) {
            flat_.net_names.push_back(owner.path.empty() ? name : owner.path + "." + name);
            owner.nets[key] = static_cast<int>(flat_.net_names.size()) - 1;
        }
        return net_node(owner.net(key));
    }

    // A node of the top named by .ic, which must exist already
    int named_node(const std::string& name)
    {
        const std::string key = netlist::node_key(name);
        if (key == "0" || key == "gnd")
            return -1;
        if (hierarchical(key))
            return net_node(instance_net(name));
        if (!flat_.blocks[0].has(key))
            throw Error(file_ + ": no node " + name);
        return net_node(flat_.blocks[0].net(key));
    }

    void add(const Element& element, int block)
    {
        std::vector<int> nodes;
        for (const auto& name : element.nodes)
            nodes.push_back(local_node(block, name));
        if (element.kind == 'r')
            circuit_.resistors.push_back({nodes[0], nodes[1], 1 / element.value});
        else if (element.kind == 'c')
            circuit_.capacitors.push_back({nodes[0], nodes[1], element.value});
        else {
            VoltageSource source;
            source.name = element.name;
            source.plus = nodes[0];
            source.minus = nodes[1];
            source.wave = element.wave;
            if (element.kind == 'b') {
                source.follows = true;
                source.control_plus = nodes[2];
                source.control_minus = nodes[3];
            }
            circuit_.sources.push_back(source);
        }
    }

private:
    // A name of the top with a dot after an instance name (xsense.dint) reaches into that instance, whatever
    // its case, as in ngspice. It must never become a net of the top, whose key would shadow the instance's net.
    static bool hierarchical(const std::string& key)
    {
        return key.size() > 2 && key[0] == 'x' && key.find('.') != std::string::npos;
    }

    int instance_net(const std::string& name)
    {
        const std::string key = netlist::node_key(name);
        const size_t dot = key.rfind('.');
        const std::string path = key.substr(0, dot), local = key.substr(dot + 1);
        for (const netlist::Block& block : flat_.blocks) {
            if (block.path.empty() || netlist::node_key(block.path) != path)
                continue;
            if (local.empty() || !block.has(local))
                throw Error(file_ + ": no node " + name + ", as " + block.path + " (" + block.master + ") has no net " + local);
            return block.net(local);
        }
        throw Error(file_ + ": no node " + name + ", as no subcircuit instance is named " + name.substr(0, dot));
    }

    Circuit& circuit_;
    std::string file_;
    netlist::Flat flat_;
    std::vector<int> node_of_net_;
};

double parameter(const netlist::Device& device, const std::string& key, const std::string& path)
{
    for (const auto& [name, value] : device.params)
        if (name == key)
            return netlist::parse_number(value);
    throw Error(path + ": " + device.model + " without " + key);
}

// Union of nodes joined by a DC path; ground is node -1, kept as the last slot
class Joined {
public:
    explicit Joined(int nodes) : parent_(nodes + 1) { std::iota(parent_.begin(), parent_.end(), 0); }
    int root(int node)
    {
        int slot = node < 0 ? static_cast<int>(parent_.size()) - 1 : node;
        while (parent_[slot] != slot)
            slot = parent_[slot] = parent_[parent_[slot]];
        return slot;
    }
    void join(int a, int b) { parent_[root(a)] = root(b); }

private:
    std::vector<int> parent_;
};

void check_paths(const Circuit& circuit)
{
    Joined joined(static_cast<int>(circuit.nodes.size()));
    for (const auto& fet : circuit.fets) {
        joined.join(fet.drain, fet.source);
        joined.join(fet.drain, fet.bulk);
    }
    for (const auto& resistor : circuit.resistors)
        joined.join(resistor.a, resistor.b);
    for (const auto& source : circuit.sources)
        joined.join(source.plus, source.minus);
    for (const auto& [node, level] : circuit.initial)
        joined.join(node, -1);
    std::vector<std::string> floating;
    for (size_t node = 0; node < circuit.nodes.size(); ++node)
        if (joined.root(static_cast<int>(node)) != joined.root(-1))
            floating.push_back(circuit.nodes[node]);
    if (floating.empty())
        return;
    std::string names;
    for (size_t i = 0; i < floating.size() && i < 8; ++i)
        names += (i ? ", " : "") + floating[i];
    if (floating.size() > 8)
        names += " and " + std::to_string(floating.size() - 8) + " more";
    throw Error(circuit.deck + ": no DC path to ground from node " + names);
}

}  // namespace

std::shared_ptr<const devices::Interpolant> FolderTables::find(const devices::Geometry& geometry, const Corner& corner)
{
    const std::string key = table_key(geometry, corner);
    const auto found = loaded_.find(key);
    if (found != loaded_.end())
        return found->second;
    if (!std::filesystem::exists(devices::table_path(folder_, geometry, corner.name)))
        return nullptr;
    devices::TableRequest request{geometry, corner.name, corner.supply, corner.temperature, ""};
    try {
        auto table = std::make_shared<const devices::Interpolant>(devices::load_table(folder_, request));
        return loaded_[key] = table;
    } catch (const devices::Error& error) {
        throw Error(error.what());
    }
}

FolderTables::FolderTables(std::string folder, std::string macro)
{
    folder_ = std::move(folder);
    if (!macro.empty())
        macro_ = std::move(macro);
}

std::string Tables::command(const std::string& keys, const Corner& corner) const
{
    return "poram devices " + macro_ + " " + corner.name + " --out " + folder_ + " --report FILE --geometries " + keys;
}

void MemoryTables::add(const devices::Table& table)
{
    const Corner corner{table.corner, table.supply, table.temperature};
    tables_[table_key(table.geometry, corner)] = std::make_shared<const devices::Interpolant>(table);
}

std::shared_ptr<const devices::Interpolant> MemoryTables::find(const devices::Geometry& geometry, const Corner& corner)
{
    const auto found = tables_.find(table_key(geometry, corner));
    if (found == tables_.end())
        return nullptr;
    const devices::Table& table = found->second->table();
    if (std::fabs(table.supply - corner.supply) > 1e-9 || std::fabs(table.temperature - corner.temperature) > 1e-9)
        throw Error(geometry.key() + " at " + corner.name + ": the table's supply or temperature differs from the corner");
    return found->second;
}

int Circuit::node(const std::string& name) const
{
    const std::string key = lower(name);
    if (key == "0" || key == "gnd")
        return -1;
    const auto found = index.find(key);
    if (found == index.end())
        throw Error(deck + ": no node " + name);
    return found->second;
}

std::string Circuit::name_of(int unknown) const
{
    if (unknown < static_cast<int>(nodes.size()))
        return nodes[unknown];
    return "current of " + sources[unknown - nodes.size()].name;
}

Circuit build(const Deck& deck, const Corner& corner, Tables& tables)
{
    Circuit circuit;
    circuit.corner = corner;
    circuit.deck = deck.file;
    circuit.tran = deck.tran;
    circuit.measures = deck.measures;
    circuit.options = deck.options;
    circuit.echoes = deck.echoes;
    if (deck.has_temperature && std::fabs(deck.temperature - corner.temperature) > 1e-9)
        throw Error(deck.file + ": .temp " + std::to_string(deck.temperature) + " differs from corner " + corner.name);

    Builder builder(deck, circuit);

    // DEVICES
    std::vector<std::string> missing;
    for (const netlist::Device& device : builder.flat().devices) {
        const netlist::Block& block = builder.flat().blocks[device.block];
        const std::string path = block.path.empty() ? device.name : block.path + "." + device.name;
        if (!fet_models().count(device.model))
            throw Error(deck.file + ": " + path + " is a " + device.model + ", which the solver has no tables for");
        if (device.nets.size() != 4)
            throw Error(deck.file + ": " + path + " has " + std::to_string(device.nets.size()) + " nodes, a FET has 4");
        Fet fet;
        fet.name = path;
        fet.drain = builder.net_node(device.nets[0]);
        fet.gate = builder.net_node(device.nets[1]);
        fet.source = builder.net_node(device.nets[2]);
        fet.bulk = builder.net_node(device.nets[3]);
        fet.multiplier = device.multiplier;
        fet.polarity = devices::polarity(device.model);
        const devices::Geometry geometry{device.model, parameter(device, "w", path), parameter(device, "l", path)};
        fet.table = tables.find(geometry, corner);
        if (!fet.table) {
            if (std::find(missing.begin(), missing.end(), geometry.key()) == missing.end())
                missing.push_back(geometry.key());
            continue;
        }
        circuit.fets.push_back(fet);
    }
    if (!missing.empty()) {
        std::string keys;
        for (const auto& key : missing)
            keys += (keys.empty() ? "" : ",") + key;
        throw Error(deck.file + ": no table for " + keys + " at " + corner.name + " in " + tables.where() +
                    "; make it with " + tables.command(keys, corner));
    }

    // PASSIVES AND SOURCES
    for (size_t block = 1; block < builder.flat().blocks.size(); ++block) {
        const auto found = deck.passives.find(builder.flat().blocks[block].master);
        if (found != deck.passives.end())
            for (const Element& element : found->second)
                builder.add(element, static_cast<int>(block));
    }
    for (const Element& element : deck.elements)
        builder.add(element, 0);

    for (const auto& [name, level] : deck.initial) {
        const int node = builder.named_node(name);
        if (node < 0)
            throw Error(deck.file + ": .ic on ground");
        circuit.initial.emplace_back(node, level);
    }
    check_paths(circuit);

    // BREAKPOINTS
    for (const auto& source : circuit.sources)
        if (!source.follows)
            for (double time : source.wave.corners(circuit.tran.stop))
                circuit.breakpoints.push_back(time);
    circuit.breakpoints.push_back(circuit.tran.stop);
    std::sort(circuit.breakpoints.begin(), circuit.breakpoints.end());
    const double apart = 1e-9 * circuit.tran.stop;
    const auto close = [apart](double a, double b) { return b - a < apart; };
    circuit.breakpoints.erase(std::unique(circuit.breakpoints.begin(), circuit.breakpoints.end(), close), circuit.breakpoints.end());
    circuit.breakpoints.back() = circuit.tran.stop;
    return circuit;
}

}  // namespace poram::solver
