#include "netlist/slice.h"

#include "netlist/cut_analysis.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

namespace poram::netlist {

namespace {

std::string number(double value)
{
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

// Held cells of a line in at most `sections` groups of near-equal size
std::vector<int> group_sizes(int count, int sections)
{
    std::vector<int> sizes;
    int parts = std::min(count, sections);
    for (int k = 0; k < parts; ++k)
        sizes.push_back(count / parts + (k < count % parts ? 1 : 0));
    return sizes;
}

// A kept wire. Bitlines run from the bottom (port 0's periphery) to the top (port 1's), wordlines from
// the left (port 0's driver) to the right (port 1's); the live cells sit at the top right, the far
// corner for port 0.
struct Line {
    std::string base;            // node name at the end that its periphery drives
    std::string wire;            // wl0 wl1 bl0 br0 bl1 br1
    std::string column;          // column key of a bitline; empty for a wordline
    bool vertical = true;
    bool driven_first = true;    // driven at the bottom or the left
};

struct Ladder {
    std::vector<std::string> positions;  // b g1 .. t, or l g1 .. o w r
    std::vector<int> cells;              // cells of wire ending at each position
};

Ladder vertical_ladder(const std::vector<int>& groups)
{
    Ladder ladder{{"b"}, {0}};
    for (size_t k = 0; k < groups.size(); ++k) {
        ladder.positions.push_back("g" + std::to_string(k + 1));
        ladder.cells.push_back(groups[k]);
    }
    ladder.positions.push_back("t");
    ladder.cells.push_back(1);
    return ladder;
}

Ladder horizontal_ladder(const std::vector<int>& groups)
{
    Ladder ladder{{"l"}, {1}};
    for (size_t k = 0; k < groups.size(); ++k) {
        ladder.positions.push_back("g" + std::to_string(k + 1));
        ladder.cells.push_back(groups[k]);
    }
    for (const char* position : {"o", "w", "r"}) {
        ladder.positions.push_back(position);
        ladder.cells.push_back(1);
    }
    return ladder;
}

}  // namespace

const std::vector<std::string>& slice_probes()
{
    static const std::vector<std::string> probes = {"wl_en0", "wl_en1", "wl0_far", "wl1_far", "bl0", "br0", "bl1", "br1"};
    return probes;
}

Slice slice_macro(const Flat& flat, const SliceOptions& options)
{
    Slice slice;
    CutOptions cut_options;
    cut_options.row = options.row;
    cut_options.column = options.column;
    cut_options.other_column = options.other_column;
    cut_options.held_level = 0;
    cut_options.word_level = 1;

    // STRUCTURE AND LIMITS
    bool replica = std::any_of(flat.blocks.begin(), flat.blocks.end(), [](const Block& block) { return block.master == "replica_bitcell_array"; });
    if (!replica)
        throw Error(flat.top + ": no replica column (replica_bitcell_array), so a slice has no sense-enable timing to keep");
    const int data_bits = static_cast<int>(
        std::count_if(flat.ports.begin(), flat.ports.end(), [](const std::string& port) { return port.rfind("dout0[", 0) == 0; }));
    if (options.bit < 0 || options.bit >= data_bits)
        throw Error("slice of " + flat.top + ": bit " + std::to_string(options.bit) + " outside 0.." + std::to_string(data_bits - 1));
    const CutAnalysis analysis = analyse_cut(flat, cut_options, slice.cut, options.bit);
    SliceReport& report = slice.report;
    report.macro_rows = analysis.rows;
    report.macro_columns = analysis.columns;
    // The periphery of one shipped macro stands in for at most one doubling of its array, the step between the kit's sizes
    if (options.rows < 2 || options.rows > 2 * analysis.rows)
        throw Error("slice of " + flat.top + ": N = " + std::to_string(options.rows) + " outside 2.." + std::to_string(2 * analysis.rows) +
                    ", twice the macro's " + std::to_string(analysis.rows) + " rows");
    if (options.columns < 2 || options.columns > 2 * analysis.columns)
        throw Error("slice of " + flat.top + ": M = " + std::to_string(options.columns) + " outside 2.." + std::to_string(2 * analysis.columns) +
                    ", twice the macro's " + std::to_string(analysis.columns) + " columns");
    if (options.sections < 1)
        throw Error("slice of " + flat.top + ": a ladder needs at least one section");

    Emitter emitter(flat, analysis, slice.cut);
    std::vector<std::string> word_q;
    slice.state = name_live_cells(flat, analysis, cut_options, emitter, word_q);
    if (word_q.size() != 1 || slice.state.size() != 4)
        throw Error("slice of " + flat.top + ": expected two live cells on the row, found " + std::to_string(slice.state.size() / 2));
    slice.word_q = word_q[0];
    for (const auto& node : slice.state)
        if (node.net != slice.word_q && node.net.rfind("qb", 0) != 0)
            slice.other_q = node.net;

    // KEPT LINES
    int array = -1, replica_array = -1;
    for (size_t i = 0; i < flat.blocks.size(); ++i) {
        if (flat.blocks[i].master == "bitcell_array")
            array = static_cast<int>(i);
        if (flat.blocks[i].master == "replica_bitcell_array")
            replica_array = static_cast<int>(i);
    }
    const int word_column = options.bit * analysis.ways + options.column;
    std::map<int, Line> lines;
    for (const auto& port : flat.blocks[array].ports)
        for (const char* prefix : {"bl_0_", "br_0_", "bl_1_", "br_1_"}) {
            int net = flat.net(array, port);
            if (!starts_with(port, prefix) || !analysis.active_bitlines.count(net))
                continue;
            int column = std::stoi(port.substr(5));
            std::string wire = std::string(prefix, 2) + prefix[3];
            lines[net] = {(column == word_column ? "" : "other_") + wire, wire, "a" + std::to_string(column), true, prefix[3] == '0'};
        }
    for (const auto& port : flat.blocks[replica_array].ports) {
        int net = flat.net(replica_array, port);
        if (!starts_with(port, "rbl_b") || !analysis.active_bitlines.count(net))
            continue;
        // rbl_bl_0_1: line bl, port 0, replica column 1
        std::string wire = port.substr(4, 2) + port[7];
        std::string column = port.substr(9);
        lines[net] = {"rbl" + column + "_" + wire, wire, "r" + column, true, port[7] == '0'};
    }
    const int word_line[2] = {flat.net(array, "wl_0_" + std::to_string(options.row)), flat.net(array, "wl_1_" + std::to_string(options.row))};
    lines[word_line[0]] = {"wl0", "wl0", "", false, true};
    lines[word_line[1]] = {"wl1", "wl1", "", false, false};
    for (const auto& [net, line] : lines)
        emitter.name(net) = line.base;
    for (int port = 0; port < 2; ++port)
        emitter.name(flat.net(0, "wl_en" + std::to_string(port))) = "wl_en" + std::to_string(port);

    // HELD CELLS BY CLASS: ON A KEPT COLUMN, ON THE TARGET ROW, ON A REPLICA COLUMN
    const std::string array_master = flat.blocks[*analysis.word_cells.begin()].master;
    struct Class {
        int representative = -1;
        int macro_count = 0;
        std::string kind;            // column, row, replica
    };
    std::map<std::string, Class> classes;
    std::vector<std::string> class_of(flat.blocks.size());
    auto column_key = [&](const Block& cell) {
        for (const char* pin : {"BL0", "BL1", "BR0", "BR1"}) {
            auto found = lines.find(cell.net(pin));
            if (found != lines.end())
                return found->second.column;
        }
        return std::string();
    };
    for (size_t i = 0; i < flat.blocks.size(); ++i) {
        if (analysis.cell_of[i] != static_cast<int>(i) || analysis.live_block[i])
            continue;
        const Block& cell = flat.blocks[i];
        std::string column = column_key(cell);
        bool on_row = cell.net("WL0") == word_line[0] || cell.net("WL1") == word_line[1];
        std::string key;
        if (cell.master == array_master && !column.empty())
            key = "column " + column;
        else if (cell.master == array_master && on_row)
            key = "row";
        else if (cell.master != array_master && cell.master.find("replica") != std::string::npos && !column.empty())
            key = "replica " + column;
        if (key.empty())
            continue;
        Class& group = classes[key];
        if (group.representative < 0) {
            group.representative = static_cast<int>(i);
            group.kind = key.substr(0, key.find(' '));
        }
        ++group.macro_count;
        class_of[i] = key;
    }

    // COUNTS IN THE SLICE
    std::map<std::string, std::vector<int>> groups;
    for (auto& [key, group] : classes) {
        int count = group.macro_count + (group.kind == "row" ? options.columns - analysis.columns : options.rows - analysis.rows);
        if (count < 0)
            throw Error("slice of " + flat.top + ": " + key + " would hold " + std::to_string(count) + " cells");
        (group.kind == "row" ? report.row_held : group.kind == "column" ? report.column_held : report.replica_held) = count;
        groups[key] = group_sizes(count, options.sections);
    }
    if (!classes.count("row"))
        groups["row"] = group_sizes(options.columns - 2, options.sections);
    const std::vector<int> column_groups = group_sizes(options.rows - 1, options.sections);
    report.column_sections = static_cast<int>(column_groups.size());
    report.row_sections = static_cast<int>(groups["row"].size());
    const Ladder column_ladder = vertical_ladder(column_groups);
    const Ladder row_ladder = horizontal_ladder(groups["row"]);

    // NODES ALONG A LINE
    auto node = [&](int net, const std::string& position) {
        const Line& line = lines.at(net);
        if (!options.wire)
            return line.base;
        const Ladder& ladder = line.vertical ? column_ladder : row_ladder;
        const std::string& driven = line.driven_first ? ladder.positions.front() : ladder.positions.back();
        const std::string& far = line.driven_first ? ladder.positions.back() : ladder.positions.front();
        if (position == driven)
            return line.base;
        if (!line.vertical && position == far)
            return line.base + "_far";
        return line.base + "_" + position;
    };

    // LIVE CELLS: THE TARGET ROW AT THE TOP, EACH REPLICA WORDLINE NEXT TO ITS PORT'S PERIPHERY
    std::vector<std::map<int, std::string>> live_position(flat.blocks.size());
    for (size_t i = 0; i < flat.blocks.size(); ++i) {
        if (analysis.cell_of[i] != static_cast<int>(i) || !analysis.live_block[i])
            continue;
        const Block& cell = flat.blocks[i];
        bool on_row = cell.net("WL0") == word_line[0] || cell.net("WL1") == word_line[1];
        std::string along_column = on_row || !analysis.wordlines.count(cell.net("WL0")) ? "t" : "b";
        std::string along_row = analysis.word_cells.count(static_cast<int>(i)) ? "w" : cell.master == array_master ? "o" : "";
        if (along_row.empty()) {
            std::string column = column_key(cell);
            along_row = column == "r0" ? "l" : "r";
        }
        for (const char* pin : {"BL0", "BR0", "BL1", "BR1"})
            if (lines.count(cell.net(pin)))
                live_position[i][cell.net(pin)] = along_column;
        for (const char* pin : {"WL0", "WL1"})
            if (lines.count(cell.net(pin)) && on_row)
                live_position[i][cell.net(pin)] = along_row;
    }

    // DEVICES
    std::map<int, std::vector<const Device*>> class_devices;
    for (const auto& device : flat.devices) {
        int cell = analysis.cell_of[device.block];
        if (cell >= 0 && !class_of[cell].empty()) {
            if (classes.at(class_of[cell]).representative == cell)
                class_devices[cell].push_back(&device);
            continue;
        }
        if (cell >= 0 && analysis.live_block[cell]) {
            const auto& positions = live_position[cell];
            auto place = [&](int net) {
                auto found = positions.find(net);
                return found == positions.end() ? std::string() : node(net, found->second);
            };
            emitter.add(device, device.multiplier, place);
            continue;
        }
        emitter.add(device, device.multiplier);
    }
    for (const auto& [key, group] : classes) {
        const std::vector<int>& sizes = groups.at(key);
        for (size_t k = 0; k < sizes.size(); ++k) {
            std::string position = "g" + std::to_string(k + 1);
            for (const Device* device : class_devices[group.representative])
                emitter.add(*device, device->multiplier * sizes[k], [&](int net) { return lines.count(net) ? node(net, position) : std::string(); });
        }
    }

    // LADDERS AND COUPLING
    if (options.wire) {
        const WireRc& wire = *options.wire;
        const std::string ground = emitter.net_name(flat.ground), power = emitter.net_name(flat.power);
        std::map<std::string, std::vector<int>> by_column;   // vertical lines of each column, and the wordlines under ""
        for (const auto& [net, line] : lines)
            by_column[line.column].push_back(net);
        for (const auto& [column, nets] : by_column) {
            const Ladder& ladder = column.empty() ? row_ladder : column_ladder;
            // Each piece of wire puts half its capacitance at either end (pi sections), so the far end's
            // Elmore delay is that of the distributed line however few the sections
            std::vector<double> share(ladder.positions.size(), 0.0);
            share[0] = ladder.cells[0];
            for (size_t p = 1; p < ladder.positions.size(); ++p) {
                share[p - 1] += ladder.cells[p] / 2.0;
                share[p] += ladder.cells[p] / 2.0;
            }
            for (int net : nets) {
                const Line& line = lines.at(net);
                const WireLine& figures = wire.line(line.wire);
                // Lines that are not laddered here hold still in a read, so their coupling goes to ground
                double to_ground = figures.ground + figures.cell + figures.next;
                for (const auto& other : wire_line_names())
                    if (other != line.wire && std::none_of(nets.begin(), nets.end(), [&](int n) { return lines.at(n).wire == other; }))
                        to_ground += wire.coupling(line.wire, other);
                for (size_t p = 0; p < ladder.positions.size(); ++p) {
                    std::string here = node(net, ladder.positions[p]);
                    std::string tag = line.base + "_" + ladder.positions[p];
                    if (p > 0 && ladder.cells[p] > 0) {
                        emitter.add_line("R" + tag + " " + node(net, ladder.positions[p - 1]) + " " + here + " " +
                                         number(ladder.cells[p] * figures.resistance));
                        ++report.resistors;
                    }
                    if (share[p] == 0)
                        continue;
                    emitter.add_line("C" + tag + " " + here + " " + ground + " " + number(share[p] * to_ground));
                    if (figures.vdd > 0)
                        emitter.add_line("C" + tag + "_vdd " + here + " " + power + " " + number(share[p] * figures.vdd));
                    report.capacitors += 1 + (figures.vdd > 0);
                }
            }
            for (size_t a = 0; a < nets.size(); ++a)
                for (size_t b = a + 1; b < nets.size(); ++b) {
                    double pair = wire.coupling(lines.at(nets[a]).wire, lines.at(nets[b]).wire);
                    if (pair <= 0)
                        continue;
                    for (size_t p = 0; p < ladder.positions.size(); ++p)
                        if (share[p] > 0) {
                            emitter.add_line("C" + lines.at(nets[a]).base + "_" + lines.at(nets[b]).base + "_" + ladder.positions[p] + " " +
                                             node(nets[a], ladder.positions[p]) + " " + node(nets[b], ladder.positions[p]) + " " +
                                             number(share[p] * pair));
                            ++report.capacitors;
                        }
                }
        }
    }
    const std::string body = emitter.body();

    // SUBCIRCUIT: THE MACRO'S INPUTS AND SUPPLIES, THE BIT'S DOUT PINS, THE PROBES
    const std::string bit = "[" + std::to_string(options.bit) + "]";
    for (const auto& port : flat.ports)
        if (port.rfind("dout", 0) != 0 || port == "dout0" + bit || port == "dout1" + bit)
            slice.ports.push_back(port);
    const std::vector<std::string> probe_nets = {"wl_en0",
                                                 "wl_en1",
                                                 node(word_line[0], "r"),
                                                 node(word_line[1], "l"),
                                                 "bl0",
                                                 "br0",
                                                 "bl1",
                                                 "br1"};
    slice.name = "slice_" + flat.top + "_n" + std::to_string(options.rows) + "_m" + std::to_string(options.columns) + (options.wire ? "_rc" : "");
    std::ostringstream text;
    text << ".SUBCKT " << slice.name;
    for (size_t i = 0; i < slice.ports.size(); ++i)
        text << (i % 8 == 0 ? "\n+ " : " ") << slice.ports[i];
    text << "\n+";
    for (size_t i = 0; i < probe_nets.size(); ++i) {
        text << " " << slice_probes()[i];
        slice.ports.push_back(slice_probes()[i]);
    }
    text << "\n";
    // A probe port that is a ladder node of another name is joined to it by a zero-volt source
    for (size_t i = 0; i < probe_nets.size(); ++i)
        if (probe_nets[i] != slice_probes()[i])
            text << "VPROBE_" << slice_probes()[i] << " " << slice_probes()[i] << " " << probe_nets[i] << " 0\n";
    text << body << ".ENDS " << slice.name << "\n";
    slice.subckt = text.str();
    return slice;
}

}  // namespace poram::netlist
