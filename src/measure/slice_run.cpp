#include "measure/slice_run.h"

#include "netlist/cut.h"
#include "netlist/spice.h"
#include "netlist/wire.h"
#include "ngspice/kit.h"
#include "ngspice/runner.h"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <limits>
#include <memory>
#include <mutex>
#include <sstream>
#include <tuple>

namespace poram::measure {

using ngspice::Corner;
using ngspice::Job;
using ngspice::MacroPins;
using ngspice::Paths;
using ngspice::corner;
using ngspice::fill;
using ngspice::format;
using ngspice::kit_paths;
using ngspice::macro_pins;
using ngspice::ngspice_command;
using ngspice::read_text;
using ngspice::run_jobs;
using ngspice::worker_count;

namespace {

std::string seconds(double nanoseconds)
{
    return format(nanoseconds) + "n";
}

std::string bus_pin(const std::string& bus, int bit)
{
    return bus + "[" + std::to_string(bit) + "]";
}

double measured(const std::map<std::string, std::string>& run, const std::string& name)
{
    auto found = run.find(name);
    if (found == run.end())
        return std::numeric_limits<double>::quiet_NaN();
    char* end = nullptr;
    double number = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0')
        return std::numeric_limits<double>::quiet_NaN();
    return number;
}

ReadPlan read_plan(const SlicePlan& plan)
{
    ReadPlan read;
    read.models = plan.models;
    read.corner = plan.corner;
    read.thresholds = plan.thresholds;
    read.period_ns = plan.period_ns;
    read.high_ns = plan.high_ns;
    read.cycles = slice_sequence();
    read.slews_ns = {plan.slew_ns};
    read.word_address = plan.word_address;
    read.other_address = plan.other_address;
    read.max_step_ns = plan.max_step_ns;
    return read;
}

std::string size_name(const SliceSize& size, bool wire)
{
    return "n" + std::to_string(size.rows) + "_m" + std::to_string(size.columns) + (wire ? "_rc" : "");
}

netlist::SliceOptions slice_options(const SliceSetup& setup, const SliceSize& size, const netlist::WireRc* wire)
{
    netlist::SliceOptions options;
    options.rows = size.rows;
    options.columns = size.columns;
    options.bit = setup.bit;
    options.row = setup.macro.row;
    options.column = setup.macro.column;
    options.other_column = setup.macro.other_column;
    options.wire = wire;
    return options;
}

std::string figure_text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4f", value);
    return std::isfinite(value) ? buffer : "failed";
}

}  // namespace

const std::vector<Cycle>& slice_sequence()
{
    using Op = Operation;
    static const std::vector<Cycle> cycles = {
        {Op::idle, Op::idle},
        {Op::read_zero, Op::read_zero},
        {Op::read_one, Op::read_one},
        {Op::read_zero, Op::read_zero},
    };
    return cycles;
}

