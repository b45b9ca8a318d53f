#include "measure/flow.h"

#include "compare/kit.h"
#include "measure/runner.h"
#include "netlist/cut.h"

#include <algorithm>
#include <chrono>
#include <ctime>
#include <cstdio>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

namespace poram::measure {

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

struct CutFiles {
    netlist::Cut cut;
    MacroPins pins;
};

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

std::string table_text(const std::vector<std::vector<std::vector<double>>>& table)
{
    std::ostringstream text;
    for (size_t port = 0; port < table.size(); ++port)
        for (size_t slew = 0; slew < table[port].size(); ++slew) {
            text << port << " " << slew;
            for (double value : table[port][slew])
                text << " " << format(value);
            text << "\n";
        }
    return text.str();
}

}  // namespace

Paths kit_paths(const std::string& pdk_root, const std::string& macro)
{
    std::string base = pdk_root + "/sky130A/libs.ref/sky130_sram_macros/";
    Paths paths;
    paths.netlist = base + "spice/" + macro + ".spice";
    paths.kit_tt_liberty = base + "lib/" + macro + "_TT_1p8V_25C.lib";
    paths.lef = base + "lef/" + macro + ".lef";
    paths.models = pdk_root + "/sky130A/libs.tech/combined/sky130.lib.spice";
    paths.spiceinit = pdk_root + "/sky130A/libs.tech/combined/spinit";
    return paths;
}

std::string kit_liberty(const std::string& pdk_root, const std::string& macro, const Corner& corner)
{
    if (corner.kit_suffix.empty())
        return "";
    std::string path = pdk_root + "/sky130A/libs.ref/sky130_sram_macros/lib/" + macro + "_" + corner.kit_suffix + ".lib";
    return std::filesystem::exists(path) ? path : "";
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

std::string write_measured(const Measured& measured)
{
    std::ostringstream text;
    text << "corner " << measured.corner << "\nslews";
    for (double slew : measured.slews_ns)
        text << " " << format(slew);
    text << "\nloads";
    for (double load : measured.loads_pf)
        text << " " << format(load);
    text << "\nbit_spread " << format(measured.bit_spread_ns) << "\n";
    text << "rise_delay\n" << table_text(measured.rise_delay) << "rise_transition\n" << table_text(measured.rise_transition);
    text << "fall_delay\n" << table_text(measured.fall_delay) << "fall_transition\n" << table_text(measured.fall_transition);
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
    int number = 0;
    bool ended = false;
    auto fail = [&](const std::string& message) { throw Error(source + ":" + std::to_string(number) + ": " + message); };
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
        if (first == "corner") {
            words >> measured.corner;
        } else if (first == "slews" || first == "loads") {
            auto& values = first == "slews" ? measured.slews_ns : measured.loads_pf;
            for (double value; words >> value;)
                values.push_back(value);
        } else if (first == "bit_spread") {
            if (!(words >> measured.bit_spread_ns))
                fail("bad bit_spread");
        } else if (first == "rise_delay" || first == "rise_transition" || first == "fall_delay" || first == "fall_transition" ||
                   first == "capacitance") {
            section = first;
        } else if (section == "capacitance") {
            double value = 0;
            if (!(words >> value))
                fail("bad capacitance of " + first);
            measured.capacitance_pf[first] = value;
        } else if (!section.empty()) {
            auto& table = section == "rise_delay"        ? measured.rise_delay
                          : section == "rise_transition" ? measured.rise_transition
                          : section == "fall_delay"      ? measured.fall_delay
                                                         : measured.fall_transition;
            size_t port = 0, slew = 0;
            std::istringstream port_word(first);
            if (!(port_word >> port) || !port_word.eof() || !(words >> slew) || port > 1 || slew >= measured.slews_ns.size())
                fail("unparsed table row '" + line + "'");
            if (table.size() <= port)
                table.resize(port + 1, std::vector<std::vector<double>>(measured.slews_ns.size()));
            for (double value; words >> value;)
                table[port][slew].push_back(value);
            if (table[port][slew].size() != measured.loads_pf.size())
                fail("table row has " + std::to_string(table[port][slew].size()) + " values for " + std::to_string(measured.loads_pf.size()) + " loads");
        } else {
            fail("unparsed line '" + line + "'");
        }
    }
    if (!ended)
        fail("file ends before 'end'");
    for (auto* table : {&measured.rise_delay, &measured.rise_transition, &measured.fall_delay, &measured.fall_transition})
        if (table->size() != 2)
            fail("a table lacks a port");
    return measured;
}

