#include "measure/flow.h"

#include "netlist/cut.h"
#include "ngspice/kit.h"
#include "ngspice/runner.h"

#include <algorithm>
#include <chrono>
#include <ctime>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>

namespace poram::measure {

using ngspice::Corner;
using ngspice::Job;
using ngspice::MacroPins;
using ngspice::Paths;
using ngspice::format;
using ngspice::kit_paths;
using ngspice::macro_pins;
using ngspice::read_text;
using ngspice::run_jobs;
using ngspice::worker_count;

namespace {

double lef_area(const std::string& path, const std::string& macro)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error(path + ": cannot open");
    std::string line;
    bool inside = false;
    while (std::getline(stream, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == "MACRO") {
            std::string name;
            words >> name;
            inside = name == macro;
        }
        if (inside && first == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            if (words >> width >> by >> height && by == "BY")
                return width * height;
            throw Error(path + ": unreadable SIZE of " + macro);
        }
    }
    throw Error(path + ": no SIZE for " + macro);
}

std::string grid_text(const Grid& grid)
{
    std::ostringstream text;
    for (size_t slew = 0; slew < grid.size(); ++slew) {
        text << slew;
        for (double value : grid[slew])
            text << " " << format(value);
        text << "\n";
    }
    return text.str();
}

}  // namespace

CutFiles make_cut(const Setup& setup)
{
    Paths paths = kit_paths(setup.pdk_root, setup.macro);
    auto spice = netlist::read_spice(paths.netlist);
    auto flat = netlist::flatten(spice, setup.macro);
    netlist::CutOptions options;
    options.row = setup.row;
    options.column = setup.column;
    options.other_column = setup.other_column;
    CutFiles files{netlist::cut_macro(flat, options), macro_pins(setup.macro, flat.ports)};
    return files;
}

Thresholds header_thresholds(const liberty::Header& header)
{
    Thresholds thresholds;
    thresholds.input_rise = header.threshold("input_threshold_pct_rise") / 100;
    thresholds.input_fall = header.threshold("input_threshold_pct_fall") / 100;
    thresholds.output_rise = header.threshold("output_threshold_pct_rise") / 100;
    thresholds.output_fall = header.threshold("output_threshold_pct_fall") / 100;
    thresholds.slew_lower = header.threshold("slew_lower_threshold_pct_rise") / 100;
    thresholds.slew_upper = header.threshold("slew_upper_threshold_pct_rise") / 100;
    return thresholds;
}

static std::string save_cut(const Setup& setup, const CutFiles& files)
{
    std::filesystem::create_directories(setup.out);
    std::string path = setup.out + "/cut.sp";
    std::ofstream(path) << "* Poram macro cut of " << setup.macro << ", row " << setup.row << ", written by poram cut\n"
                        << files.cut.subckt;
    std::ofstream nets(setup.out + "/cut_nets.txt");
    for (const auto& [net, hierarchical] : files.cut.net_map)
        nets << net << " " << hierarchical << "\n";
    const auto& report = files.cut.report;
    std::ofstream(setup.out + "/cut.txt") << "flat_devices " << report.flat_devices << "\nlive_devices " << report.live_devices
                                          << "\nlive_after_merge " << report.live_after_merge << "\nloads_before_merge " << report.loads_before_merge
                                          << "\nloads_after_merge " << report.loads_after_merge << "\ndropped_devices " << report.dropped_devices
                                          << "\nunknown_holds " << report.unknown_holds << "\nlive_cells " << report.live_cells << "\nword_address "
                                          << report.word_address << "\nother_address " << report.other_address << "\n";
    return path;
}

std::string write_cut(const Setup& setup)
{
    return save_cut(setup, make_cut(setup));
}

const std::vector<ArcFigure>& arc_figures()
{
    static const std::vector<ArcFigure> figures = {
        {"rise_delay", "falling_edge", "cell_rise", &HistoryTables::rise_delay, true},
        {"rise_transition", "falling_edge", "rise_transition", &HistoryTables::rise_transition, true},
        {"fall_delay", "rising_edge", "cell_fall", &HistoryTables::fall_delay, false},
        {"fall_transition", "rising_edge", "fall_transition", &HistoryTables::fall_transition, false},
    };
    return figures;
}

bool takes_part(const HistoryTables& history, Grid HistoryTables::*grid)
{
    return !history.write || grid == &HistoryTables::fall_delay || grid == &HistoryTables::fall_transition;
}

