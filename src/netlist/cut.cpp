#include "netlist/cut.h"

#include "netlist/cut_analysis.h"
#include "netlist/state.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

namespace poram::netlist {

namespace {

bool is_bitcell(const Block& block)
{
    return block.has("WL0") && block.has("WL1") && block.has("BL0") && block.has("BR1");
}

int find_block(const Flat& flat, const std::string& master)
{
    for (size_t i = 0; i < flat.blocks.size(); ++i)
        if (flat.blocks[i].master == master)
            return static_cast<int>(i);
    throw Error(flat.top + ": no instance of " + master);
}

int count_ports(const Flat& flat, const std::string& prefix)
{
    return static_cast<int>(std::count_if(flat.ports.begin(), flat.ports.end(),
                                          [&](const std::string& port) { return starts_with(port, prefix); }));
}

}  // namespace

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.rfind(prefix, 0) == 0;
}

std::string join_params(const Device& device)
{
    std::string text;
    for (const auto& [key, value] : device.params)
        text += " " + key + "=" + value;
    return text;
}

bool CutAnalysis::device_live(const Device& device) const
{
    for (int owner : {cell_of[device.block], gate_of[device.block], column_of[device.block], bit_of[device.block]})
        if (owner >= 0)
            return live_block[owner] != 0;
    return true;
}