std::string slice_deck(const std::string& deck_template, const netlist::Slice& slice, const std::string& subckt, const SlicePlan& plan, int bit,
                       const std::vector<std::string>& bench_figures)
{
    const MacroPins pins = macro_pins(slice.name, slice.ports);
    const double supply = plan.corner.supply;
    const double period = plan.period_ns;
    const auto& threshold = plan.thresholds;
    const double after_fall = slice_read_cycle * period + plan.high_ns - plan.high_ns / 4;
    const double stop = (slice_sequence().size() + 1) * period;

    std::ostringstream loads;
    for (int port = 0; port < 2; ++port)
        loads << "CLOAD" << port << " " << bus_pin("dout" + std::to_string(port), bit) << " 0 " << format(plan.load_pf) << "p\n";

    std::ostringstream ports;
    for (size_t i = 0; i < slice.ports.size(); ++i)
        ports << (i && i % 8 == 0 ? "\n+ " : " ") << slice.ports[i];

    std::ostringstream initial;
    for (size_t i = 0; i < slice.state.size(); ++i)
        initial << (i ? " " : ".ic") << " v(xslice." << slice.state[i].net << ")=" << format(slice.state[i].level * supply);

    // FIGURES OF THE READ OF 1, READS OF 0, STORED VALUES
    std::ostringstream runs;
    runs << "echo \"poram run 0\"\n";
    runs << "tran 10p " << seconds(stop) << " 0 " << seconds(plan.max_step_ns) << "\n";
    const bool bench = !bench_figures.empty();
    auto wanted = [&](const std::string& name) { return !bench || std::find(bench_figures.begin(), bench_figures.end(), name) != bench_figures.end(); };
    auto crossing = [&](const std::string& name, const std::string& from, double from_volts, const char* from_edge, const std::string& to,
                        double to_volts) {
        if (!wanted(name))
            return;
        runs << "meas tran " << name << " trig " << from << " val=" << format(from_volts) << " td=" << seconds(after_fall) << " " << from_edge
             << "=1 targ " << to << " val=" << format(to_volts) << " td=" << seconds(after_fall) << " rise=1\n";
    };
    crossing("wordline_delay", "v(wl_en0)", 0.5 * supply, "rise", "v(wl0_far)", 0.5 * supply);
    crossing("bitline_swing", "v(wl0_far)", 0.5 * supply, "rise", "v(swing0)", 0.1 * supply);
    for (int port = 0; port < 2; ++port)
        crossing(port ? "clk_to_dout1" : "clk_to_dout", "v(clk" + std::to_string(port) + ")", threshold.input_fall * supply, "fall",
                 "v(" + bus_pin("dout" + std::to_string(port), bit) + ")", threshold.output_rise * supply);
    for (const ZeroRead& read : zero_reads(slice_sequence()))
        if (!bench)
            runs << "meas tran zero_peak_" << read.port << "_c" << read.cycle << " max v(" << bus_pin("dout" + std::to_string(read.port), bit)
                 << ") from=" << seconds(read.cycle * period + plan.high_ns) << " to=" << seconds((read.cycle + 1) * period) << "\n";
    for (const auto& node : slice.state)
        if (!bench)
            runs << "meas tran " << (node.level ? "lowest_" : "highest_") << node.net << " " << (node.level ? "min" : "max") << " v(xslice."
                 << node.net << ") from=" << seconds(period) << " to=" << seconds(stop) << "\n";

    ReadPlan read = read_plan(plan);
    return fill(deck_template, {{"macro", slice.name},
                                {"slice", slice.name},
                                {"corner", plan.corner.name},
                                {"models", plan.models},
                                {"section", plan.corner.section},
                                {"temperature", format(plan.corner.temperature)},
                                {"supply", format(supply)},
                                {"power", pins.power},
                                {"ground", pins.ground},
                                {"subckt", subckt},
                                {"stimulus", stimulus(pins, read)},
                                {"loads", loads.str()},
                                {"ports", ports.str()},
                                {"initial", initial.str()},
                                {"runs", runs.str()}});
}