void match_sequence(const Measured& measured, const std::vector<History>& sequence, const std::string& source)
{
    for (int port = 0; port < 2; ++port) {
        std::vector<std::pair<std::string, bool>> expected, found;
        for (const History& step : sequence)
            if (step.port == port)
                expected.emplace_back(step.name, step.write);
        if (static_cast<size_t>(port) < measured.histories.size())
            for (const HistoryTables& tables : measured.histories[port])
                found.emplace_back(tables.name, tables.write);
        if (found == expected)
            continue;
        std::string differences;
        for (const auto& step : expected)
            if (std::find(found.begin(), found.end(), step) == found.end())
                differences += " missing " + step.first + (step.second ? " (write)" : "");
        for (const auto& tables : found)
            if (std::find(expected.begin(), expected.end(), tables) == expected.end())
                differences += " extra " + tables.first + (tables.second ? " (write)" : "");
        if (differences.empty())
            differences = " out of order";
        throw Error(source + ": the measured histories of port " + std::to_string(port) + " are not those of the read sequence:" + differences);
    }
}

Selected select_history(const std::vector<HistoryTables>& histories, const ArcFigure& figure)
{
    auto first = std::find_if(histories.begin(), histories.end(), [&](const HistoryTables& history) { return takes_part(history, figure.grid); });
    if (first == histories.end())
        throw Error(std::string("no history for ") + figure.name);
    Selected selected;
    selected.values = *first.*figure.grid;
    selected.history.assign(selected.values.size(), {});
    for (size_t slew = 0; slew < selected.values.size(); ++slew)
        selected.history[slew].assign(selected.values[slew].size(), first->name);
    for (const HistoryTables& history : histories) {
        if (!takes_part(history, figure.grid))
            continue;
        const Grid& grid = history.*figure.grid;
        if (grid.size() != selected.values.size())
            throw Error(history.name + ": " + figure.name + " has " + std::to_string(grid.size()) + " slews, expected " +
                        std::to_string(selected.values.size()));
        for (size_t slew = 0; slew < grid.size(); ++slew) {
            if (grid[slew].size() != selected.values[slew].size())
                throw Error(history.name + ": " + figure.name + " has a row of " + std::to_string(grid[slew].size()) + " loads");
            for (size_t load = 0; load < grid[slew].size(); ++load) {
                double value = grid[slew][load];
                double& best = selected.values[slew][load];
                if (figure.largest ? value > best : value < best) {
                    best = value;
                    selected.history[slew][load] = history.name;
                }
            }
        }
    }
    return selected;
}

std::string setting_history(const std::vector<HistoryTables>& histories, Grid HistoryTables::*grid, bool largest, const std::vector<double>& slews_ns,
                            const std::vector<double>& loads_pf, double slew_ns, double load_pf)
{
    std::string name;
    double best = 0;
    for (const HistoryTables& history : histories) {
        if (!takes_part(history, grid))
            continue;
        liberty::Table table;
        table.name = history.name;
        table.index_1 = slews_ns;
        table.index_2 = loads_pf;
        table.values = history.*grid;
        double value = table.at(slew_ns, load_pf);
        if (name.empty() || (largest ? value > best : value < best)) {
            best = value;
            name = history.name;
        }
    }
    if (name.empty())
        throw Error("no history to set a value");
    return name;
}

std::string write_measured(const Measured& measured)
{
    std::ostringstream text;
    text << "corner " << measured.corner << "\nslews";
    for (double slew : measured.slews_ns)
        text << " " << format(slew);
    text << "\nloads";
    for (double load : measured.loads_pf)
        text << " " << format(load);
    text << "\nbit_spread " << format(measured.bit_spread_ns) << "\nzero_peak " << format(measured.zero_peak_v) << "\n";
    for (size_t port = 0; port < measured.histories.size(); ++port)
        for (const HistoryTables& history : measured.histories[port]) {
            text << "history " << port << " " << history.name << (history.write ? " write" : "") << "\n";
            for (const ArcFigure& figure : arc_figures())
                if (takes_part(history, figure.grid))
                    text << figure.name << "\n" << grid_text(history.*figure.grid);
        }
    text << "capacitance\n";
    for (const auto& [pin, value] : measured.capacitance_pf)
        text << pin << " " << format(value) << "\n";
    text << "end\n";
    return text.str();
}

