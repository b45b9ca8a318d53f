#include "measure/read_deck.h"

#include "ngspice/runner.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

namespace poram::measure {

using ngspice::MacroPins;
using ngspice::common_fields;
using ngspice::fill;
using ngspice::format;
using ngspice::usage_mark;

namespace {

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

// A clock that stops low after a number of rising edges, each 50 percent crossing on its nominal time
std::string clock_pwl(const ReadPlan& plan, double slew_ns)
{
    double ramp = slew_ns / (plan.thresholds.slew_upper - plan.thresholds.slew_lower);
    std::ostringstream text;
    text << "PWL(0 0";
    for (int edge = 1; edge <= plan.clock_edges; ++edge) {
        double rise = edge * plan.period_ns, fall = rise + plan.high_ns;
        text << " " << seconds(rise - ramp / 2) << " 0 " << seconds(rise + ramp / 2) << " " << format(plan.corner.supply) << " " << seconds(fall - ramp / 2)
             << " " << format(plan.corner.supply) << " " << seconds(fall + ramp / 2) << " 0";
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

const std::vector<Cycle>& read_sequence()
{
    using Op = Operation;
    // Port 1 is idle in every write cycle, so that no read meets a write of the same row. The writes
    // that leave dout0 high are followed by a cycle of the same word and by one of the other word,
    // because the return to 0 comes earlier when the next cycle keeps the column. A masked write
    // after a read of 0 leaves dout0 lowest at heavy loads, so it returns earliest. Both ports read
    // the target word after each pair of previous cycles that can precede it (cycles 8 to 50).
    static const std::vector<Cycle> cycles = {
        {Op::idle, Op::idle},              // 1
        {Op::write_one, Op::idle},         // 2  ones into the target word, port 0 write_idle_after_idle_then_zero
        {Op::read_zero, Op::read_zero},    // 3  both amplifiers decide 0
        {Op::read_one, Op::idle},          // 4  port 0 zero_idle
        {Op::read_one, Op::read_zero},     // 5  port 0 one_other_after_idle
        {Op::read_one, Op::idle},          // 6  port 0 one_idle
        {Op::read_zero, Op::read_zero},    // 7
        {Op::read_one, Op::read_one},      // 8  both zero_same
        {Op::read_one, Op::read_one},      // 9  both one_same
        {Op::read_one, Op::read_zero},     // 10 port 0 one_other
        {Op::read_one, Op::read_one},      // 11 port 0 one_same_after_zero, port 1 zero_same_after_one
        {Op::read_zero, Op::read_one},     // 12 port 1 one_other
        {Op::read_one, Op::read_one},      // 13 port 0 zero_same_after_one, port 1 one_same_after_zero
        {Op::read_zero, Op::read_zero},    // 14
        {Op::write_zero, Op::idle},        // 15 zeros into the other word
        {Op::read_one, Op::idle},          // 16 port 0 write_zero_idle
        {Op::write_zero, Op::idle},        // 17
        {Op::read_one, Op::read_one},      // 18 port 0 write_zero_same_after_idle, port 1 idle_same_after_write_zero
        {Op::read_zero, Op::read_zero},    // 19
        {Op::idle, Op::read_zero},         // 20
        {Op::read_one, Op::read_one},      // 21 port 0 idle_same_after_zero, port 1 zero_same_after_idle
        {Op::read_zero, Op::read_zero},    // 22
        {Op::idle, Op::read_one},          // 23 port 1 zero_idle
        {Op::idle, Op::read_one},          // 24 port 1 one_idle
        {Op::read_one, Op::read_zero},     // 25 port 0 idle_other_after_one
        {Op::read_zero, Op::idle},         // 26
        {Op::read_one, Op::read_one},      // 27 port 0 zero_same_after_idle, port 1 idle_same_after_zero
        {Op::read_zero, Op::read_zero},    // 28
        {Op::write_one, Op::idle},         // 29 port 0 write_idle_after_zero_then_masked_write
        {Op::masked_write, Op::idle},      // 30 port 0 masked_idle_after_write_one_then_zero
        {Op::read_zero, Op::idle},         // 31
        {Op::masked_write, Op::idle},      // 32 port 0 masked_idle_after_zero_then_one
        {Op::read_one, Op::idle},          // 33 port 0 masked_idle
        {Op::read_zero, Op::idle},         // 34
        {Op::idle, Op::read_one},          // 35 port 1 idle_idle
        {Op::read_one, Op::read_one},      // 36 port 0 idle_same_after_one, port 1 one_same_after_idle
        {Op::read_zero, Op::read_zero},    // 37
        {Op::idle, Op::idle},              // 38
        {Op::read_one, Op::read_one},      // 39 both idle_same
        {Op::read_zero, Op::read_zero},    // 40
        {Op::idle, Op::read_zero},         // 41
        {Op::read_one, Op::idle},          // 42 port 0 idle_idle
        {Op::read_one, Op::read_one},      // 43 port 0 one_same_after_idle, port 1 idle_same_after_one
        {Op::read_zero, Op::read_zero},    // 44
        {Op::write_one, Op::idle},         // 45 port 0 write_idle_after_zero_then_one
        {Op::read_one, Op::read_one},      // 46 port 0 write_one_same_after_idle, port 1 idle_same_after_write_one
        {Op::read_zero, Op::read_zero},    // 47
        {Op::idle, Op::read_zero},         // 48
        {Op::masked_write, Op::idle},      // 49 port 0 masked_idle_after_idle_then_one
        {Op::read_one, Op::read_one},      // 50 port 0 masked_same_after_idle, port 1 idle_same_after_masked
        {Op::read_zero, Op::read_zero},    // 51
    };
    return cycles;
}

const std::vector<Cycle>& fresh_sequence()
{
    using Op = Operation;
    static const std::vector<Cycle> cycles = {
        {Op::idle, Op::idle},              // 1
        {Op::write_one, Op::idle},         // 2  port 0 write_idle_after_idle_then_zero
        {Op::read_zero, Op::read_zero},    // 3
        {Op::read_one, Op::read_one},      // 4  both zero_same
        {Op::read_zero, Op::read_zero},    // 5
        {Op::write_zero, Op::idle},        // 6  zeros into the other word, port 1 deselected
        {Op::read_one, Op::read_one},      // 7  port 0 write_zero_same_after_idle, port 1 idle_same_after_write_zero
        {Op::read_zero, Op::read_zero},    // 8
        {Op::idle, Op::read_one},          // 9  port 1 zero_idle, port 0 deselected
        {Op::idle, Op::read_zero},         // 10
    };
    return cycles;
}

const std::vector<Cycle>& same_word_sequence()
{
    using Op = Operation;
    static const std::vector<Cycle> cycles = {
        {Op::idle, Op::idle},              // 1
        {Op::write_one, Op::idle},         // 2  port 0 write_idle_after_idle_then_zero
        {Op::read_zero, Op::read_zero},    // 3
        {Op::read_one, Op::read_one},      // 4  both zero_same
        {Op::read_one, Op::read_one},      // 5  both one_same
        {Op::read_zero, Op::read_zero},    // 6
        {Op::idle, Op::idle},              // 7
        {Op::read_one, Op::read_one},      // 8  both idle_same
        {Op::read_zero, Op::read_zero},    // 9
    };
    return cycles;
}

const std::vector<Cycle>& dip_sequence()
{
    using Op = Operation;
    static const std::vector<Cycle> cycles = {
        {Op::idle, Op::idle},              // 1
        {Op::write_one, Op::idle},         // 2  port 0 write_idle_after_idle_then_zero
        {Op::read_zero, Op::read_zero},    // 3
        {Op::read_one, Op::idle},          // 4  port 0 zero_idle
        {Op::read_one, Op::idle},          // 5  port 0 one_idle
        {Op::read_zero, Op::read_zero},    // 6
        {Op::idle, Op::read_one},          // 7  port 1 zero_idle
        {Op::idle, Op::read_one},          // 8  port 1 one_idle
        {Op::idle, Op::read_zero},         // 9
        {Op::idle, Op::idle},              // 10
        {Op::idle, Op::read_one},          // 11 port 1 idle_idle
        {Op::read_zero, Op::read_zero},    // 12
        {Op::masked_write, Op::idle},      // 13 port 0 masked_idle_after_zero_then_one
        {Op::read_one, Op::read_one},      // 14 port 0 masked_same_after_idle, port 1 idle_same_after_masked
        {Op::read_zero, Op::read_zero},    // 15
        {Op::write_one, Op::idle},         // 16 port 0 write_idle_after_zero_then_one
        {Op::read_one, Op::read_one},      // 17 port 0 write_one_same_after_idle, port 1 idle_same_after_write_one
        {Op::read_one, Op::read_one},      // 18 both one_same
        {Op::read_one, Op::read_zero},     // 19 port 0 one_other
        {Op::read_one, Op::read_one},      // 20 port 0 one_same_after_zero, port 1 zero_same_after_one
        {Op::read_zero, Op::read_zero},    // 21
    };
    return cycles;
}

namespace {

Operation operation(const std::vector<Cycle>& cycles, int cycle, int port)
{
    if (cycle < 1 || cycle > static_cast<int>(cycles.size()))
        return Operation::idle;
    const Cycle& at = cycles[cycle - 1];
    return port == 0 ? at.port0 : at.port1;
}

bool writes(Operation op)
{
    return op == Operation::write_one || op == Operation::write_zero || op == Operation::masked_write;
}

std::string before_name(Operation op)
{
    switch (op) {
    case Operation::read_one:
        return "one";
    case Operation::read_zero:
        return "zero";
    case Operation::idle:
        return "idle";
    case Operation::masked_write:
        return "masked";
    case Operation::write_one:
        return "write_one";
    default:
        return "write_zero";
    }
}

// Port 0's next cycle in the name of a write history
const char* next_name(Operation op)
{
    switch (op) {
    case Operation::read_one:
        return "one";
    case Operation::read_zero:
        return "zero";
    case Operation::write_one:
        return "write_one";
    case Operation::write_zero:
        return "write_zero";
    case Operation::masked_write:
        return "masked_write";
    default:
        return "idle";
    }
}

// Levels of every input before the first edge (index 0) and at each cycle's rising edge
struct Levels {
    std::vector<int> select[2];
    std::vector<int> address[2];
    std::vector<int> write_bar;
    std::vector<int> data;
    std::vector<int> mask;
};

Levels levels(const std::vector<Cycle>& cycles, int word, int other)
{
    Levels result;
    for (int port = 0; port < 2; ++port) {
        result.select[port] = {1};
        result.address[port] = {word};
    }
    result.write_bar = {1};
    result.data = {0};
    result.mask = {1};
    for (int cycle = 1; cycle <= static_cast<int>(cycles.size()); ++cycle) {
        for (int port = 0; port < 2; ++port) {
            Operation op = operation(cycles, cycle, port);
            if (port == 1 && writes(op))
                throw Error("read sequence: port 1 cannot write (cycle " + std::to_string(cycle) + ")");
            result.select[port].push_back(op == Operation::idle ? 1 : 0);
            int address = result.address[port].back();
            if (op == Operation::read_one || op == Operation::write_one || op == Operation::masked_write)
                address = word;
            if (op == Operation::read_zero || op == Operation::write_zero)
                address = other;
            result.address[port].push_back(address);
        }
        Operation op = operation(cycles, cycle, 0);
        result.write_bar.push_back(writes(op) ? 0 : 1);
        result.data.push_back(op == Operation::write_one ? 1 : writes(op) ? 0 : result.data.back());
        result.mask.push_back(op == Operation::masked_write ? 0 : 1);
    }
    return result;
}

std::string loads(const MacroPins& pins, const ReadPlan& plan)
{
    if (plan.bit_loads_pf.size() != static_cast<size_t>(pins.data_bits))
        throw Error("read plan needs one load per data bit");
    std::ostringstream text;
    for (int port = 0; port < 2; ++port)
        for (int bit = 0; bit < pins.data_bits; ++bit)
            text << "CLOAD" << port << "_" << bit << " " << pin("dout" + std::to_string(port), bit) << " 0 " << format(plan.bit_loads_pf[bit]) << "p\n";
    return text.str();
}

// "meas tran" from one crossing to the next, both counted after td
std::string crossing(const std::string& name, const std::string& from, double from_volts, const char* from_edge, const std::string& to, double to_volts,
                     const char* to_edge, double td_ns)
{
    return "meas tran " + name + " trig " + from + " val=" + format(from_volts) + " td=" + seconds(td_ns) + " " + from_edge + "=1 targ " + to +
           " val=" + format(to_volts) + " td=" + seconds(td_ns) + " " + to_edge + "=1\n";
}

// Slew to the last crossing of the far threshold within a window. When the sense amplifier fires,
// its kickback can dip dout back under 90 percent of the supply, and a first crossing then jumps
// with the load; the last crossing is where dout settles.
std::string settled_transition(const std::string& name, const std::string& out, double near_volts, double far_volts, const char* edge, double from_ns,
                               double to_ns)
{
    const std::string window = " from=" + seconds(from_ns) + " to=" + seconds(to_ns) + "\n";
    return "meas tran " + name + "_start when " + out + "=" + format(near_volts) + " " + edge + "=1" + window + "meas tran " + name + "_end when " +
           out + "=" + format(far_volts) + " " + edge + "=LAST" + window + "let " + name + " = " + name + "_end - " + name + "_start\nprint " + name +
           "\n";
}

double stop_time(const ReadPlan& plan)
{
    return plan.stop_ns > 0 ? plan.stop_ns : (plan.cycles.size() + 1) * plan.period_ns;
}

// Clock slew, then the saved vectors and the transient
std::string run_start(const MacroPins& pins, const ReadPlan& plan, size_t run)
{
    std::ostringstream text;
    if (plan.usage_marks && run == 0)
        text << usage_mark();
    text << "echo \"poram run " << run << "\"\n";
    if (plan.clock_edges == 0)
        for (int port = 0; port < 2; ++port)
            text << "alter @vclock" << port << "[pulse] = [ " << clock_pulse(plan, plan.slews_ns[run]) << " ]\n";
    else if (plan.slews_ns.size() != 1)
        throw Error("a clock that stops runs one slew");
    text << "save v(clk0) v(clk1)";
    for (int port = 0; port < 2; ++port)
        for (int bit = 0; bit < pins.data_bits; ++bit)
            text << " v(" << pin("dout" + std::to_string(port), bit) << ")";
    text << "\n" << (plan.usage_marks ? usage_mark() : "") << "tran 10p " << seconds(stop_time(plan)) << " 0 " << seconds(plan.max_step_ns) << "\n"
         << (plan.usage_marks ? usage_mark() : "");
    return text.str();
}

std::string run_suffix(const ReadPlan& plan, size_t run)
{
    return plan.run_names.empty() ? "" : "_" + plan.run_names.at(run);
}

std::map<std::string, std::string> deck_fields(const MacroPins& pins, const ReadPlan& plan, const std::string& runs)
{
    auto fields = common_fields(pins, plan.corner, plan.models, plan.cut_file, plan.state);
    fields["stimulus"] = stimulus(pins, plan);
    fields["loads"] = loads(pins, plan);
    fields["runs"] = runs;
    return fields;
}

// A figure of one run; a missing or failed measure is an error for the point
double figure(const std::map<std::string, std::string>& run, const std::string& name, const std::string& point)
{
    auto found = run.find(name);
    if (found == run.end())
        throw Error(point + ": no measure " + name);
    char* end = nullptr;
    double number = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || !std::isfinite(number))
        throw Error(point + ": measure " + name + " failed (" + found->second + ")");
    return number;
}

// WRITES: WHAT DOUT0 DOES WHILE THE WRITE DRIVERS HOLD THE BITLINES, FOR THE REPORT
std::string write_peak_measures(const MacroPins& pins, const ReadPlan& plan)
{
    std::ostringstream text;
    for (int cycle = 1; cycle <= static_cast<int>(plan.cycles.size()); ++cycle)
        if (writes(operation(plan.cycles, cycle, 0)))
            for (int bit = 0; bit < pins.data_bits; ++bit)
                text << "meas tran write_peak_" << bit << "_c" << cycle << " max v(" << pin("dout0", bit) << ") from="
                     << seconds(cycle * plan.period_ns + plan.high_ns) << " to=" << seconds((cycle + 1) * plan.period_ns) << "\n";
    return text.str();
}

void write_peaks(const std::map<std::string, std::string>& run, const MacroPins& pins, const ReadPlan& plan, const std::string& point, double& ones,
                 double& zeros, double& masked)
{
    for (int cycle = 1; cycle <= static_cast<int>(plan.cycles.size()); ++cycle) {
        Operation op = operation(plan.cycles, cycle, 0);
        if (!writes(op))
            continue;
        for (int bit = 0; bit < pins.data_bits; ++bit) {
            double peak = figure(run, "write_peak_" + std::to_string(bit) + "_c" + std::to_string(cycle), point);
            double& highest = op == Operation::write_one ? ones : op == Operation::write_zero ? zeros : masked;
            highest = std::max(highest, peak);
        }
    }
}

}  // namespace

std::string stimulus(const MacroPins& pins, const ReadPlan& plan)
{
    const Levels input = levels(plan.cycles, plan.word_address, plan.other_address);
    auto bits_of = [](const std::vector<int>& words, int bit) {
        std::vector<int> result;
        for (int word : words)
            result.push_back((word >> bit) & 1);
        return result;
    };
    std::ostringstream text;
    for (int port = 0; port < 2; ++port) {
        const double slew = plan.slews_ns.empty() ? 0.01 : plan.slews_ns[0];
        if (plan.clock_edges > 0)
            text << "VCLOCK" << port << " clk" << port << " 0 " << clock_pwl(plan, slew) << "\n";
        else
            text << "VCLOCK" << port << " clk" << port << " 0 PULSE(" << clock_pulse(plan, slew) << ")\n";
        text << pwl("VSELECT" + std::to_string(port), "csb" + std::to_string(port), input.select[port], plan) << "\n";
        for (int bit = 0; bit < pins.address_bits; ++bit)
            text << pwl("VADDRESS" + std::to_string(port) + "_" + std::to_string(bit), pin("addr" + std::to_string(port), bit),
                        bits_of(input.address[port], bit), plan)
                 << "\n";
    }
    text << pwl("VWRITE0", "web0", input.write_bar, plan) << "\n";
    for (int bit = 0; bit < pins.data_bits; ++bit)
        text << pwl("VDATA" + std::to_string(bit), pin("din0", bit), input.data, plan) << "\n";
    for (int bit = 0; bit < pins.mask_bits; ++bit)
        text << pwl("VMASK" + std::to_string(bit), pin("wmask0", bit), input.mask, plan) << "\n";
    return text.str();
}

std::vector<History> histories(const std::vector<Cycle>& cycles)
{
    std::vector<History> result;
    const int count = static_cast<int>(cycles.size());
    bool ones_stored = false;  // the target word powers up storing 0
    for (int cycle = 1; cycle <= count; ++cycle) {
        for (int port = 0; port < 2; ++port) {
            const Operation op = operation(cycles, cycle, port);
            const bool write_high = port == 0 && (op == Operation::write_one || (op == Operation::masked_write && ones_stored));
            if (op != Operation::read_one && !write_high)
                continue;
            const std::string where = "read sequence: port " + std::to_string(port) + " cycle " + std::to_string(cycle);
            const char* what = write_high ? "the write" : "the read of 1";
            if (cycle == 1 && !write_high)
                throw Error(where + ": a read of 1 needs a cycle before it");
            if (cycle == count || operation(cycles, cycle + 1, port) == Operation::idle)
                throw Error(where + ": " + what + " is not followed by a selected cycle, so dout would not return to 0");
            Operation other = operation(cycles, cycle, 1 - port);
            // The other port reads the target word (same), which holds ones, or the other word of the row (other)
            const std::string other_name = other == Operation::idle        ? "idle"
                                           : writes(other)                 ? "write"
                                           : other == Operation::read_one ? "same"
                                                                           : "other";
            const std::string own_before = before_name(operation(cycles, cycle - 1, port));
            const Operation other_before = operation(cycles, cycle - 1, 1 - port);
            std::string name;
            if (write_high) {
                name = std::string(op == Operation::write_one ? "write" : "masked") + "_" + other_name + "_after_" + own_before + "_then_" +
                       next_name(operation(cycles, cycle + 1, port));
            } else {
                // The other port's previous cycle counts where its sense amplifier fires in this cycle, or where
                // it wrote; it is named where it differs from this port's own
                name = own_before + "_" + other_name;
                if ((other == Operation::read_one || other == Operation::read_zero || writes(other_before)) && before_name(other_before) != own_before)
                    name += "_after_" + before_name(other_before);
            }
            for (const History& earlier : result)
                if (earlier.port == port && earlier.name == name)
                    throw Error(where + ": history " + name + (earlier.write ? " is already written" : " is already read") + " in cycle " +
                                std::to_string(earlier.cycle));
            result.push_back({port, cycle, name, write_high});
        }
        if (operation(cycles, cycle, 0) == Operation::write_one)
            ones_stored = true;
    }
    return result;
}

std::vector<ZeroRead> zero_reads(const std::vector<Cycle>& cycles)
{
    std::vector<ZeroRead> result;
    for (int cycle = 1; cycle <= static_cast<int>(cycles.size()); ++cycle)
        for (int port = 0; port < 2; ++port)
            if (operation(cycles, cycle, port) == Operation::read_zero)
                result.push_back({port, cycle});
    return result;
}

std::string read_deck(const std::string& deck_template, const MacroPins& pins, const ReadPlan& plan)
{
    const double period = plan.period_ns;
    const double supply = plan.corner.supply;
    const double guard = plan.high_ns / 4;
    const auto& threshold = plan.thresholds;
    const std::vector<History> reads = histories(plan.cycles);

    // RUNS, ONE A CLOCK SLEW
    std::ostringstream runs;
    for (size_t run = 0; run < plan.slews_ns.size(); ++run) {
        runs << run_start(pins, plan, run);
        const std::string suffix = run_suffix(plan, run);

        // READS OF 1: RISE AFTER THE FALLING EDGE, RETURN TO 0 AFTER THE NEXT RISING EDGE; WRITES: RETURN ONLY
        for (const History& read : reads)
            for (int bit = 0; bit < pins.data_bits; ++bit) {
                std::string clock = "v(clk" + std::to_string(read.port) + ")";
                std::string out = "v(" + pin("dout" + std::to_string(read.port), bit) + ")";
                std::string tag = std::to_string(read.port) + "_" + std::to_string(bit) + "_" + read.name + suffix;
                const double after_fall = read.cycle * period + plan.high_ns - guard;
                const double after_rise = (read.cycle + 1) * period - guard;
                if (!read.write) {
                    runs << crossing("rise_delay_" + tag, clock, threshold.input_fall * supply, "fall", out, threshold.output_rise * supply, "rise",
                                     after_fall);
                    runs << settled_transition("rise_transition_" + tag, out, threshold.slew_lower * supply, threshold.slew_upper * supply, "rise",
                                               after_fall, (read.cycle + 1) * period);
                }
                runs << crossing("fall_delay_" + tag, clock, threshold.input_rise * supply, "rise", out, threshold.output_fall * supply, "fall", after_rise);
                runs << settled_transition("fall_transition_" + tag, out, threshold.slew_upper * supply, threshold.slew_lower * supply, "fall", after_rise,
                                           (read.cycle + 1) * period + plan.high_ns);
            }

        // READS OF 0: DOUT STAYS LOW FROM THE FALLING EDGE TO THE NEXT RISING EDGE
        for (const ZeroRead& read : zero_reads(plan.cycles))
            for (int bit = 0; bit < pins.data_bits; ++bit)
                runs << "meas tran zero_peak_" << read.port << "_" << bit << "_c" << read.cycle << suffix << " max v("
                     << pin("dout" + std::to_string(read.port), bit) << ") from=" << seconds(read.cycle * period + plan.high_ns) << " to="
                     << seconds((read.cycle + 1) * period) << "\n";

        if (plan.run_names.empty())
            runs << write_peak_measures(pins, plan);
    }
    return fill(deck_template, deck_fields(pins, plan, runs.str()));
}

std::vector<Cycle> hold_sequence(int deselected_cycles)
{
    if (deselected_cycles < 1)
        throw Error("hold sequence needs at least one deselected cycle");
    std::vector<Cycle> cycles = {{Operation::idle, Operation::idle}, {Operation::write_one, Operation::idle}, {Operation::read_one, Operation::read_one}};
    cycles.resize(cycles.size() + deselected_cycles, Cycle{});
    return cycles;
}

namespace {

int hold_read_cycle(const ReadPlan& plan)
{
    for (int cycle = 1; cycle <= static_cast<int>(plan.cycles.size()); ++cycle)
        if (operation(plan.cycles, cycle, 0) == Operation::read_one && operation(plan.cycles, cycle, 1) == Operation::read_one) {
            for (int later = cycle + 1; later <= static_cast<int>(plan.cycles.size()); ++later)
                if (operation(plan.cycles, later, 0) != Operation::idle || operation(plan.cycles, later, 1) != Operation::idle)
                    throw Error("hold sequence: cycle " + std::to_string(later) + " after the read is not deselected");
            if (cycle == static_cast<int>(plan.cycles.size()))
                throw Error("hold sequence: no deselected cycle after the read");
            return cycle;
        }
    throw Error("hold sequence: no read of 1 on both ports");
}

}  // namespace

std::string hold_deck(const std::string& deck_template, const MacroPins& pins, const ReadPlan& plan)
{
    if (plan.slews_ns.size() != 1)
        throw Error("hold deck runs one clock slew");
    const int read = hold_read_cycle(plan);
    const double period = plan.period_ns;
    const double supply = plan.corner.supply;
    const double guard = plan.high_ns / 4;
    std::ostringstream runs;
    runs << run_start(pins, plan, 0);
    for (int port = 0; port < 2; ++port)
        for (int bit = 0; bit < pins.data_bits; ++bit) {
            std::string clock = "v(clk" + std::to_string(port) + ")";
            std::string out = "v(" + pin("dout" + std::to_string(port), bit) + ")";
            std::string tag = std::to_string(port) + "_" + std::to_string(bit);
            const auto& threshold = plan.thresholds;
            runs << crossing("rise_delay_" + tag, clock, threshold.input_fall * supply, "fall", out, threshold.output_rise * supply, "rise",
                             read * period + plan.high_ns - guard);
            runs << crossing("hold_" + tag, clock, threshold.input_rise * supply, "rise", out, threshold.output_fall * supply, "fall", (read + 1) * period - guard);
            runs << "meas tran lowest_" << tag << " min " << out << " from=" << seconds((read + 1) * period) << " to=" << seconds(stop_time(plan))
                 << "\n";
        }
    runs << write_peak_measures(pins, plan);
    return fill(deck_template, deck_fields(pins, plan, runs.str()));
}

HoldResult parse_hold(const std::string& output, const MacroPins& pins, const ReadPlan& plan, const std::string& deck)
{
    auto runs = measured_runs(output);
    if (runs.size() != 1)
        throw Error(deck + ": " + std::to_string(runs.size()) + " of 1 runs finished");
    const int read = hold_read_cycle(plan);
    const double window = stop_time(plan) - (read + 1) * plan.period_ns;
    const double threshold = plan.thresholds.output_fall * plan.corner.supply;
    HoldResult result;
    result.ports.resize(2);
    double masked = 0;  // the hold sequence has no masked write
    write_peaks(runs[0], pins, plan, deck, result.write_one_peak_v, result.write_zero_peak_v, masked);
    for (int port = 0; port < 2; ++port) {
        Hold& hold = result.ports[port];
        hold.held_ns = window;
        hold.lowest_v = plan.corner.supply;
        for (int bit = 0; bit < pins.data_bits; ++bit) {
            std::string tag = std::to_string(port) + "_" + std::to_string(bit);
            std::string where = deck + ", dout" + std::to_string(port) + "[" + std::to_string(bit) + "]";
            figure(runs[0], "rise_delay_" + tag, where);
            double lowest = figure(runs[0], "lowest_" + tag, where);
            hold.lowest_v = std::min(hold.lowest_v, lowest);
            // ngspice prints nothing for a measure that did not trigger; dout must then never have crossed
            if (runs[0].count("hold_" + tag) == 0) {
                if (lowest <= threshold)
                    throw Error(where + ": no measure hold_" + tag + " though dout fell to " + format(lowest) + " V");
                continue;
            }
            double held = figure(runs[0], "hold_" + tag, where) * 1e9;
            if (lowest > threshold)
                throw Error(where + ": hold_" + tag + " = " + format(held) + " ns though dout stayed above " + format(lowest) + " V");
            if (!hold.fell || held < hold.held_ns)
                hold.held_ns = held;
            hold.fell = true;
        }
    }
    return result;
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
    result.histories = histories(plan.cycles);
    for (size_t run = 0; run < runs.size(); ++run) {
        std::string point = deck + " at clock slew " + format(plan.slews_ns[run]) + " ns";
        const std::string suffix = run_suffix(plan, run);
        std::vector<std::vector<BitArcs>> reads;
        for (const History& read : result.histories) {
            std::vector<BitArcs> bits;
            for (int bit = 0; bit < pins.data_bits; ++bit) {
                std::string tag = std::to_string(read.port) + "_" + std::to_string(bit) + "_" + read.name + suffix;
                std::string where = point + ", dout" + std::to_string(read.port) + "[" + std::to_string(bit) + "] after " + read.name;
                BitArcs arcs;
                if (!read.write) {
                    arcs.rise_delay_ns = figure(runs[run], "rise_delay_" + tag, where) * 1e9;
                    arcs.rise_transition_ns = figure(runs[run], "rise_transition_" + tag, where) * 1e9;
                    if (arcs.rise_delay_ns <= 0 || arcs.rise_delay_ns >= plan.period_ns - plan.high_ns)
                        throw Error(where + ": read of 1 did not rise before the next rising edge");
                }
                arcs.fall_delay_ns = figure(runs[run], "fall_delay_" + tag, where) * 1e9;
                arcs.fall_transition_ns = figure(runs[run], "fall_transition_" + tag, where) * 1e9;
                // A fall before the next rising edge is the kickback's dip through the output threshold
                if (arcs.fall_delay_ns <= 0)
                    throw Error(where + ": dout fell through the output threshold " + format(-arcs.fall_delay_ns) +
                                " ns before the next rising edge");
                if (arcs.fall_delay_ns >= plan.high_ns)
                    throw Error(where + ": dout did not return to 0 while the clock was high");
                bits.push_back(arcs);
            }
            reads.push_back(bits);
        }
        for (const ZeroRead& read : zero_reads(plan.cycles))
            for (int bit = 0; bit < pins.data_bits; ++bit) {
                std::string name = "zero_peak_" + std::to_string(read.port) + "_" + std::to_string(bit) + "_c" + std::to_string(read.cycle) + suffix;
                double peak = figure(runs[run], name, point);
                if (peak >= 0.1 * plan.corner.supply)
                    throw Error(point + ", dout" + std::to_string(read.port) + "[" + std::to_string(bit) + "]: read of 0 in cycle " +
                                std::to_string(read.cycle) + " reached " + format(peak) + " V");
                result.zero_peak_v = std::max(result.zero_peak_v, peak);
            }
        if (plan.run_names.empty())
            write_peaks(runs[run], pins, plan, point, result.write_one_peak_v, result.write_zero_peak_v, result.masked_write_peak_v);
        result.arcs.push_back(reads);
    }
    return result;
}

}  // namespace poram::measure