SliceFigures parse_slice(const std::string& output, const netlist::Slice& slice, const SlicePlan& plan, const std::string& deck)
{
    auto runs = measured_runs(output);
    if (runs.size() != 1)
        throw Error(deck + ": " + std::to_string(runs.size()) + " of 1 runs finished");
    const auto& run = runs[0];
    const double supply = plan.corner.supply;
    SliceFigures figures;
    figures.wordline_delay_ns = measured(run, "wordline_delay") * 1e9;
    figures.bitline_swing_ns = measured(run, "bitline_swing") * 1e9;
    figures.clk_to_dout_ns = measured(run, "clk_to_dout") * 1e9;
    figures.clk_to_dout1_ns = measured(run, "clk_to_dout1") * 1e9;
    for (const auto& [name, value] : std::vector<std::pair<std::string, double>>{{"wordline delay", figures.wordline_delay_ns},
                                                                                 {"bitline swing", figures.bitline_swing_ns},
                                                                                 {"dout0 rise", figures.clk_to_dout_ns},
                                                                                 {"dout1 rise", figures.clk_to_dout1_ns}})
        if (!std::isfinite(value) || value <= 0)
            figures.problems.push_back(name + " not measured in the read of 1");

    for (const ZeroRead& read : zero_reads(slice_sequence())) {
        std::string name = "zero_peak_" + std::to_string(read.port) + "_c" + std::to_string(read.cycle);
        double peak = measured(run, name);
        if (!std::isfinite(peak))
            throw Error(deck + ": measure " + name + " missing or failed");
        figures.zero_peak_v = std::max(figures.zero_peak_v, peak);
        if (peak > 0.1 * supply)
            figures.problems.push_back("dout" + std::to_string(read.port) + " rose to " + format(peak) + " V in the read of 0 of cycle " +
                                       std::to_string(read.cycle));
    }
    for (const auto& node : slice.state) {
        std::string name = (node.level ? "lowest_" : "highest_") + node.net;
        double extreme = measured(run, name);
        if (!std::isfinite(extreme))
            throw Error(deck + ": measure " + name + " failed");
        if ((node.level && extreme < 0.5 * supply) || (!node.level && extreme > 0.5 * supply)) {
            figures.flipped.push_back(node.net);
            figures.problems.push_back("live cell node " + node.net + " left " + std::to_string(node.level) + " (reached " + format(extreme) + " V)");
        }
    }
    return figures;
}