CutAnalysis analyse_cut(const Flat& flat, const CutOptions& options, CutReport& report, int bit)
{
    CutAnalysis analysis;
    report.flat_devices = static_cast<int>(flat.devices.size());
    const size_t block_count = flat.blocks.size();
    // ADDRESS OF THE TARGET WORD
    report.address_bits = count_ports(flat, "addr0[");
    int column_dff = find_block(flat, "col_addr_dff");
    for (const auto& port : flat.blocks[column_dff].ports)
        if (starts_with(port, "din_"))
            ++report.column_bits;
    int rows = 1 << (report.address_bits - report.column_bits);
    if (options.row < 0 || options.row >= rows)
        throw Error("row " + std::to_string(options.row) + " outside 0.." + std::to_string(rows - 1));
    int columns = 1 << report.column_bits;
    if (options.column < 0 || options.column >= columns || options.other_column < 0 || options.other_column >= columns ||
        options.column == options.other_column)
        throw Error("column addresses must differ and lie in 0.." + std::to_string(columns - 1));
    report.word_address = (options.row << report.column_bits) | options.column;
    report.other_address = (options.row << report.column_bits) | options.other_column;
    analysis.rows = rows;
    analysis.ways = columns;

    // TARGET WORDLINES
    int array = find_block(flat, "bitcell_array");
    std::set<int>& wordlines = analysis.wordlines;
    wordlines = {flat.net(array, "wl_0_" + std::to_string(options.row)), flat.net(array, "wl_1_" + std::to_string(options.row))};
    int replica_array = find_block(flat, "replica_bitcell_array");
    for (const auto& port : flat.blocks[replica_array].ports)
        if (starts_with(port, "rbl_wl"))
            wordlines.insert(flat.net(replica_array, port));

    // ARRAY COLUMN OF EACH BITLINE
    std::map<int, int> column_of_net;
    for (const auto& port : flat.blocks[array].ports)
        for (const char* line : {"bl_0_", "br_0_", "bl_1_", "br_1_"})
            if (starts_with(port, line)) {
                int column = std::stoi(port.substr(5));
                column_of_net[flat.net(array, port)] = column;
                analysis.columns = std::max(analysis.columns, column + 1);
            }

    // OWNING CELL, ROW GATE, COLUMN AND BIT OF EACH BLOCK
    std::vector<int>& cell_of = analysis.cell_of;
    std::vector<int>& gate_of = analysis.gate_of;
    std::vector<int>& column_of = analysis.column_of;
    std::vector<int>& bit_of = analysis.bit_of;
    cell_of.assign(block_count, -1);
    gate_of.assign(block_count, -1);
    column_of.assign(block_count, -1);
    bit_of.assign(block_count, -1);
    std::vector<int> row_gates;
    for (size_t i = 1; i < block_count; ++i) {
        const Block& block = flat.blocks[i];
        const Block& parent = flat.blocks[block.parent];
        cell_of[i] = cell_of[block.parent];
        gate_of[i] = gate_of[block.parent];
        if (cell_of[i] < 0 && is_bitcell(block))
            cell_of[i] = static_cast<int>(i);
        bool row_array = parent.master == "hierarchical_decoder" || parent.master == "wordline_driver_array";
        column_of[i] = column_of[block.parent];
        bool column_array = starts_with(parent.master, "precharge_array") || starts_with(parent.master, "column_mux_array");
        if (column_of[i] < 0 && column_array && block.has("bl"))
            column_of[i] = static_cast<int>(i);
        if (gate_of[i] < 0 && row_array && !starts_with(block.master, "hierarchical_predecode") && block.has("Z")) {
            gate_of[i] = static_cast<int>(i);
            row_gates.push_back(static_cast<int>(i));
        }
        bit_of[i] = bit_of[block.parent];
        bool bit_array = starts_with(parent.master, "sense_amp_array") || starts_with(parent.master, "write_driver_array");
        if (bit >= 0 && bit_of[i] < 0 && bit_array && block.has("BL"))
            bit_of[i] = static_cast<int>(i);
    }

    // READ STATES OF THE TWO WORDS
    auto read_state = [&](int address) {
        std::map<int, int> seeds = {{flat.power, 1}, {flat.ground, 0}};
        for (int port = 0; port < 2; ++port) {
            for (int bit = 0; bit < report.address_bits; ++bit)
                seeds[flat.net(0, "a" + std::to_string(port) + "[" + std::to_string(bit) + "]")] = (address >> bit) & 1;
            seeds[flat.net(0, "wl_en" + std::to_string(port))] = 0;
        }

        // Idle: the bitlines precharge, no sense or write enable
        for (const auto& [name, level] : std::map<std::string, int>{{"p_en_bar", 0}, {"s_en", 0}, {"w_en", 0}})
            for (int port = 0; port < 2; ++port) {
                if (flat.blocks[0].has(name + std::to_string(port)))
                    seeds[flat.net(0, name + std::to_string(port))] = level;
            }
        for (size_t i = 0; i < block_count; ++i)
            if (cell_of[i] == static_cast<int>(i) && flat.blocks[i].has("Q_bar")) {
                seeds[flat.blocks[i].net("Q")] = options.held_level;
                seeds[flat.blocks[i].net("Q_bar")] = 1 - options.held_level;
            }
        return settle(flat, seeds);
    };
    // The slice keeps one bit: the bitlines of its mux group
    auto selected_bitlines = [&](const std::vector<int>& state) {
        std::set<int> nets;
        for (const auto& device : flat.devices)
            if (is_fet(device.model) && !is_pfet(device.model) && state[device.nets[1]] == 1 &&
                flat.blocks[device.block].path.find("column_mux") != std::string::npos)
                for (int net : {device.nets[0], device.nets[2]}) {
                    auto found = column_of_net.find(net);
                    if (bit < 0 || (found != column_of_net.end() && found->second / columns == bit))
                        nets.insert(net);
                }
        if (nets.empty())
            throw Error(flat.top + ": no column mux passes in the read state");
        return nets;
    };
    analysis.level = read_state(report.word_address);
    const std::vector<int>& level = analysis.level;
    analysis.word_bitlines = selected_bitlines(level);
    std::set<int>& active_bitlines = analysis.active_bitlines;
    active_bitlines = selected_bitlines(read_state(report.other_address));
    active_bitlines.insert(analysis.word_bitlines.begin(), analysis.word_bitlines.end());
    for (const auto& port : flat.blocks[replica_array].ports)
        if (starts_with(port, "rbl_bl") || starts_with(port, "rbl_br"))
            active_bitlines.insert(flat.net(replica_array, port));

    // LIVE CELLS, COLUMNS AND ROW GATES
    int word_line = flat.net(array, "wl_0_" + std::to_string(options.row));
    std::vector<char>& live_block = analysis.live_block;
    live_block.assign(block_count, 0);
    for (size_t i = 0; i < block_count; ++i)
        if (cell_of[i] == static_cast<int>(i)) {
            const Block& cell = flat.blocks[i];
            bool on_row = wordlines.count(cell.net("WL0")) || wordlines.count(cell.net("WL1"));
            bool on_column = active_bitlines.count(cell.net("BL0")) || active_bitlines.count(cell.net("BL1"));
            live_block[i] = on_row && on_column;
            report.live_cells += live_block[i];
            if (live_block[i] && cell.has("Q_bar") && cell.net("WL0") == word_line && analysis.word_bitlines.count(cell.net("BL0")))
                analysis.word_cells.insert(static_cast<int>(i));
        }
    std::set<int> mux_outputs;
    for (size_t i = 0; i < block_count; ++i)
        if (column_of[i] == static_cast<int>(i)) {
            const Block& block = flat.blocks[i];
            live_block[i] = active_bitlines.count(block.net("bl")) || active_bitlines.count(block.net("br"));
            if (live_block[i] && block.has("bl_out")) {
                mux_outputs.insert(block.net("bl_out"));
                mux_outputs.insert(block.net("br_out"));
            }
        }
    for (size_t i = 0; i < block_count; ++i)
        if (bit_of[i] == static_cast<int>(i))
            live_block[i] = mux_outputs.count(flat.blocks[i].net("BL")) != 0;
    std::set<int> row_nets(wordlines.begin(), wordlines.end());
    for (bool grew = true; grew;) {
        grew = false;
        for (int gate : row_gates) {
            const Block& block = flat.blocks[gate];
            if (live_block[gate] || !row_nets.count(block.net("Z")))
                continue;
            live_block[gate] = 1;
            grew = true;
            for (const auto& port : block.ports)
                if (port != "Z" && port != "vdd" && port != "gnd")
                    row_nets.insert(block.net(port));
        }
    }

    // KEPT NETS
    std::vector<char>& kept = analysis.kept;
    kept.assign(flat.net_names.size(), 0);
    for (const auto& device : flat.devices)
        if (analysis.device_live(device))
            for (int net : device.nets)
                kept[net] = 1;
    kept[flat.power] = kept[flat.ground] = 0;
    return analysis;
}