Measured read_measured(const std::string& text, const std::string& source)
{
    Measured measured;
    std::istringstream stream(text);
    std::string line;
    std::string section;
    HistoryTables* history = nullptr;
    Grid* grid = nullptr;
    int number = 0;
    bool ended = false;
    auto fail = [&](const std::string& message) { throw Error(source + ":" + std::to_string(number) + ": " + message); };
    auto check_history = [&]() {
        if (!history)
            return;
        for (const ArcFigure& figure : arc_figures())
            if (takes_part(*history, figure.grid) && (history->*figure.grid).size() != measured.slews_ns.size())
                fail("history " + history->name + " has " + std::to_string((history->*figure.grid).size()) + " rows of " + figure.name + " for " +
                     std::to_string(measured.slews_ns.size()) + " slews");
    };
    while (std::getline(stream, line)) {
        ++number;
        std::istringstream words(line);
        std::string first;
        if (!(words >> first))
            continue;
        if (first == "end") {
            ended = true;
            break;
        }
        const ArcFigure* figure = nullptr;
        for (const ArcFigure& candidate : arc_figures())
            if (first == candidate.name)
                figure = &candidate;
        if (first == "corner") {
            words >> measured.corner;
        } else if (first == "slews" || first == "loads") {
            auto& values = first == "slews" ? measured.slews_ns : measured.loads_pf;
            for (double value; words >> value;)
                values.push_back(value);
        } else if (first == "bit_spread" || first == "zero_peak") {
            if (!(words >> (first == "bit_spread" ? measured.bit_spread_ns : measured.zero_peak_v)))
                fail("bad " + first);
        } else if (first == "history") {
            check_history();
            size_t port = 0;
            std::string name, kind, more;
            if (!(words >> port >> name) || port > 1 || (words >> kind && kind != "write") || words >> more)
                fail("unparsed history line '" + line + "'");
            if (measured.histories.size() <= port)
                measured.histories.resize(port + 1);
            for (const HistoryTables& earlier : measured.histories[port])
                if (earlier.name == name)
                    fail("history " + name + " of port " + std::to_string(port) + " appears twice");
            measured.histories[port].push_back({name, {}, {}, {}, {}, kind == "write"});
            history = &measured.histories[port].back();
            grid = nullptr;
            section = "history";
        } else if (figure) {
            if (!history)
                fail(std::string(figure->name) + " outside a history");
            if (!takes_part(*history, figure->grid))
                fail(std::string(figure->name) + " in the write history " + history->name + ", which has no rise");
            grid = &(history->*figure->grid);
            if (!grid->empty())
                fail(std::string(figure->name) + " appears twice in history " + history->name);
        } else if (first == "capacitance") {
            check_history();
            history = nullptr;
            grid = nullptr;
            section = first;
        } else if (section == "capacitance") {
            double value = 0;
            if (!(words >> value))
                fail("bad capacitance of " + first);
            measured.capacitance_pf[first] = value;
        } else if (grid) {
            size_t slew = 0;
            std::istringstream slew_word(first);
            if (!(slew_word >> slew) || !slew_word.eof() || slew != grid->size() || slew >= measured.slews_ns.size())
                fail("unparsed table row '" + line + "'");
            grid->emplace_back();
            for (double value; words >> value;)
                grid->back().push_back(value);
            if (!words.eof())
                fail("unparsed value in '" + line + "'");
            if (grid->back().size() != measured.loads_pf.size())
                fail("table row has " + std::to_string(grid->back().size()) + " values for " + std::to_string(measured.loads_pf.size()) + " loads");
        } else {
            fail("unparsed line '" + line + "'");
        }
    }
    if (!ended)
        fail("file ends before 'end'");
    auto has_read = [](const std::vector<HistoryTables>& port) {
        return std::any_of(port.begin(), port.end(), [](const HistoryTables& history) { return !history.write; });
    };
    if (measured.histories.size() != 2 || !has_read(measured.histories[0]) || !has_read(measured.histories[1]))
        fail("a port has no read history");
    return measured;
}