Measured worst_bits(const std::vector<std::vector<std::vector<BitArcs>>>& arcs, const std::vector<double>& slews_ns, const std::vector<double>& loads_pf)
{
    Measured measured;
    measured.slews_ns = slews_ns;
    measured.loads_pf = loads_pf;
    const size_t loads = loads_pf.size();
    if (arcs.size() != slews_ns.size())
        throw Error("arcs for " + std::to_string(arcs.size()) + " slews, expected " + std::to_string(slews_ns.size()));
    auto blank = std::vector<std::vector<std::vector<double>>>(2, std::vector<std::vector<double>>(slews_ns.size(), std::vector<double>(loads)));
    measured.rise_delay = measured.rise_transition = measured.fall_delay = measured.fall_transition = blank;
    for (size_t slew = 0; slew < slews_ns.size(); ++slew)
        for (size_t port = 0; port < 2; ++port) {
            const auto& bits = arcs[slew].at(port);
            if (bits.size() < loads)
                throw Error("fewer bits than loads");
            for (size_t load = 0; load < loads; ++load) {
                double slowest = bits[load].rise_delay_ns, fastest = bits[load].rise_delay_ns;
                measured.rise_delay[port][slew][load] = bits[load].rise_delay_ns;
                measured.rise_transition[port][slew][load] = bits[load].rise_transition_ns;
                measured.fall_delay[port][slew][load] = bits[load].fall_delay_ns;
                measured.fall_transition[port][slew][load] = bits[load].fall_transition_ns;
                for (size_t bit = load + loads; bit < bits.size(); bit += loads) {
                    const BitArcs& other = bits[bit];
                    measured.rise_delay[port][slew][load] = std::max(measured.rise_delay[port][slew][load], other.rise_delay_ns);
                    measured.rise_transition[port][slew][load] = std::max(measured.rise_transition[port][slew][load], other.rise_transition_ns);
                    measured.fall_delay[port][slew][load] = std::min(measured.fall_delay[port][slew][load], other.fall_delay_ns);
                    measured.fall_transition[port][slew][load] = std::min(measured.fall_transition[port][slew][load], other.fall_transition_ns);
                    slowest = std::max(slowest, other.rise_delay_ns);
                    fastest = std::min(fastest, other.rise_delay_ns);
                }
                measured.bit_spread_ns = std::max(measured.bit_spread_ns, slowest - fastest);
            }
        }
    return measured;
}

