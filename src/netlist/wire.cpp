#include "netlist/wire.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace poram::netlist {

namespace {

enum class Quantity { length, resistance, capacitance };

struct Unit {
    Quantity quantity;
    double scale;
};

const std::map<std::string, Unit>& units()
{
    static const std::map<std::string, Unit> table = {
        {"um", {Quantity::length, 1e-6}},
        {"ohm", {Quantity::resistance, 1.0}},
        {"fF", {Quantity::capacitance, 1e-15}},
    };
    return table;
}

const std::vector<std::pair<std::string, std::string>>& coupling_pairs()
{
    static const std::vector<std::pair<std::string, std::string>> pairs = {
        {"bl0", "br0"}, {"bl1", "br1"}, {"bl0", "bl1"}, {"bl0", "br1"}, {"br0", "bl1"}, {"br0", "br1"},
        {"wl0", "wl1"},
        {"wl0", "bl0"}, {"wl0", "br0"}, {"wl0", "bl1"}, {"wl0", "br1"},
        {"wl1", "bl0"}, {"wl1", "br0"}, {"wl1", "bl1"}, {"wl1", "br1"},
    };
    return pairs;
}

const std::vector<std::string>& line_groups()
{
    static const std::vector<std::string> groups = {"ground", "gnd", "sub", "vdd", "cell", "next"};
    return groups;
}

std::map<std::string, Quantity> required_figures()
{
    std::map<std::string, Quantity> figures = {{"cell_width", Quantity::length}, {"cell_height", Quantity::length}};
    for (const std::string& line : wire_line_names()) {
        figures["r_" + line] = Quantity::resistance;
        for (const std::string& group : line_groups())
            figures["c_" + line + "_" + group] = Quantity::capacitance;
    }
    for (const auto& [first, second] : coupling_pairs())
        figures["c_" + first + "_" + second] = Quantity::capacitance;
    return figures;
}

std::pair<std::string, std::string> ordered(const std::string& first, const std::string& second)
{
    return first < second ? std::make_pair(first, second) : std::make_pair(second, first);
}

[[noreturn]] void fail(const std::string& file, int line, const std::string& message)
{
    throw Error(file + ":" + std::to_string(line) + ": " + message);
}

bool parse_value(const std::string& text, double& value)
{
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && end == text.c_str() + text.size() && errno == 0 && std::isfinite(value);
}

}  // namespace

const std::vector<std::string>& wire_line_names()
{
    static const std::vector<std::string> names = {"wl0", "wl1", "bl0", "br0", "bl1", "br1"};
    return names;
}

const WireLine& WireRc::line(const std::string& name) const
{
    auto found = lines.find(name);
    if (found == lines.end())
        throw Error(file + ": no wire line " + name);
    return found->second;
}

double WireRc::coupling(const std::string& first, const std::string& second) const
{
    auto found = couplings.find(ordered(first, second));
    if (found == couplings.end())
        throw Error(file + ": no coupling between " + first + " and " + second);
    return found->second;
}

WireRc read_wire_rc(const std::string& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error(path + ": cannot open wire RC file");

    // FIGURES
    const std::map<std::string, Quantity> required = required_figures();
    std::map<std::string, double> values;
    std::map<std::string, int> first_line;
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        std::istringstream fields(raw.substr(0, raw.find('#')));
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        if (tokens.size() != 3)
            fail(path, number, "expected 'name value unit', found " + std::to_string(tokens.size()) + " fields");

        const std::string& name = tokens[0];
        auto figure = required.find(name);
        if (figure == required.end())
            fail(path, number, "unknown figure " + name);
        if (first_line.count(name))
            fail(path, number, name + " given again, first at line " + std::to_string(first_line[name]));

        double value = 0.0;
        if (!parse_value(tokens[1], value))
            fail(path, number, "bad number '" + tokens[1] + "' for " + name);
        auto unit = units().find(tokens[2]);
        if (unit == units().end())
            fail(path, number, "unknown unit '" + tokens[2] + "' for " + name);
        if (unit->second.quantity != figure->second)
            fail(path, number, "unit " + tokens[2] + " does not suit " + name);
        if (value < 0.0)
            fail(path, number, "negative " + name + " " + tokens[1] + " " + tokens[2]);

        // A capacitance may be zero where Magic finds no coupling, but a line without length or
        // resistance is a failed extraction.
        if (value == 0.0 && figure->second != Quantity::capacitance)
            fail(path, number, name + " is zero");

        values[name] = value * unit->second.scale;
        first_line[name] = number;
    }
    if (stream.bad())
        fail(path, number, "read error");
    for (const auto& entry : required)
        if (!values.count(entry.first))
            fail(path, number, "missing figure " + entry.first + " at end of file");

    // RESULT
    WireRc rc;
    rc.file = path;
    rc.cell_width = values.at("cell_width");
    rc.cell_height = values.at("cell_height");
    for (const std::string& name : wire_line_names()) {
        WireLine& line = rc.lines[name];
        const std::string prefix = "c_" + name + "_";
        line.resistance = values.at("r_" + name);
        line.ground = values.at(prefix + "ground");
        line.gnd = values.at(prefix + "gnd");
        line.substrate = values.at(prefix + "sub");
        line.vdd = values.at(prefix + "vdd");
        line.cell = values.at(prefix + "cell");
        line.next = values.at(prefix + "next");
    }
    for (const auto& [first, second] : coupling_pairs())
        rc.couplings[ordered(first, second)] = values.at("c_" + first + "_" + second);
    return rc;
}

}  // namespace poram::netlist