std::vector<std::string> run_slices(const SliceSetup& setup, const std::vector<std::string>& corners, const std::string& report_path,
                                    const std::string& command_line)
{
    const Paths paths = kit_paths(setup.macro.pdk_root, setup.macro.macro);
    const auto flat = netlist::flatten(netlist::read_spice(paths.netlist), setup.macro.macro);
    const netlist::WireRc wire = netlist::read_wire_rc(setup.wire_file);
    const Thresholds thresholds = header_thresholds(liberty::read_library(paths.kit_tt_liberty).header);
    const std::string slice_template = read_text(setup.macro.decks + "/slice.sp");
    const std::string read_template = read_text(setup.macro.decks + "/read.sp");
    const std::string spiceinit = read_text(paths.spiceinit);
    const std::string root = setup.macro.out + "/slices";

    // SLICES: EVERY SIZE WITH WIRE RC, THE REFERENCE SIZE WITHOUT
    struct Case {
        std::string corner;
        SliceSize size;
        bool wire = true;
        std::shared_ptr<netlist::Slice> slice;
        SliceFigures figures;
        double seconds = 0;
        double peak_mb = 0;
    };
    std::vector<Case> cases;
    std::map<std::string, std::shared_ptr<netlist::Slice>> built;
    auto slice_of = [&](const SliceSize& size, bool with_wire) {
        std::string key = size_name(size, with_wire);
        if (!built.count(key)) {
            built[key] = std::make_shared<netlist::Slice>(netlist::slice_macro(flat, slice_options(setup, size, with_wire ? &wire : nullptr)));
            std::filesystem::create_directories(root);
            std::ofstream(root + "/" + key + ".sp") << "* Poram read slice " << key << " of " << setup.macro.macro << ", written by poram slice\n"
                                                     << built[key]->subckt;
        }
        return built[key];
    };
    for (const auto& corner : corners) {
        for (const auto& size : setup.sizes)
            cases.push_back({corner, size, true, slice_of(size, true), {}, 0, 0});
        cases.push_back({corner, setup.reference, false, slice_of(setup.reference, false), {}, 0, 0});
    }

    // MACRO CUT UNDER THE SAME STIMULUS
    netlist::CutOptions cut_options;
    cut_options.row = setup.macro.row;
    cut_options.column = setup.macro.column;
    cut_options.other_column = setup.macro.other_column;
    cut_options.word_level = 1;
    const netlist::Cut cut = netlist::cut_macro(flat, cut_options);
    const std::string cut_file = std::filesystem::absolute(root + "/macro_cut.sp").string();
    std::ofstream(cut_file) << "* Poram macro cut of " << setup.macro.macro << ", written by poram slice\n" << cut.subckt;
    const MacroPins cut_pins = macro_pins(setup.macro.macro, flat.ports);
    std::map<std::string, SliceFigures> cut_figures;

    // The cut's names of the nets that the slice probes, for a second reading of its wordline and swing
    auto cut_node = [&](int net) {
        for (const auto& [name, hierarchical] : cut.net_map)
            if (hierarchical == flat.net_names[net])
                return "xmacro." + name;
        throw Error(setup.macro.macro + ": the macro cut has no net " + flat.net_names[net]);
    };
    int array = -1;
    for (size_t i = 0; i < flat.blocks.size() && array < 0; ++i)
        if (flat.blocks[i].master == "bitcell_array")
            array = static_cast<int>(i);
    const std::string word_column = std::to_string(setup.bit * (1 << cut.report.column_bits) + setup.macro.column);
    const std::string cut_wl_en = cut_node(flat.net(0, "wl_en0"));
    const std::string cut_wordline = cut_node(flat.net(array, "wl_0_" + std::to_string(setup.macro.row)));
    const std::string cut_bl = cut_node(flat.net(array, "bl_0_" + word_column));
    const std::string cut_br = cut_node(flat.net(array, "br_0_" + word_column));

    std::vector<Job> jobs;
    std::mutex lock;
    for (auto& item : cases) {
        Case* current = &item;
        SlicePlan plan;
        plan.models = paths.models;
        plan.corner = corner(item.corner);
        plan.thresholds = thresholds;
        plan.slew_ns = setup.slew_ns;
        plan.load_pf = setup.load_pf;
        plan.period_ns = setup.macro.period_ns;
        plan.high_ns = setup.macro.high_ns;
        plan.word_address = item.slice->cut.word_address;
        plan.other_address = item.slice->cut.other_address;
        const std::string folder = root + "/" + item.corner + "/" + size_name(item.size, item.wire);
        const std::string subckt = std::filesystem::absolute(root + "/" + size_name(item.size, item.wire) + ".sp").string();
        jobs.push_back({folder, slice_deck(slice_template, *item.slice, ".include \"" + subckt + "\"", plan, setup.bit), spiceinit,
                        [current, plan, folder](const std::string& output) {
                            current->figures = parse_slice(output, *current->slice, plan, folder + "/deck.sp");
                        }});
    }
    for (const auto& corner_name : corners) {
        ReadPlan plan;
        plan.models = paths.models;
        plan.cut_file = cut_file;
        plan.corner = corner(corner_name);
        plan.thresholds = thresholds;
        plan.period_ns = setup.macro.period_ns;
        plan.high_ns = setup.macro.high_ns;
        plan.cycles = slice_sequence();
        plan.slews_ns = {setup.slew_ns};
        plan.bit_loads_pf.assign(cut_pins.data_bits, setup.load_pf);
        plan.word_address = cut.report.word_address;
        plan.other_address = cut.report.other_address;
        plan.state = cut.state;
        const std::string folder = root + "/" + corner_name + "/macro_cut";
        const int bit = setup.bit;
        const double supply = plan.corner.supply;
        const double after_fall = slice_read_cycle * plan.period_ns + plan.high_ns - plan.high_ns / 4;
        std::ostringstream extra;
        extra << "let swing0 = v(" << cut_bl << ") - v(" << cut_br << ")\n"
              << "meas tran wordline_delay trig v(" << cut_wl_en << ") val=" << format(0.5 * supply) << " td=" << seconds(after_fall)
              << " rise=1 targ v(" << cut_wordline << ") val=" << format(0.5 * supply) << " td=" << seconds(after_fall) << " rise=1\n"
              << "meas tran bitline_swing trig v(" << cut_wordline << ") val=" << format(0.5 * supply) << " td=" << seconds(after_fall)
              << " rise=1 targ swing0 val=" << format(0.1 * supply) << " td=" << seconds(after_fall) << " rise=1\n";
        std::string deck = read_deck(read_template, cut_pins, plan);
        const std::string saves = "save v(clk0) v(clk1)";
        const size_t save = deck.find(saves);
        const size_t quit = deck.rfind("\nquit\n");
        if (save == std::string::npos || quit == std::string::npos)
            throw Error(setup.macro.decks + "/read.sp: no save or quit line to place the slice figures in");
        deck.insert(quit + 1, extra.str());
        deck.insert(save + saves.size(), " v(" + cut_wl_en + ") v(" + cut_wordline + ") v(" + cut_bl + ") v(" + cut_br + ")");
        jobs.push_back({folder, deck, spiceinit, [&, plan, folder, corner_name, bit](const std::string& output) {
                            ReadResult result = parse_read(output, cut_pins, plan, folder + "/deck.sp");
                            auto runs = measured_runs(output);
                            SliceFigures figures;
                            figures.clk_to_dout_ns = result.arcs.at(0).at(0).at(bit).rise_delay_ns;
                            figures.wordline_delay_ns = measured(runs.at(0), "wordline_delay") * 1e9;
                            figures.bitline_swing_ns = measured(runs.at(0), "bitline_swing") * 1e9;
                            std::lock_guard<std::mutex> guard(lock);
                            cut_figures[corner_name] = figures;
                        }});
    }
    const int workers = setup.macro.workers > 0 ? setup.macro.workers : worker_count(3.0);
    run_jobs(jobs, workers);
    for (size_t i = 0; i < cases.size(); ++i) {
        cases[i].seconds = jobs[i].seconds;
        cases[i].peak_mb = jobs[i].peak_mb;
    }

    // REPORT
    std::time_t now = std::time(nullptr);
    char date[32];
    std::strftime(date, sizeof date, "%Y-%m-%d", std::gmtime(&now));
    std::ostringstream report;
    report << "# Read slice figures of " << setup.macro.macro << ", bit " << setup.bit << ", written by poram slice on " << date << " with "
           << ngspice_command() << "\n# " << command_line << "\n# Clock slew " << format(setup.slew_ns) << " ns, dout load " << format(setup.load_pf)
           << " pF on both ports, period " << format(setup.macro.period_ns) << " ns, high " << format(setup.macro.high_ns)
           << " ns. Both ports read the other cell (0), then the live cell (1), then the other cell.\n"
           << "# wordline: wl_en0 to the far end of wl0; swing: wl0 far end to bl0 - br0 at 10 percent of the supply above the mux;\n"
           << "# clk_to_dout: falling clk0 to dout0 at 50 percent (port 1 beside it). Times in ns.\n\n"
           << "# corner N M wire wordline swing clk_to_dout clk_to_dout1 zero_peak_v reads seconds peak_mb\n";
    std::vector<std::string> failures;
    for (const auto& item : cases) {
        report << "slice " << item.corner << " " << item.size.rows << " " << item.size.columns << " " << (item.wire ? "rc" : "none") << " "
               << figure_text(item.figures.wordline_delay_ns) << " " << figure_text(item.figures.bitline_swing_ns) << " "
               << figure_text(item.figures.clk_to_dout_ns) << " " << figure_text(item.figures.clk_to_dout1_ns) << " " << figure_text(item.figures.zero_peak_v)
               << " " << (item.figures.problems.empty() ? "correct" : "WRONG") << " " << format(std::round(item.seconds)) << " "
               << format(std::round(item.peak_mb)) << "\n";
        for (const auto& problem : item.figures.problems) {
            std::string text = item.corner + " " + size_name(item.size, item.wire) + ": " + problem;
            report << "# finding: " << text << "\n";
            failures.push_back(text);
        }
    }
    report << "\n# Held cells of each slice: on each kept column, on the row, on each replica column\n";
    for (const auto& [key, slice] : built)
        report << "held " << key << " " << slice->report.column_held << " " << slice->report.row_held << " " << slice->report.replica_held << "\n";

    // SLICE WITHOUT WIRE RC AGAINST THE MACRO CUT
    report << "\n# corner figure slice_ns macro_cut_ns difference_ns difference_pct within (5 percent or 2 ps)\n";
    for (const auto& item : cases) {
        if (item.wire)
            continue;
        const SliceFigures& cut_value = cut_figures.at(item.corner);
        for (const auto& [name, ours, theirs] : std::vector<std::tuple<std::string, double, double>>{
                 {"clk_to_dout", item.figures.clk_to_dout_ns, cut_value.clk_to_dout_ns},
                 {"wordline", item.figures.wordline_delay_ns, cut_value.wordline_delay_ns},
                 {"swing", item.figures.bitline_swing_ns, cut_value.bitline_swing_ns}}) {
            double difference = ours - theirs;
            bool within = std::fabs(difference) <= std::max(0.05 * theirs, 0.002);
            report << "compare " << item.corner << " " << name << " " << figure_text(ours) << " " << figure_text(theirs) << " " << figure_text(difference)
                   << " " << format(100 * difference / theirs) << " " << (within ? "yes" : "no") << "\n";
            if (!within)
                failures.push_back(item.corner + " " + name + ": the slice without wire RC differs from the macro cut by " +
                                   format(100 * difference / theirs) + " percent");
        }
    }
    std::ofstream(report_path) << report.str();
    return failures;
}