Emitter::Emitter(const Flat& flat, const CutAnalysis& analysis, CutReport& report)
    : flat_(flat), analysis_(analysis), report_(report), names_(flat.net_names.size())
{
    for (size_t i = 0; i < flat.ports.size(); ++i)
        names_[flat.blocks[0].net(flat.ports[i])] = flat.ports[i];
}

std::string Emitter::net_name(int net)
{
    if (names_[net].empty())
        names_[net] = "n" + std::to_string(net);
    return names_[net];
}

void Emitter::add(const Device& device, double multiplier, const std::function<std::string(int net)>& rename)
{
    const std::vector<char>& kept = analysis_.kept;
    bool live = analysis_.device_live(device);
    if (!live && std::none_of(device.nets.begin(), device.nets.end(), [&](int net) { return kept[net]; })) {
        ++report_.dropped_devices;
        return;
    }
    std::string key;
    for (int net : device.nets) {
        if (live || kept[net]) {
            std::string node = rename ? rename(net) : "";
            key += " " + (node.empty() ? net_name(net) : node);
            continue;
        }
        int held = net == flat_.power ? 1 : net == flat_.ground ? 0 : analysis_.level[net];
        if (held == unknown) {
            ++report_.unknown_holds;
            held = 0;
        }
        key += " " + names_[held ? flat_.power : flat_.ground];
    }
    key = (live ? "L" : "H") + key + " " + device.model + join_params(device);
    if (!merged_.count(key))
        order_.push_back(key);
    merged_[key] += multiplier;
    ++(live ? report_.live_devices : report_.loads_before_merge);
}

std::string Emitter::body()
{
    std::ostringstream text;
    int index = 0;
    for (const auto& key : order_) {
        text << "X" << index++ << key.substr(1) << " m=" << merged_[key] << "\n";
        ++(key[0] == 'L' ? report_.live_after_merge : report_.loads_after_merge);
    }
    return text.str() + extra_.str();
}

std::vector<StateNode> name_live_cells(const Flat& flat, const CutAnalysis& analysis, const CutOptions& options, Emitter& emitter,
                                       std::vector<std::string>& word_q)
{
    std::vector<StateNode> state;
    int state_index = 0;
    for (size_t i = 0; i < flat.blocks.size(); ++i) {
        if (analysis.cell_of[i] != static_cast<int>(i) || !analysis.live_block[i] || !flat.blocks[i].has("Q_bar"))
            continue;
        const Block& cell = flat.blocks[i];
        std::string suffix = std::to_string(state_index++);
        bool word = analysis.word_cells.count(static_cast<int>(i)) != 0;
        int start = word ? options.word_level : options.held_level;
        emitter.name(cell.net("Q")) = "q" + suffix;
        emitter.name(cell.net("Q_bar")) = "qb" + suffix;
        state.push_back({"q" + suffix, start});
        state.push_back({"qb" + suffix, 1 - start});
        if (word)
            word_q.push_back("q" + suffix);
    }
    return state;
}

Cut cut_macro(const Flat& flat, const CutOptions& options)
{
    Cut cut;
    const CutAnalysis analysis = analyse_cut(flat, options, cut.report);
    Emitter emitter(flat, analysis, cut.report);
    cut.state = name_live_cells(flat, analysis, options, emitter, cut.word_q);

    // DEVICES
    for (const auto& device : flat.devices)
        emitter.add(device, device.multiplier);
    const std::string body = emitter.body();

    for (size_t net = 0; net < emitter.names().size(); ++net)
        if (!emitter.names()[net].empty())
            cut.net_map.emplace_back(emitter.names()[net], flat.net_names[net]);

    // SUBCIRCUIT
    std::ostringstream text;
    text << ".SUBCKT " << flat.top;
    for (size_t i = 0; i < flat.ports.size(); ++i)
        text << (i % 8 == 0 ? "\n+ " : " ") << flat.ports[i];
    text << "\n" << body << ".ENDS " << flat.top << "\n";
    cut.subckt = text.str();
    return cut;
}

}  // namespace poram::netlist
