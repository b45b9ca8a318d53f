#include "measure/read_deck.h"

#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

namespace poram::measure {

namespace {

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.rfind(prefix, 0) == 0;
}

std::string pin(const std::string& bus, int bit)
{
    return bus + "[" + std::to_string(bit) + "]";
}

std::string seconds(double nanoseconds)
{
    return format(nanoseconds) + "n";
}

// Levels of one input over the cycles; each change ramps in the middle of the low phase before its edge.
std::string pwl(const std::string& name, const std::string& node, const std::vector<int>& levels, const ReadPlan& plan)
{
    std::ostringstream text;
    text << name << " " << node << " 0 PWL(0 " << format(levels[0] * plan.corner.supply);
    for (size_t cycle = 1; cycle < levels.size(); ++cycle) {
        if (levels[cycle] == levels[cycle - 1])
            continue;
        double edge = cycle * plan.period_ns;
        double start = edge - (plan.period_ns - plan.high_ns) / 2;
        text << " " << seconds(start) << " " << format(levels[cycle - 1] * plan.corner.supply) << " " << seconds(start + plan.input_ramp_ns)
             << " " << format(levels[cycle] * plan.corner.supply);
    }
    text << ")";
    return text.str();
}

// PULSE arguments: rising edges at every period, each 50 percent crossing on its nominal time
std::string clock_pulse(const ReadPlan& plan, double slew_ns)
{
    double ramp = slew_ns / (plan.thresholds.slew_upper - plan.thresholds.slew_lower);
    std::ostringstream text;
    text << "0 " << format(plan.corner.supply) << " " << seconds(plan.period_ns - ramp / 2) << " " << seconds(ramp) << " " << seconds(ramp) << " "
         << seconds(plan.high_ns - ramp) << " " << seconds(plan.period_ns);
    return text.str();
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

std::string read_deck(const std::string& deck_template, const MacroPins& pins, const ReadPlan& plan)
{
    const double period = plan.period_ns;
    const double supply = plan.corner.supply;
    if (plan.bit_loads_pf.size() != static_cast<size_t>(pins.data_bits))
        throw Error("read plan needs one load per data bit");

    // CYCLES: PRECHARGE ONLY, WRITE ONES, READ ONES, READ ZEROS, DESELECT
    const std::vector<int> select0 = {1, 1, 0, 0, 0, 1};
    const std::vector<int> select1 = {1, 1, 1, 0, 0, 1};
    const std::vector<int> write_bar = {1, 1, 0, 1, 1, 1};
    const std::vector<int> address = {plan.word_address, plan.word_address, plan.word_address, plan.word_address, plan.other_address,
                                      plan.other_address};
    std::ostringstream stimulus;
    auto levels_of = [&](const std::vector<int>& words, int bit) {
        std::vector<int> levels;
        for (int word : words)
            levels.push_back((word >> bit) & 1);
        return levels;
    };
    for (int port = 0; port < 2; ++port) {
        stimulus << "VCLOCK" << port << " clk" << port << " 0 PULSE(" << clock_pulse(plan, plan.slews_ns.empty() ? 0.01 : plan.slews_ns[0]) << ")\n";
        stimulus << pwl("VSELECT" + std::to_string(port), "csb" + std::to_string(port), port == 0 ? select0 : select1, plan) << "\n";
        for (int bit = 0; bit < pins.address_bits; ++bit)
            stimulus << pwl("VADDRESS" + std::to_string(port) + "_" + std::to_string(bit), pin("addr" + std::to_string(port), bit),
                            levels_of(address, bit), plan)
                     << "\n";
    }
    stimulus << pwl("VWRITE0", "web0", write_bar, plan) << "\n";
    for (int bit = 0; bit < pins.data_bits; ++bit)
        stimulus << pwl("VDATA" + std::to_string(bit), pin("din0", bit), {0, 0, 1, 1, 1, 1}, plan) << "\n";
    for (int bit = 0; bit < pins.mask_bits; ++bit)
        stimulus << pwl("VMASK" + std::to_string(bit), pin("wmask0", bit), {1, 1, 1, 1, 1, 1}, plan) << "\n";

    std::ostringstream loads;
    for (int port = 0; port < 2; ++port)
        for (int bit = 0; bit < pins.data_bits; ++bit)
            loads << "CLOAD" << port << "_" << bit << " " << pin("dout" + std::to_string(port), bit) << " 0 " << format(plan.bit_loads_pf[bit]) << "p\n";

    // RUNS, ONE A CLOCK SLEW
    const double read_fall = 3 * period + plan.high_ns;
    const double zero_rise = 4 * period;
    const double guard = plan.high_ns / 4;
    const auto& threshold = plan.thresholds;
    std::ostringstream runs;
    for (size_t run = 0; run < plan.slews_ns.size(); ++run) {
        runs << "echo \"poram run " << run << "\"\n";
        for (int port = 0; port < 2; ++port)
            runs << "alter @vclock" << port << "[pulse] = [ " << clock_pulse(plan, plan.slews_ns[run]) << " ]\n";
        if (!plan.run_loads_pf.empty())
            for (int port = 0; port < 2; ++port)
                for (int bit = 0; bit < pins.data_bits; ++bit)
                    runs << "alter cload" << port << "_" << bit << " = " << format(plan.run_loads_pf.at(run) * 1e-12) << "\n";
        const std::string suffix = plan.run_names.empty() ? "" : "_" + plan.run_names.at(run);
        runs << "save v(clk0) v(clk1)";
        for (int port = 0; port < 2; ++port)
            for (int bit = 0; bit < pins.data_bits; ++bit)
                runs << " v(" << pin("dout" + std::to_string(port), bit) << ")";
        runs << "\ntran 10p " << seconds(5 * period + plan.high_ns) << " 0 50p\n";
        for (int port = 0; port < 2; ++port)
            for (int bit = 0; bit < pins.data_bits; ++bit) {
                std::string clock = "v(clk" + std::to_string(port) + ")";
                std::string out = "v(" + pin("dout" + std::to_string(port), bit) + ")";
                std::string tag = std::to_string(port) + "_" + std::to_string(bit) + suffix;
                std::string after_fall = seconds(read_fall - guard);
                std::string after_rise = seconds(zero_rise - guard);
                runs << "meas tran rise_delay_" << tag << " trig " << clock << " val=" << format(threshold.input_fall * supply) << " td=" << after_fall
                     << " fall=1 targ " << out << " val=" << format(threshold.output_rise * supply) << " td=" << after_fall << " rise=1\n";
                runs << "meas tran rise_transition_" << tag << " trig " << out << " val=" << format(threshold.slew_lower * supply) << " td=" << after_fall
                     << " rise=1 targ " << out << " val=" << format(threshold.slew_upper * supply) << " td=" << after_fall << " rise=1\n";
                runs << "meas tran fall_delay_" << tag << " trig " << clock << " val=" << format(threshold.input_rise * supply) << " td=" << after_rise
                     << " rise=1 targ " << out << " val=" << format(threshold.output_fall * supply) << " td=" << after_rise << " fall=1\n";
                runs << "meas tran fall_transition_" << tag << " trig " << out << " val=" << format(threshold.slew_upper * supply) << " td=" << after_rise
                     << " fall=1 targ " << out << " val=" << format(threshold.slew_lower * supply) << " td=" << after_rise << " fall=1\n";
                runs << "meas tran zero_peak_" << tag << " max " << out << " from=" << seconds(zero_rise + plan.high_ns) << " to="
                     << seconds(5 * period) << "\n";
            }
    }

    auto fields = common_fields(pins, plan.corner, plan.models, plan.cut_file, plan.state);
    fields["stimulus"] = stimulus.str();
    fields["loads"] = loads.str();
    fields["runs"] = runs.str();
    return fill(deck_template, fields);
}

std::vector<std::map<std::string, std::string>> measured_runs(const std::string& output)
{
    static const std::regex run_mark(R"(^poram run (\d+)\s*$)");
    static const std::regex figure(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+))");
    std::vector<std::map<std::string, std::string>> runs;
    std::istringstream stream(output);
    std::string line;
    std::smatch match;
    while (std::getline(stream, line)) {
        if (std::regex_match(line, match, run_mark)) {
            if (std::stoul(match[1]) != runs.size())
                throw Error("ngspice output: run " + std::string(match[1]) + " out of order");
            runs.emplace_back();
            continue;
        }
        if (!runs.empty() && std::regex_search(line, match, figure))
            runs.back()[match[1]] = match[2];
    }
    return runs;
}

ReadResult parse_read(const std::string& output, const MacroPins& pins, const ReadPlan& plan, const std::string& deck)
{
    auto runs = measured_runs(output);
    if (runs.size() != plan.slews_ns.size())
        throw Error(deck + ": " + std::to_string(runs.size()) + " of " + std::to_string(plan.slews_ns.size()) + " runs finished");
    ReadResult result;
    for (size_t run = 0; run < runs.size(); ++run) {
        std::string point = deck + " at clock slew " + format(plan.slews_ns[run]) + " ns";
        auto value = [&](const std::string& name) {
            auto found = runs[run].find(name);
            if (found == runs[run].end())
                throw Error(point + ": no measure " + name);
            char* end = nullptr;
            double number = std::strtod(found->second.c_str(), &end);
            if (end == found->second.c_str() || *end != '\0' || !std::isfinite(number))
                throw Error(point + ": measure " + name + " failed (" + found->second + ")");
            return number;
        };
        std::vector<std::vector<BitArcs>> ports(2);
        for (int port = 0; port < 2; ++port)
            for (int bit = 0; bit < pins.data_bits; ++bit) {
                std::string tag = std::to_string(port) + "_" + std::to_string(bit);
                BitArcs arcs;
                arcs.rise_delay_ns = value("rise_delay_" + tag) * 1e9;
                arcs.rise_transition_ns = value("rise_transition_" + tag) * 1e9;
                arcs.fall_delay_ns = value("fall_delay_" + tag) * 1e9;
                arcs.fall_transition_ns = value("fall_transition_" + tag) * 1e9;
                arcs.zero_peak_v = value("zero_peak_" + tag);
                std::string where = point + ", dout" + std::to_string(port) + "[" + std::to_string(bit) + "]";
                if (arcs.rise_delay_ns <= 0 || arcs.rise_delay_ns >= plan.period_ns - plan.high_ns)
                    throw Error(where + ": read of 1 did not rise before the next rising edge");
                if (arcs.fall_delay_ns <= 0 || arcs.fall_delay_ns >= plan.high_ns)
                    throw Error(where + ": dout did not return to 0 while the clock was high");
                if (arcs.zero_peak_v >= 0.1 * plan.corner.supply)
                    throw Error(where + ": read of 0 reached " + format(arcs.zero_peak_v) + " V");
                ports[port].push_back(arcs);
            }
        result.arcs.push_back(ports);
    }
    return result;
}

}  // namespace poram::measure