Measured worst_bits(const ReadResult& result, const std::vector<double>& slews_ns, const std::vector<double>& loads_pf)
{
    Measured measured;
    measured.slews_ns = slews_ns;
    measured.loads_pf = loads_pf;
    measured.zero_peak_v = result.zero_peak_v;
    const size_t loads = loads_pf.size();
    if (result.arcs.size() != slews_ns.size())
        throw Error("arcs for " + std::to_string(result.arcs.size()) + " slews, expected " + std::to_string(slews_ns.size()));
    measured.histories.resize(2);
    for (size_t index = 0; index < result.histories.size(); ++index) {
        const History& read = result.histories[index];
        HistoryTables tables;
        tables.name = read.name;
        tables.write = read.write;
        tables.rise_delay = tables.rise_transition = tables.fall_delay = tables.fall_transition = Grid(slews_ns.size(), std::vector<double>(loads));
        for (size_t slew = 0; slew < slews_ns.size(); ++slew) {
            if (result.arcs[slew].size() != result.histories.size())
                throw Error("arcs of " + std::to_string(result.arcs[slew].size()) + " histories, expected " + std::to_string(result.histories.size()));
            const auto& bits = result.arcs[slew][index];
            if (bits.size() < loads)
                throw Error("fewer bits than loads");
            for (size_t load = 0; load < loads; ++load) {
                const BitArcs& first = bits[load];
                double slowest = first.rise_delay_ns, fastest = first.rise_delay_ns;
                tables.rise_delay[slew][load] = first.rise_delay_ns;
                tables.rise_transition[slew][load] = first.rise_transition_ns;
                tables.fall_delay[slew][load] = first.fall_delay_ns;
                tables.fall_transition[slew][load] = first.fall_transition_ns;
                for (size_t bit = load + loads; bit < bits.size(); bit += loads) {
                    const BitArcs& other = bits[bit];
                    tables.rise_delay[slew][load] = std::max(tables.rise_delay[slew][load], other.rise_delay_ns);
                    tables.rise_transition[slew][load] = std::max(tables.rise_transition[slew][load], other.rise_transition_ns);
                    tables.fall_delay[slew][load] = std::min(tables.fall_delay[slew][load], other.fall_delay_ns);
                    tables.fall_transition[slew][load] = std::min(tables.fall_transition[slew][load], other.fall_transition_ns);
                    slowest = std::max(slowest, other.rise_delay_ns);
                    fastest = std::min(fastest, other.rise_delay_ns);
                }
                if (!read.write)
                    measured.bit_spread_ns = std::max(measured.bit_spread_ns, slowest - fastest);
            }
        }
        if (read.write)
            tables.rise_delay = tables.rise_transition = {};
        measured.histories.at(read.port).push_back(tables);
    }
    for (const auto& port : measured.histories)
        if (std::none_of(port.begin(), port.end(), [](const HistoryTables& history) { return !history.write; }))
            throw Error("the read sequence has no read of 1 on a port");
    return measured;
}

namespace {

// Decks, plans and results of one corner while its sessions wait in the shared queue
struct CornerWork {
    Corner corner;
    std::string folder;
    std::vector<double> slews, loads;
    std::vector<ReadPlan> plans;
    std::vector<ReadResult> results;
    ReadPlan hold_plan;
    HoldResult hold;
    CapacitancePlan capacitance;
    std::map<std::string, double> pin_capacitance;
};

const std::vector<double>& corner_index(const std::map<std::string, std::vector<double>>& own, const std::vector<double>& shared,
                                        const std::string& corner)
{
    auto found = own.find(corner);
    return found == own.end() ? shared : found->second;
}

}  // namespace