CornerRun characterise(const Setup& setup, const Corner& corner)
{
    auto started = std::chrono::steady_clock::now();
    Paths paths = kit_paths(setup.pdk_root, setup.macro);
    CutFiles files = make_cut(setup);
    std::string cut_file = std::filesystem::absolute(save_cut(setup, files)).string();
    const MacroPins& pins = files.pins;
    liberty::Header header = liberty::read_header(paths.kit_tt_liberty);

    Thresholds thresholds = header_thresholds(header);

    std::string folder = std::filesystem::absolute(setup.out + "/" + corner.name).string();
    std::filesystem::remove_all(folder + "/runs");
    int workers = setup.workers > 0 ? setup.workers : worker_count(3.0);

    // The kit's set-up drops the per-instance model check, which otherwise dominates the start of a session.
    std::string spiceinit = read_text(paths.spiceinit);

    // READ DECKS: CLOCK SLEWS SPREAD OVER THE WORKERS
    std::string read_template = read_text(setup.decks + "/read.sp");
    size_t sessions = std::min<size_t>(setup.slews_ns.size(), std::max(1, workers - 1));
    std::vector<ReadPlan> plans(sessions);
    std::vector<ReadResult> results(sessions);
    std::vector<Job> jobs;
    for (size_t session = 0; session < sessions; ++session) {
        ReadPlan& plan = plans[session];
        plan.models = paths.models;
        plan.cut_file = cut_file;
        plan.corner = corner;
        plan.thresholds = thresholds;
        plan.period_ns = setup.period_ns;
        plan.high_ns = setup.high_ns;
        for (size_t slew = session; slew < setup.slews_ns.size(); slew += sessions)
            plan.slews_ns.push_back(setup.slews_ns[slew]);
        for (int bit = 0; bit < pins.data_bits; ++bit)
            plan.bit_loads_pf.push_back(setup.loads_pf[bit % setup.loads_pf.size()]);
        plan.word_address = files.cut.report.word_address;
        plan.other_address = files.cut.report.other_address;
        plan.state = files.cut.state;
        std::string run_folder = folder + "/runs/read" + std::to_string(session);
        jobs.push_back({run_folder, read_deck(read_template, pins, plan), spiceinit, [&, session, run_folder](const std::string& output) {
                            results[session] = parse_read(output, pins, plans[session], run_folder + "/deck.sp");
                        }});
    }

    // CAPACITANCE DECK
    CapacitancePlan capacitance;
    capacitance.models = paths.models;
    capacitance.cut_file = cut_file;
    capacitance.corner = corner;
    capacitance.state = files.cut.state;
    for (const auto& port : pins.ports)
        if (port.rfind("dout", 0) != 0 && port != pins.power && port != pins.ground)
            capacitance.inputs.push_back(port);
    std::map<std::string, double> pin_capacitance;
    std::string capacitance_folder = folder + "/runs/capacitance";
    jobs.push_back({capacitance_folder, capacitance_deck(read_text(setup.decks + "/capacitance.sp"), pins, capacitance), spiceinit,
                    [&](const std::string& output) { pin_capacitance = parse_capacitance(output, capacitance, capacitance_folder + "/deck.sp"); }});

    std::cerr << "poram: " << setup.macro << " " << corner.name << ": " << jobs.size() << " ngspice sessions on " << workers << " workers\n";
    run_jobs(jobs, workers);

    // TABLES: WORST BIT ON EACH LOAD
    std::vector<std::vector<std::vector<BitArcs>>> by_slew(setup.slews_ns.size());
    for (size_t session = 0; session < sessions; ++session)
        for (size_t run = 0; run < plans[session].slews_ns.size(); ++run)
            by_slew[session + run * sessions] = results[session].arcs[run];
    Measured measured = worst_bits(by_slew, setup.slews_ns, setup.loads_pf);
    measured.corner = corner.name;
    measured.capacitance_pf = pin_capacitance;
    std::ofstream(folder + "/measured.txt") << write_measured(measured);

    CornerRun run;
    run.measured = measured;
    for (size_t session = 0; session < jobs.size(); ++session)
        run.sessions.push_back({std::filesystem::path(jobs[session].folder).filename().string(),
                                session < sessions ? static_cast<int>(plans[session].slews_ns.size()) * 2 * pins.data_bits
                                                   : static_cast<int>(capacitance.inputs.size()),
                                jobs[session].seconds, jobs[session].peak_mb});
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    return run;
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
    auto table = [&](const char* title, const std::vector<std::vector<std::vector<double>>>& values, const Measured& measured) {
        for (size_t port = 0; port < values.size(); ++port) {
            text << "  " << title << " dout" << port << " (ns; rows clock slew, columns load)\n  " << std::string(9, ' ');
            for (double load : measured.loads_pf) {
                char cell[32];
                std::snprintf(cell, sizeof cell, "%9.4f", load);
                text << cell;
            }
            text << " pF\n";
            for (size_t slew = 0; slew < measured.slews_ns.size(); ++slew) {
                char cell[32];
                std::snprintf(cell, sizeof cell, "  %7.5f", measured.slews_ns[slew]);
                text << cell;
                for (double value : values[port][slew]) {
                    std::snprintf(cell, sizeof cell, "%9.4f", value);
                    text << cell;
                }
                text << "\n";
            }
        }
    };
    for (const auto& run : runs) {
        const Measured& measured = run.measured;
        text << "\nCORNER " << measured.corner << "\n";
        char line[160];
        std::snprintf(line, sizeof line, "  %.0f s in all; largest spread between bits on one load %.4f ns\n", run.seconds, measured.bit_spread_ns);
        text << line;
        text << "  session        points   seconds   peak MB\n";
        for (const auto& session : run.sessions) {
            std::snprintf(line, sizeof line, "  %-12s %8d %9.0f %9.0f\n", session.name.c_str(), session.points, session.seconds, session.peak_mb);
            text << line;
        }
        table("falling_edge cell_rise", measured.rise_delay, measured);
        table("falling_edge rise_transition", measured.rise_transition, measured);
        table("rising_edge cell_fall", measured.fall_delay, measured);
        table("rising_edge fall_transition", measured.fall_transition, measured);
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
        out.arcs.push_back({"clk" + index, "falling_edge", "non_unate", "cell_rise", "rise_transition", measured.rise_delay[port],
                            measured.rise_transition[port]});
        out.arcs.push_back({"clk" + index, "rising_edge", "non_unate", "cell_fall", "fall_transition", measured.fall_delay[port],
                            measured.fall_transition[port]});
        model.outputs.push_back(out);
    }
    return model;
}