SliceFigures recorded_figures(const std::string& report_text, const std::string& report_path, const std::string& corner_name, int rows, int columns,
                              bool wire)
{
    std::istringstream lines(report_text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream words(line);
        std::string kind, corner_word, wire_word, reads;
        int line_rows = 0, line_columns = 0;
        if (!(words >> kind) || kind != "slice")
            continue;
        std::string wordline, swing, clk, clk1, peak;
        if (!(words >> corner_word >> line_rows >> line_columns >> wire_word >> wordline >> swing >> clk >> clk1 >> peak >> reads))
            throw Error(report_path + ":" + std::to_string(number) + ": unreadable slice line");
        if (corner_word != corner_name || line_rows != rows || line_columns != columns || (wire_word == "rc") != wire)
            continue;
        if (reads != "correct" && reads != "WRONG")
            throw Error(report_path + ":" + std::to_string(number) + ": unreadable read verdict '" + reads + "'");
        SliceFigures figures;
        auto value = [&](const std::string& word) {
            if (word == "failed")
                return std::numeric_limits<double>::quiet_NaN();
            try {
                size_t used = 0;
                double number_value = std::stod(word, &used);
                if (used == word.size() && number_value > 0)
                    return number_value;
            } catch (const std::exception&) {
            }
            throw Error(report_path + ":" + std::to_string(number) + ": unreadable figure '" + word + "'");
        };
        figures.wordline_delay_ns = value(wordline);
        figures.bitline_swing_ns = value(swing);
        figures.clk_to_dout_ns = value(clk);
        figures.clk_to_dout1_ns = value(clk1);
        if (reads == "WRONG")
            figures.problems.push_back("the recorded slice read wrongly");
        return figures;
    }
    throw Error(report_path + ": no recorded slice at " + corner_name + ", N = " + std::to_string(rows) + ", M = " + std::to_string(columns) +
                (wire ? " with" : " without") + " wire RC");
}