std::vector<CornerRun> characterise(const Setup& setup, const std::vector<Corner>& corners)
{
    auto started = std::chrono::steady_clock::now();
    Paths paths = kit_paths(setup.pdk_root, setup.macro);
    CutFiles files = make_cut(setup);
    std::string cut_file = std::filesystem::absolute(save_cut(setup, files)).string();
    const MacroPins& pins = files.pins;
    Thresholds thresholds = header_thresholds(liberty::read_header(paths.kit_tt_liberty));
    int workers = setup.workers > 0 ? setup.workers : worker_count(3.0);

    // The kit's set-up drops the per-instance model check, which otherwise dominates the start of a session.
    std::string spiceinit = read_text(paths.spiceinit);
    std::string read_template = read_text(setup.decks + "/read.sp");
    std::string capacitance_template = read_text(setup.decks + "/capacitance.sp");

    std::vector<std::unique_ptr<CornerWork>> work;
    for (const Corner& corner : corners) {
        auto& next = *work.emplace_back(std::make_unique<CornerWork>());
        next.corner = corner;
        next.folder = std::filesystem::absolute(setup.out + "/" + corner.name).string();
        std::filesystem::remove_all(next.folder + "/runs");
        next.loads = corner_index(setup.corner_loads_pf, setup.loads_pf, corner.name);
        next.slews = corner_index(setup.corner_slews_ns, setup.slews_ns, corner.name);
        if (next.loads.empty() || next.loads.size() > static_cast<size_t>(pins.data_bits))
            throw Error(corner.name + ": " + std::to_string(next.loads.size()) + " loads for " + std::to_string(pins.data_bits) + " data bits");
        if (next.slews.empty())
            throw Error(corner.name + ": no clock slews");
    }

    // READ DECKS: ONE SESSION A CLOCK SLEW AND CORNER, ALL CORNERS IN ONE QUEUE, LONGEST FIRST
    // A session of its own for every slew costs about 20 s of set-up each, and lets a machine with
    // few cores share the slews and the other decks evenly.
    std::vector<Job> jobs;
    for (auto& corner : work) {
        corner->plans.resize(corner->slews.size());
        corner->results.resize(corner->slews.size());
        for (size_t session = 0; session < corner->slews.size(); ++session) {
            ReadPlan& plan = corner->plans[session];
            plan.models = paths.models;
            plan.cut_file = cut_file;
            plan.corner = corner->corner;
            plan.thresholds = thresholds;
            plan.period_ns = setup.period_ns;
            plan.high_ns = setup.high_ns;
            plan.usage_marks = true;
            plan.slews_ns = {corner->slews[session]};
            for (int bit = 0; bit < pins.data_bits; ++bit)
                plan.bit_loads_pf.push_back(corner->loads[bit % corner->loads.size()]);
            plan.word_address = files.cut.report.word_address;
            plan.other_address = files.cut.report.other_address;
            plan.state = files.cut.state;
            std::string run_folder = corner->folder + "/runs/read" + std::to_string(session);
            CornerWork* owner = corner.get();
            jobs.push_back({run_folder, read_deck(read_template, pins, plan), spiceinit, [owner, session, run_folder, &pins](const std::string& output) {
                                owner->results[session] = parse_read(output, pins, owner->plans[session], run_folder + "/deck.sp");
                            }});
        }
    }

    // HOLD DECKS: DESELECTED CYCLES AFTER A READ OF 1, AT THE SECOND SLEW AND LOAD OF THE INDEX
    for (auto& corner : work) {
        if (std::find(setup.hold_corners.begin(), setup.hold_corners.end(), corner->corner.name) == setup.hold_corners.end())
            continue;
        ReadPlan& plan = corner->hold_plan;
        plan = corner->plans.front();
        plan.cycles = hold_sequence(setup.hold_cycles);
        plan.clock_edges = static_cast<int>(plan.cycles.size());
        plan.stop_ns = setup.hold_stop_ns;
        plan.max_step_ns = setup.hold_max_step_ns;
        plan.slews_ns = {corner->slews.at(std::min<size_t>(1, corner->slews.size() - 1))};
        plan.bit_loads_pf.assign(pins.data_bits, corner->loads.at(std::min<size_t>(1, corner->loads.size() - 1)));
        std::string hold_folder = corner->folder + "/runs/hold";
        CornerWork* owner = corner.get();
        jobs.push_back({hold_folder, hold_deck(read_template, pins, plan), spiceinit, [owner, hold_folder, &pins](const std::string& output) {
                            owner->hold = parse_hold(output, pins, owner->hold_plan, hold_folder + "/deck.sp");
                        }});
    }

    // CAPACITANCE DECKS
    for (auto& corner : work) {
        CapacitancePlan& capacitance = corner->capacitance;
        capacitance.models = paths.models;
        capacitance.cut_file = cut_file;
        capacitance.corner = corner->corner;
        capacitance.state = files.cut.state;
        capacitance.usage_marks = true;
        for (const auto& port : pins.ports)
            if (port.rfind("dout", 0) != 0 && port != pins.power && port != pins.ground)
                capacitance.inputs.push_back(port);
        std::string capacitance_folder = corner->folder + "/runs/capacitance";
        CornerWork* owner = corner.get();
        jobs.push_back({capacitance_folder, capacitance_deck(capacitance_template, pins, capacitance), spiceinit,
                        [owner, capacitance_folder](const std::string& output) {
                            owner->pin_capacitance = parse_capacitance(output, owner->capacitance, capacitance_folder + "/deck.sp");
                        }});
    }

    std::cerr << "poram: " << setup.macro << ": " << jobs.size() << " ngspice sessions on " << workers << " workers\n";
    run_jobs(jobs, workers);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    // TABLES: WORST BIT ON EACH LOAD, FOR EVERY HISTORY
    std::vector<CornerRun> runs;
    for (auto& corner : work) {
        ReadResult by_slew;
        by_slew.histories = corner->results.front().histories;
        for (const ReadResult& result : corner->results) {
            by_slew.zero_peak_v = std::max(by_slew.zero_peak_v, result.zero_peak_v);
            by_slew.arcs.push_back(result.arcs.at(0));
        }
        CornerRun& run = runs.emplace_back();
        run.measured = worst_bits(by_slew, corner->slews, corner->loads);
        run.measured.corner = corner->corner.name;
        run.measured.capacitance_pf = corner->pin_capacitance;
        std::ofstream(corner->folder + "/measured.txt") << write_measured(run.measured);
        run.hold = corner->hold;
        run.period_ns = corner->plans.front().period_ns;
        run.high_ns = corner->plans.front().high_ns;
        for (const ReadResult& result : corner->results) {
            run.write_one_peak_v = std::max(run.write_one_peak_v, result.write_one_peak_v);
            run.write_zero_peak_v = std::max(run.write_zero_peak_v, result.write_zero_peak_v);
            run.masked_write_peak_v = std::max(run.masked_write_peak_v, result.masked_write_peak_v);
        }
        const int history_count = static_cast<int>(by_slew.histories.size());
        for (const Job& job : jobs) {
            if (job.folder.rfind(corner->folder + "/", 0) != 0)
                continue;
            const std::string name = std::filesystem::path(job.folder).filename().string();
            int points = static_cast<int>(corner->capacitance.inputs.size());
            if (name.rfind("read", 0) == 0)
                points = history_count * pins.data_bits;
            else if (name == "hold")
                points = 2 * pins.data_bits;
            run.sessions.push_back({name, points, job.seconds, job.peak_mb, job.setup_seconds, job.transient_seconds});
        }
        run.seconds = seconds;
    }
    return runs;
}