SignoffBench signoff_bench(const Setup& setup, const Corner& corner, const std::string& library_path, const std::string& folder)
{
    auto library = liberty::read_library(library_path);
    CutFiles files = make_cut(setup);
    const MacroPins& pins = files.pins;
    const std::string capacitance_name = "capacitance_" + corner.name;
    SignoffBench bench;

    // POINTS: ON THE GRID AND IN THE MIDDLE OF AN INTERVAL IN BOTH AXES, AT BOTH ENDS OF THE TABLE
    const liberty::Table rise = compare::arc_table_ns_pf(library, "dout0", "falling_edge", "cell_rise");
    const std::vector<double>& slews = rise.index_1;
    const std::vector<double>& loads = rise.index_2;
    if (slews.size() < 3 || loads.size() < 3)
        throw Error(library_path + ": the bench needs at least 3 x 3 tables");
    struct Point {
        std::string name;
        double slew_ns;
        double load_pf;
    };
    const size_t last_slew = slews.size() - 1, last_load = loads.size() - 1;
    const std::vector<Point> points = {{"grid", slews[1], loads[1]},
                                       {"between", (slews[1] + slews[2]) / 2, (loads[1] + loads[2]) / 2},
                                       {"corner", slews[last_slew], loads[last_load]},
                                       {"last", (slews[last_slew - 1] + slews[last_slew]) / 2, (loads[last_load - 1] + loads[last_load]) / 2}};

    // One bench a point, so that signoff runs them side by side
    const std::string read_template = read_text(setup.decks + "/signoff_read.sp");
    for (const auto& point : points) {
        ReadPlan plan;
        plan.corner = corner;
        plan.thresholds = header_thresholds(library.header);
        plan.period_ns = setup.period_ns;
        plan.high_ns = setup.high_ns;
        plan.word_address = files.cut.report.word_address;
        plan.other_address = files.cut.report.other_address;
        plan.state = files.cut.state;
        plan.slews_ns = {point.slew_ns};
        plan.run_loads_pf = {point.load_pf};
        plan.run_names = {point.name};
        plan.bit_loads_pf.assign(pins.data_bits, point.load_pf);
        bench.decks.emplace_back("read_" + corner.name + "_" + point.name, read_deck(read_template, pins, plan));
    }

    CapacitancePlan capacitance;
    capacitance.corner = corner;
    capacitance.state = files.cut.state;
    capacitance.print_farads = true;
    for (const auto& port : pins.ports)
        if (port.rfind("dout", 0) != 0 && port != pins.power && port != pins.ground)
            capacitance.inputs.push_back(port);
    bench.decks.emplace_back(capacitance_name, capacitance_deck(read_text(setup.decks + "/signoff_capacitance.sp"), pins, capacitance));

    // ROWS: THE LIBRARY'S OWN VALUES, 5 PERCENT OR 2 PS, CAPACITANCE WITHIN A FACTOR OF 1.35
    std::ostringstream toml;
    toml << "# Written by poram publish from " << std::filesystem::path(library_path).filename().string() << "\n\n";
    for (const auto& [name, deck] : bench.decks)
        toml << "[[bench]]\nname = \"" << name << "\"\ndeck = \"" << folder << "/" << name << ".sp\"\n\n";
    auto row = [&](const std::string& bench_name, const std::string& figure, double low, double high, const std::string& unit,
                   const std::string& about) {
        char limits[96];
        std::snprintf(limits, sizeof limits, "min = %.10g\nmax = %.10g", low, high);
        toml << "\n[[spec]]\nname = \"" << bench_name << "." << figure << "\"\nfigure = \"" << bench_name << "." << figure << "\"\n"
             << limits << "\nunit = \"" << unit << "\"\nabout = \"" << about << "\"\ncorners = [\""
             << corner.name << "\"]\nreason = \"the bounds are this corner's library values\"\n";
    };
    auto bound = [](double value_ns) { return std::max(0.05 * value_ns, 0.002); };
    for (const auto& point : points)
        for (int port = 0; port < 2; ++port) {
            std::string pin = "dout" + std::to_string(port);
            struct Figure {
                const char* name;
                const char* type;
                const char* table;
            };
            for (const Figure& figure : {Figure{"rise_delay", "falling_edge", "cell_rise"}, Figure{"rise_transition", "falling_edge", "rise_transition"},
                                         Figure{"fall_delay", "rising_edge", "cell_fall"}, Figure{"fall_transition", "rising_edge", "fall_transition"}}) {
                double value = compare::arc_table_ns_pf(library, pin, figure.type, figure.table).at(point.slew_ns, point.load_pf);
                for (int bit = 0; bit < pins.data_bits; ++bit)
                    row("read_" + corner.name + "_" + point.name, std::string(figure.name) + "_" + std::to_string(port) + "_" + std::to_string(bit) + "_" + point.name,
                        (value - bound(value)) * 1e-9, (value + bound(value)) * 1e-9, "s",
                        pin + "[" + std::to_string(bit) + "] " + figure.table + " at " + format(point.slew_ns) + " ns, " + format(point.load_pf) + " pF");
            }
            for (int bit = 0; bit < pins.data_bits; ++bit)
                row("read_" + corner.name + "_" + point.name, "zero_peak_" + std::to_string(port) + "_" + std::to_string(bit) + "_" + point.name, -1, 0.1 * corner.supply, "V",
                    pin + "[" + std::to_string(bit) + "] in the read of 0");
        }
    const double farads = library.header.capacitance_scale();
    for (size_t i = 0; i < capacitance.inputs.size(); ++i) {
        const std::string& input = capacitance.inputs[i];
        std::string bus = input.substr(0, input.find('['));
        auto found = library.capacitance.find(bus);
        if (found == library.capacitance.end())
            throw Error(library_path + ": no capacitance for " + bus);
        double value = found->second * farads;
        row(capacitance_name, "capacitance_" + std::to_string(i), value / 1.35, value * 1.35, "F", input + " charge over swing");
    }
    bench.spec_toml = toml.str();
    return bench;
}

}  // namespace poram::measure