SignoffBench slice_bench(const SliceSetup& setup, const std::vector<std::string>& corners, const std::string& recorded_path, const std::string& folder)
{
    const Paths paths = kit_paths(setup.macro.pdk_root, setup.macro.macro);
    const auto flat = netlist::flatten(netlist::read_spice(paths.netlist), setup.macro.macro);
    const netlist::WireRc wire = netlist::read_wire_rc(setup.wire_file);
    const Thresholds thresholds = header_thresholds(liberty::read_library(paths.kit_tt_liberty).header);
    const std::string recorded = read_text(recorded_path);
    const std::string bench_template = read_text(setup.macro.decks + "/signoff_slice.sp");

    const netlist::Slice wired = netlist::slice_macro(flat, slice_options(setup, setup.reference, &wire));
    const netlist::Slice bare = netlist::slice_macro(flat, slice_options(setup, setup.reference, nullptr));

    SignoffBench bench;
    std::ostringstream toml;
    toml << "# Written by poram slice-bench from " << std::filesystem::path(recorded_path).filename().string() << ": the read slice at N = "
         << setup.reference.rows << ", M = " << setup.reference.columns << ", held to its recorded figures\n\n";
    auto row = [&](const std::string& bench_name, const std::string& figure, double value, const std::string& corner_name, const std::string& about) {
        double bound = std::max(0.05 * value, 0.002);
        char limits[96];
        std::snprintf(limits, sizeof limits, "min = %.10g\nmax = %.10g", (value - bound) * 1e-9, (value + bound) * 1e-9);
        toml << "[[spec]]\nname = \"" << bench_name << "." << figure << "\"\nfigure = \"" << bench_name << "." << figure << "\"\n" << limits
             << "\nunit = \"s\"\nabout = \"" << about << ", recorded " << format(value) << " ns\"\ncorners = [\"" << corner_name
             << "\"]\nreason = \"the bound is this corner's recorded figure\"\n\n";
    };
    auto add_deck = [&](const std::string& name, const netlist::Slice& slice, const Corner& at, const std::vector<std::string>& figures) {
        SlicePlan plan;
        plan.corner = at;
        plan.thresholds = thresholds;
        plan.slew_ns = setup.slew_ns;
        plan.load_pf = setup.load_pf;
        plan.period_ns = setup.macro.period_ns;
        plan.high_ns = setup.macro.high_ns;
        plan.word_address = slice.cut.word_address;
        plan.other_address = slice.cut.other_address;
        bench.decks.emplace_back(name, slice_deck(bench_template, slice, slice.subckt, plan, setup.bit, figures));
        toml << "[[bench]]\nname = \"" << name << "\"\ndeck = \"" << folder << "/" << name << ".sp\"\n\n";
    };
    for (const auto& corner_name : corners) {
        const Corner& at = corner(corner_name);
        const SliceFigures with_wire = recorded_figures(recorded, recorded_path, corner_name, setup.reference.rows, setup.reference.columns, true);
        if (!std::isfinite(with_wire.bitline_swing_ns))
            throw Error(recorded_path + ": no recorded bitline swing time at " + corner_name);
        const std::string name = "slice_" + corner_name;
        if (with_wire.problems.empty()) {
            add_deck(name, wired, at, {"wordline_delay", "bitline_swing", "clk_to_dout"});
            row(name, "bitline_swing", with_wire.bitline_swing_ns, corner_name, "bitline swing time of the read slice with wire RC");
            row(name, "clk_to_dout", with_wire.clk_to_dout_ns, corner_name, "clk-to-dout of the read slice with wire RC");
            continue;
        }
        add_deck(name, wired, at, {"wordline_delay", "bitline_swing"});
        row(name, "bitline_swing", with_wire.bitline_swing_ns, corner_name, "bitline swing time of the read slice with wire RC");
        const SliceFigures without = recorded_figures(recorded, recorded_path, corner_name, setup.reference.rows, setup.reference.columns, false);
        if (!without.problems.empty() || !std::isfinite(without.clk_to_dout_ns))
            throw Error(recorded_path + ": the slice read wrongly at " + corner_name + " with and without wire RC, so no clk-to-dout is recorded");
        add_deck(name + "_bare", bare, at, {"wordline_delay", "bitline_swing", "clk_to_dout"});
        row(name + "_bare", "bitline_swing", without.bitline_swing_ns, corner_name, "bitline swing time of the read slice without wire RC");
        row(name + "_bare", "clk_to_dout", without.clk_to_dout_ns, corner_name,
            "clk-to-dout of the read slice without wire RC, because with it the recorded read was wrong");
    }
    bench.spec_toml = toml.str();
    return bench;
}

}  // namespace poram::measure