std::string run_report(const Setup& setup, const std::vector<CornerRun>& runs, const std::string& cut_summary)
{
    std::ostringstream text;
    std::time_t now = std::time(nullptr);
    char date[32];
    std::strftime(date, sizeof date, "%Y-%m-%d %H:%M UTC", std::gmtime(&now));
    text << "Characterisation of " << setup.macro << "\nWritten by poram characterise (make characterise) from its own ngspice runs, " << date
         << ".\nThe kit comparison is in the kit_ reports.\n\n";
    text << "CUT\n" << cut_summary << "\n";
    char line[200];
    auto heading = [&](const std::string& title, const Measured& measured, int width) {
        text << "  " << title << " (rows clock slew in ns, columns load in pF)\n  " << std::string(9, ' ');
        for (double load : measured.loads_pf) {
            std::snprintf(line, sizeof line, "%*.4f", width, load);
            text << line;
        }
        text << "\n";
    };
    // SESSIONS OF ALL CORNERS, WHICH SHARED ONE QUEUE
    double session_seconds = 0;
    size_t session_count = 0;
    for (const auto& run : runs)
        for (const auto& session : run.sessions) {
            session_seconds += session.seconds;
            ++session_count;
        }
    std::snprintf(line, sizeof line, "SESSIONS\n  %zu ngspice sessions, %.0f s in all, %.0f session seconds\n", session_count,
                  runs.empty() ? 0.0 : runs.front().seconds, session_seconds);
    text << line;
    text << "  corner         session        points   seconds   set-up s   transient s   measures s   peak MB\n";
    for (const auto& run : runs)
        for (const auto& session : run.sessions) {
            std::snprintf(line, sizeof line, "  %-14s %-12s %8d %9.0f", run.measured.corner.c_str(), session.name.c_str(), session.points, session.seconds);
            text << line;
            if (session.setup_seconds >= 0)
                std::snprintf(line, sizeof line, " %10.0f %13.0f %12.0f", session.setup_seconds, session.transient_seconds,
                              session.seconds - session.setup_seconds - session.transient_seconds);
            else
                std::snprintf(line, sizeof line, " %10s %13s %12s", "-", "-", "-");
            text << line;
            std::snprintf(line, sizeof line, " %9.0f\n", session.peak_mb);
            text << line;
        }

    for (const auto& run : runs) {
        const Measured& measured = run.measured;
        text << "\nCORNER " << measured.corner << "\n";
        std::snprintf(line, sizeof line,
                      "  grid %zu clock slews x %zu loads; clock period %.4g ns, high %.4g ns; largest spread between bits on one load %.4f ns; highest "
                      "dout in a read of 0 %.3f V\n",
                      measured.slews_ns.size(), measured.loads_pf.size(), run.period_ns, run.high_ns, measured.bit_spread_ns, measured.zero_peak_v);
        text << line;

        std::snprintf(line, sizeof line,
                      "  highest dout0 in the low phase of a write: %.3f V writing ones, %.3f V writing zeros, %.3f V in a masked write over ones (read decks)\n",
                      run.write_one_peak_v, run.write_zero_peak_v, run.masked_write_peak_v);
        text << line;

        // DESELECTED CYCLES AFTER A READ OF 1
        const double clocked_ns = setup.hold_cycles * run.period_ns;
        for (size_t port = 0; port < run.hold.ports.size(); ++port) {
            const Hold& hold = run.hold.ports[port];
            if (hold.fell)
                std::snprintf(line, sizeof line, "  dout%zu: a read 1 falls %.1f ns after the first deselected rising edge (%d deselected cycles clocked, then the clock stopped low)\n",
                              port, hold.held_ns, setup.hold_cycles);
            else
                std::snprintf(line, sizeof line,
                              "  dout%zu: a read 1 holds through %d deselected cycles clocked (%.0f ns) and %.0f ns more with the clock stopped low (lowest bit %.3f V)\n",
                              port, setup.hold_cycles, clocked_ns, hold.held_ns - clocked_ns, hold.lowest_v);
            text << line;
        }
        if (run.hold.ports.empty()) {
            text << "  hold deck not run at this corner\n";
        } else {
            std::snprintf(line, sizeof line, "  highest dout0 in the low phase of the hold deck's write of ones: %.3f V\n", run.hold.write_one_peak_v);
            text << line;
        }

        for (size_t port = 0; port < measured.histories.size(); ++port) {
            const auto& histories = measured.histories[port];
            int name_width = 20;
            for (const auto& kind : {false, true}) {
                std::string names;
                for (const auto& history : histories) {
                    name_width = std::max(name_width, static_cast<int>(history.name.size()) + 2);
                    if (history.write == kind)
                        names += " " + history.name;
                }
                if (!names.empty())
                    text << "  dout" << port << (kind ? " write histories (return to 0 only):" : " read histories:") << names << "\n";
            }

            // SPREAD BETWEEN HISTORIES, LARGEST OVER THE CLOCK SLEWS
            auto spread_table = [&](const char* title, Grid HistoryTables::*grid, const char* high_label, const char* low_label) {
                std::snprintf(line, sizeof line, "  dout%zu %s spread between histories\n    load pF    spread ns   percent   %-*s %s\n", port, title,
                              name_width - 1, high_label, low_label);
                text << line;
                for (size_t load = 0; load < measured.loads_pf.size(); ++load) {
                    double spread = -1, percent = 0;
                    std::string highest, lowest;
                    for (size_t slew = 0; slew < measured.slews_ns.size(); ++slew) {
                        const HistoryTables* high = nullptr;
                        const HistoryTables* low = nullptr;
                        for (const auto& history : histories) {
                            if (!takes_part(history, grid))
                                continue;
                            if (!high || (history.*grid)[slew][load] > (high->*grid)[slew][load])
                                high = &history;
                            if (!low || (history.*grid)[slew][load] < (low->*grid)[slew][load])
                                low = &history;
                        }
                        double difference = (high->*grid)[slew][load] - (low->*grid)[slew][load];
                        if (difference > spread) {
                            spread = difference;
                            percent = 100 * difference / (low->*grid)[slew][load];
                            highest = high->name;
                            lowest = low->name;
                        }
                    }
                    std::snprintf(line, sizeof line, "    %7.5f %10.4f %9.1f   %-*s %s\n", measured.loads_pf[load], spread, percent, name_width - 1,
                                  highest.c_str(), lowest.c_str());
                    text << line;
                }
            };
            spread_table("falling_edge cell_rise", &HistoryTables::rise_delay, "slowest", "fastest");
            spread_table("rising_edge cell_fall", &HistoryTables::fall_delay, "latest", "earliest");

            // WRITTEN TABLES AND THE HISTORY THAT SET EACH VALUE
            for (const ArcFigure& figure : arc_figures()) {
                Selected selected = select_history(histories, figure);
                std::string title = std::string(figure.timing_type) + " " + figure.table + " dout" + std::to_string(port);
                heading(title + ", ns", measured, 9);
                for (size_t slew = 0; slew < measured.slews_ns.size(); ++slew) {
                    std::snprintf(line, sizeof line, "  %7.5f", measured.slews_ns[slew]);
                    text << line;
                    for (double value : selected.values[slew]) {
                        std::snprintf(line, sizeof line, "%9.4f", value);
                        text << line;
                    }
                    text << "\n";
                }
                heading(title + ", history that set it", measured, name_width);
                for (size_t slew = 0; slew < measured.slews_ns.size(); ++slew) {
                    std::snprintf(line, sizeof line, "  %7.5f", measured.slews_ns[slew]);
                    text << line;
                    for (const auto& name : selected.history[slew]) {
                        std::snprintf(line, sizeof line, "%*s", name_width, name.c_str());
                        text << line;
                    }
                    text << "\n";
                }
            }
        }
        text << "  pin capacitance (pF)\n";
        for (const auto& [pin, value] : measured.capacitance_pf) {
            std::snprintf(line, sizeof line, "    %-10s %.5f\n", pin.c_str(), value);
            text << line;
        }
    }
    return text.str();
}

