#include "ngspice/deck.h"

#include <cstdio>
#include <sstream>

namespace poram::ngspice {

namespace {

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.rfind(prefix, 0) == 0;
}

}  // namespace

std::string format(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::string fill(std::string text, const std::map<std::string, std::string>& fields)
{
    for (const auto& [key, value] : fields) {
        std::string mark = "{" + key + "}";
        for (size_t at = text.find(mark); at != std::string::npos; at = text.find(mark, at + value.size()))
            text.replace(at, mark.size(), value);
    }
    return text;
}

std::map<std::string, std::string> common_fields(const MacroPins& pins, const Corner& corner, const std::string& models, const std::string& cut,
                                                 const std::vector<netlist::StateNode>& state)
{
    std::ostringstream ports;
    for (size_t i = 0; i < pins.ports.size(); ++i)
        ports << (i && i % 8 == 0 ? "\n+ " : " ") << pins.ports[i];

    std::ostringstream initial;
    for (size_t i = 0; i < state.size(); ++i)
        initial << (i % 4 == 0 ? (i ? "\n.ic" : ".ic") : "") << " v(xmacro." << state[i].net << ")=" << format(state[i].level * corner.supply);

    return {{"macro", pins.macro},
            {"corner", corner.name},
            {"models", models},
            {"section", corner.section},
            {"cut", cut},
            {"temperature", format(corner.temperature)},
            {"supply", format(corner.supply)},
            {"power", pins.power},
            {"ground", pins.ground},
            {"ports", ports.str()},
            {"initial", initial.str()}};
}

MacroPins macro_pins(const std::string& macro, const std::vector<std::string>& ports)
{
    MacroPins pins;
    pins.macro = macro;
    pins.ports = ports;
    for (const auto& port : ports) {
        if (starts_with(port, "addr0["))
            ++pins.address_bits;
        if (starts_with(port, "din0["))
            ++pins.data_bits;
        if (starts_with(port, "wmask0["))
            ++pins.mask_bits;
        if (port == "vccd1" || port == "vdd")
            pins.power = port;
        if (port == "vssd1" || port == "gnd")
            pins.ground = port;
    }
    if (pins.address_bits == 0 || pins.data_bits == 0 || pins.power.empty() || pins.ground.empty())
        throw Error(macro + ": ports lack an address, data or supply pin");
    return pins;
}

}  // namespace poram::ngspice
