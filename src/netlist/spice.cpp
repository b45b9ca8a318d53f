#include "netlist/spice.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

namespace poram::netlist {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> tokens;
    std::istringstream stream(line);
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

[[noreturn]] void fail(const std::string& file, int line, const std::string& message)
{
    throw Error(file + ":" + std::to_string(line) + ": " + message);
}

struct Card {
    std::string text;
    int line;
};

// Joins '+' continuations; keeps the *.PININFO comment, drops other comments.
std::vector<Card> cards(const std::string& text)
{
    std::vector<Card> result;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();
        auto first = raw.find_first_not_of(" \t");
        if (first == std::string::npos)
            continue;
        std::string line = raw.substr(first);
        if (line[0] == '+') {
            if (result.empty())
                throw Error("continuation before any card at line " + std::to_string(number));
            result.back().text += " " + line.substr(1);
            continue;
        }
        if (line[0] == '*') {
            if (lower(line.substr(0, 9)) == "*.pininfo")
                result.push_back({line, number});
            continue;
        }
        auto semicolon = line.find(';');
        if (semicolon != std::string::npos)
            line = line.substr(0, semicolon);
        result.push_back({line, number});
    }
    return result;
}

}  // namespace

bool is_primitive(const std::string& master)
{
    return master.rfind("sky130_fd_pr__", 0) == 0;
}

std::string primitive_name(const std::string& master)
{
    if (master == "sky130_fd_pr__special_pfet_pass")
        return "sky130_fd_pr__special_pfet_latch";
    return master;
}

double parse_number(const std::string& text)
{
    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3},
        {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    if (text.empty())
        throw Error("empty number");
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(value))
        throw Error("bad number '" + text + "'");
    std::string rest = lower(std::string(end));
    if (rest.empty())
        return value;
    for (const auto& [suffix, scale] : suffixes) {
        if (rest.rfind(suffix, 0) == 0) {
            std::string unit = rest.substr(suffix.size());
            if (std::all_of(unit.begin(), unit.end(), [](unsigned char c) { return std::isalpha(c); }))
                return value * scale;
        }
    }
    if (std::all_of(rest.begin(), rest.end(), [](unsigned char c) { return std::isalpha(c); }) && rest.size() <= 3)
        return value;
    throw Error("bad number '" + text + "'");
}

const Subckt& Netlist::subckt(const std::string& name) const
{
    auto found = subckts.find(name);
    if (found == subckts.end())
        throw Error(file + ": no subcircuit " + name);
    return found->second;
}

Netlist parse_spice(const std::string& text, const std::string& file)
{
    Netlist netlist;
    netlist.file = file;
    Subckt* current = nullptr;
    int current_line = 0;

    std::vector<Card> all;
    try {
        all = cards(text);
    } catch (const Error& error) {
        throw Error(file + ": " + error.what());
    }

    for (const auto& card : all) {
        auto tokens = split(card.text);
        std::string keyword = lower(tokens[0]);

        if (keyword == "*.pininfo") {
            if (!current)
                fail(file, card.line, "*.PININFO outside a subcircuit");
            for (size_t i = 1; i < tokens.size(); ++i) {
                auto colon = tokens[i].rfind(':');
                if (colon == std::string::npos || colon + 2 != tokens[i].size())
                    fail(file, card.line, "bad *.PININFO entry '" + tokens[i] + "'");
                current->pin_info[tokens[i].substr(0, colon)] = tokens[i].back();
            }
            continue;
        }

        if (keyword == ".subckt") {
            if (current)
                fail(file, card.line, "subcircuit opens inside " + current->name);
            if (tokens.size() < 2)
                fail(file, card.line, ".SUBCKT without a name");
            if (netlist.subckts.count(tokens[1]))
                fail(file, card.line, "subcircuit " + tokens[1] + " defined twice");
            Subckt subckt;
            subckt.name = tokens[1];
            subckt.line = card.line;
            for (size_t i = 2; i < tokens.size(); ++i) {
                if (tokens[i].find('=') != std::string::npos)
                    break;
                subckt.ports.push_back(tokens[i]);
            }
            netlist.order.push_back(subckt.name);
            current = &(netlist.subckts[subckt.name] = subckt);
            current_line = card.line;
            continue;
        }

        if (keyword == ".ends") {
            if (!current)
                fail(file, card.line, ".ENDS without .SUBCKT");
            if (tokens.size() > 1 && tokens[1] != current->name)
                fail(file, card.line, ".ENDS " + tokens[1] + " closes " + current->name);
            current = nullptr;
            continue;
        }

        if (keyword[0] == '.') {
            if (keyword == ".end")
                break;
            if (current && (keyword == ".include" || keyword == ".lib"))
                fail(file, card.line, tokens[0] + " inside subcircuit " + current->name + " is not read");
            if (keyword == ".include" || keyword == ".lib" || keyword == ".param" || keyword == ".global" || keyword == ".option" || keyword == ".options")
                continue;
            fail(file, card.line, "unsupported card " + tokens[0]);
        }

        if (!current)
            fail(file, card.line, "element outside a subcircuit: " + tokens[0]);
        if (keyword[0] != 'x')
            fail(file, card.line, "unsupported element " + tokens[0]);

        Instance instance;
        instance.name = tokens[0];
        instance.line = card.line;
        std::vector<std::string> positional;
        for (size_t i = 1; i < tokens.size(); ++i) {
            auto equal = tokens[i].find('=');
            if (equal == std::string::npos) {
                if (!instance.params.empty())
                    fail(file, card.line, "node after parameters in " + tokens[0]);
                positional.push_back(tokens[i]);
                continue;
            }
            std::string key = lower(tokens[i].substr(0, equal));
            std::string value = tokens[i].substr(equal + 1);
            try {
                parse_number(value);
            } catch (const Error&) {
                fail(file, card.line, "bad number '" + value + "' for " + key + " in " + tokens[0]);
            }
            instance.params.emplace_back(key, value);
        }
        if (positional.size() < 2)
            fail(file, card.line, "instance " + tokens[0] + " has no subcircuit");
        instance.master = positional.back();
        positional.pop_back();
        instance.nodes = positional;
        current->instances.push_back(instance);
    }

    if (current)
        fail(file, current_line, "subcircuit " + current->name + " is not terminated");

    for (const auto& name : netlist.order) {
        const auto& subckt = netlist.subckts.at(name);
        for (const auto& instance : subckt.instances) {
            if (is_primitive(instance.master))
                continue;
            auto found = netlist.subckts.find(instance.master);
            if (found == netlist.subckts.end())
                fail(file, instance.line, "unknown subcircuit " + instance.master + " in " + instance.name);
            if (found->second.ports.size() != instance.nodes.size())
                fail(file, instance.line, "instance " + instance.name + " has " + std::to_string(instance.nodes.size()) +
                                              " nodes, " + instance.master + " has " + std::to_string(found->second.ports.size()) + " ports");
        }
    }
    return netlist;
}

Netlist read_spice(const std::string& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error(path + ": cannot open netlist");
    std::stringstream text;
    text << stream.rdbuf();
    return parse_spice(text.str(), path);
}

}  // namespace poram::netlist