liberty::Model build_model(const Setup& setup, const Corner& corner, const Measured& measured)
{
    match_sequence(measured, histories(read_sequence()), "measured tables of " + corner.name);
    Paths paths = kit_paths(setup.pdk_root, setup.macro);
    auto spice = netlist::read_spice(paths.netlist);
    MacroPins pins = macro_pins(setup.macro, spice.subckt(setup.macro).ports);

    liberty::Model model;
    model.header = liberty::read_header(paths.kit_tt_liberty);
    model.header.voltage = model.header.nom_voltage = corner.supply;
    model.header.temperature = model.header.nom_temperature = corner.temperature;
    for (auto& [name, volts] : model.header.voltage_map)
        if (volts != 0)
            volts = corner.supply;
    model.library_name = setup.macro + "_" + corner.name;
    model.cell = setup.macro;
    model.area = lef_area(paths.lef, setup.macro);
    model.address_width = pins.address_bits;
    model.word_width = pins.data_bits;
    model.slew_index_ns = measured.slews_ns;
    model.load_index_pf = measured.loads_pf;
    model.bus_types = {{"data", pins.data_bits, pins.data_bits - 1, 0},
                       {"addr", pins.address_bits, pins.address_bits - 1, 0},
                       {"wmask", pins.mask_bits, pins.mask_bits - 1, 0}};
    std::string power_name = "VCCD1", ground_name = "VSSD1";
    for (const auto& [name, volts] : model.header.voltage_map)
        (volts != 0 ? power_name : ground_name) = name;
    model.pg_pins = {{pins.power, power_name, "primary_power"}, {pins.ground, ground_name, "primary_ground"}};

    auto largest = [&](const std::string& prefix) {
        double value = 0;
        bool found = false;
        for (const auto& [pin, picofarads] : measured.capacitance_pf)
            if (pin == prefix || pin.rfind(prefix + "[", 0) == 0) {
                value = std::max(value, picofarads);
                found = true;
            }
        if (!found)
            throw Error("no measured capacitance for " + prefix);
        return value;
    };

    for (int port = 0; port < 2; ++port) {
        std::string index = std::to_string(port);
        if (port == 0) {
            liberty::InputPin data{"din0", "data", largest("din0"), false, "addr0", "clk0", 0};
            model.inputs.push_back(data);
        }
        model.inputs.push_back({"addr" + index, "addr", largest("addr" + index), false, "", "", 0});
        if (port == 0 && pins.mask_bits > 0)
            model.inputs.push_back({"wmask0", "wmask", largest("wmask0"), false, "", "", 0});
        model.inputs.push_back({"csb" + index, "", largest("csb" + index), false, "", "", 0});
        if (port == 0)
            model.inputs.push_back({"web0", "", largest("web0"), false, "", "", 0});
        model.inputs.push_back({"clk" + index, "", largest("clk" + index), true, "", "", 0});

        liberty::OutputPin out;
        out.name = "dout" + index;
        out.bus_type = "data";
        out.memory_read_address = "addr" + index;
        out.max_capacitance_pf = *std::max_element(measured.loads_pf.begin(), measured.loads_pf.end());
        out.min_capacitance_pf = *std::min_element(measured.loads_pf.begin(), measured.loads_pf.end());
        std::map<std::string, Grid> written;
        for (const ArcFigure& figure : arc_figures())
            written[figure.name] = select_history(measured.histories.at(port), figure).values;
        out.arcs.push_back({"clk" + index, "falling_edge", "non_unate", "cell_rise", "rise_transition", written["rise_delay"],
                            written["rise_transition"]});
        out.arcs.push_back({"clk" + index, "rising_edge", "non_unate", "cell_fall", "fall_transition", written["fall_delay"],
                            written["fall_transition"]});
        model.outputs.push_back(out);
    }
    return model;
}

}  // namespace poram::measure
