#include "measure/bench.h"

#include "liberty/liberty.h"
#include "ngspice/runner.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <sstream>

namespace poram::measure {

using ngspice::Corner;
using ngspice::MacroPins;
using ngspice::format;
using ngspice::read_text;

std::vector<double> same_word_loads(const std::vector<double>& index_pf, int count)
{
    if (index_pf.empty() || count < 1)
        throw Error("same-word loads need a load index and a bit");
    const double low = std::max(0.0055, index_pf.front()), high = std::min(0.012, index_pf.back());
    if (high <= low)
        throw Error("the load index from " + format(index_pf.front()) + " to " + format(index_pf.back()) + " pF leaves nothing between 5.5 and 12 fF");
    const double step = (high - low) / count;
    std::vector<double> loads;
    for (int point = 0; point < count; ++point) {
        double load = low + (point + 0.5) * step;
        for (double grid : index_pf)
            if (std::abs(load - grid) < 1e-3 * step)
                load += step / 4;
        loads.push_back(std::round(load * 1e7) / 1e7);
    }
    return loads;
}

std::vector<double> dip_loads(const std::vector<double>& index_pf)
{
    if (index_pf.size() < 2)
        throw Error("dip loads need a load index of two points or more");
    std::vector<double> loads;
    for (double above_ff : {0.1, 0.25, 0.5, 0.75, 1.0, 1.5, 2.5, 4.0})
        loads.push_back(std::round((index_pf.front() + above_ff * 1e-3) * 1e7) / 1e7);
    if (loads.back() > index_pf.back())
        throw Error("the dip load " + format(loads.back()) + " pF lies past the load index, which ends at " + format(index_pf.back()) + " pF");
    return loads;
}

SignoffBench signoff_bench(const Setup& setup, const Corner& corner, const std::string& library_path, const Measured& measured,
                           const std::string& folder)
{
    auto library = liberty::read_library(library_path);
    CutFiles files = make_cut(setup);
    const MacroPins& pins = files.pins;
    const std::string capacitance_name = "capacitance_" + corner.name;
    SignoffBench bench;

    // POINTS: EACH BIT OF A PORT TAKES ITS OWN LOAD, ON THE GRID AND BETWEEN GRID POINTS AT BOTH ENDS OF
    // THE INDEX; EACH DECK RUNS ONE CLOCK SLEW
    const liberty::Table rise = liberty::arc_table_ns_pf(library, "dout0", "falling_edge", "cell_rise");
    const std::vector<double>& slews = rise.index_1;
    const std::vector<double>& loads = rise.index_2;
    if (slews.size() < 3 || loads.size() < 3)
        throw Error(library_path + ": the bench needs at least 3 x 3 tables");
    const size_t last_slew = slews.size() - 1, last_load = loads.size() - 1;
    auto middle = [](const std::vector<double>& index, size_t low) { return (index[low] + index[low + 1]) / 2; };
    const std::vector<double> bench_loads = {loads[1], middle(loads, 1), loads[0], middle(loads, 0),
                                             loads[last_load - 1], middle(loads, last_load - 1), loads[last_load], middle(loads, last_load - 2)};
    const std::vector<double> same_loads = same_word_loads(loads, pins.data_bits);
    // The dip deck steps at 10 ps at most, short enough to follow the kickback's dip through 90 percent of
    // the supply; a step of 50 ps smooths the jump of the rise slew that it makes. Its session ran for over
    // 30 minutes, signoff's own time-out, with eight sessions on eight cores, so it gets an hour.
    const std::vector<BenchDeck> bench_decks = {{"grid", slews[last_slew], read_sequence(), bench_loads},
                                                {"between", middle(slews, 1), read_sequence(), bench_loads},
                                                {"fresh", middle(slews, last_slew - 1), fresh_sequence(), bench_loads},
                                                {"same", slews[2], same_word_sequence(), same_loads},
                                                {"same_between", middle(slews, last_slew - 1), same_word_sequence(), same_loads},
                                                {"dip", slews[2], dip_sequence(), dip_loads(loads), 0.01, 60}};

    const std::string read_template = read_text(setup.decks + "/signoff_read.sp");
    std::vector<ReadPlan> plans;
    for (const auto& deck : bench_decks) {
        ReadPlan plan;
        plan.corner = corner;
        plan.thresholds = header_thresholds(library.header);
        plan.period_ns = setup.period_ns;
        plan.high_ns = setup.high_ns;
        plan.word_address = files.cut.report.word_address;
        plan.other_address = files.cut.report.other_address;
        plan.state = files.cut.state;
        plan.cycles = deck.cycles;
        plan.slews_ns.assign(1, deck.slew_ns);
        plan.max_step_ns = deck.max_step_ns;
        plan.run_names = {deck.name};
        for (int bit = 0; bit < pins.data_bits; ++bit)
            plan.bit_loads_pf.push_back(deck.loads_pf[bit % deck.loads_pf.size()]);
        bench.decks.emplace_back("read_" + corner.name + "_" + deck.name, read_deck(read_template, pins, plan));
        if (deck.minutes > 0)
            bench.minutes["read_" + corner.name + "_" + deck.name] = deck.minutes;
        plans.push_back(plan);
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
    for (const auto& [name, deck] : bench.decks) {
        toml << "[[bench]]\nname = \"" << name << "\"\ndeck = \"" << folder << "/" << name << ".sp\"\n";
        if (bench.minutes.count(name))
            toml << "minutes = " << bench.minutes.at(name) << "\n";
        toml << "\n";
    }
    // A bound of none is left out, so that a row can be one-sided
    const double none = std::numeric_limits<double>::quiet_NaN();
    auto row = [&](const std::string& bench_name, const std::string& figure, double low, double high, const std::string& unit,
                   const std::string& about) {
        char limits[96] = "";
        if (!std::isnan(low) && !std::isnan(high))
            std::snprintf(limits, sizeof limits, "min = %.10g\nmax = %.10g", low, high);
        else if (!std::isnan(low))
            std::snprintf(limits, sizeof limits, "min = %.10g", low);
        else
            std::snprintf(limits, sizeof limits, "max = %.10g", high);
        toml << "\n[[spec]]\nname = \"" << bench_name << "." << figure << "\"\nfigure = \"" << bench_name << "." << figure << "\"\n"
             << limits << "\nunit = \"" << unit << "\"\nabout = \"" << about << "\"\ncorners = [\""
             << corner.name << "\"]\nreason = \"the bounds are this corner's library values\"\n";
    };
    auto bound = [](double value_ns) { return std::max(0.05 * value_ns, 0.002); };
    match_sequence(measured, histories(read_sequence()), library_path);
    for (size_t index = 0; index < bench_decks.size(); ++index) {
        const BenchDeck& deck = bench_decks[index];
        const ReadPlan& plan = plans[index];
        const std::string bench_name = "read_" + corner.name + "_" + deck.name;
        const auto deck_histories = histories(deck.cycles);
        for (int port = 0; port < 2; ++port) {
            const std::string pin = "dout" + std::to_string(port);
            for (const ArcFigure& figure : arc_figures()) {
                // What the library promises, whichever way the writer picked: the rise is no earlier than any
                // history's, the return to 0 no later
                const bool upper = std::string(figure.timing_type) == "falling_edge";
                const liberty::Table table = liberty::arc_table_ns_pf(library, pin, figure.timing_type, figure.table);
                for (int bit = 0; bit < pins.data_bits; ++bit) {
                    const double load = plan.bit_loads_pf[bit];
                    const double value = table.at(deck.slew_ns, load);
                    const std::string setter =
                        setting_history(measured.histories.at(port), figure.grid, upper, measured.slews_ns, measured.loads_pf, deck.slew_ns, load);
                    for (const History& step : deck_histories) {
                        if (step.port != port)
                            continue;
                        auto read = std::find_if(measured.histories.at(port).begin(), measured.histories.at(port).end(),
                                                 [&](const HistoryTables& tables) { return tables.name == step.name; });
                        if (read == measured.histories.at(port).end())
                            throw Error(library_path + ": the bench history " + step.name + " of port " + std::to_string(port) + " was not measured");
                        if (!takes_part(*read, figure.grid))
                            continue;
                        const bool setting = read->name == setter;
                        const double low = setting || !upper ? (value - bound(value)) * 1e-9 : none;
                        const double high = setting || upper ? (value + bound(value)) * 1e-9 : none;
                        const std::string about = pin + "[" + std::to_string(bit) + "] " + figure.table + " at " + format(deck.slew_ns) + " ns, " +
                                                  format(load) + " pF after " + step.name + (setting ? ", the history that sets it" : "");
                        row(bench_name, std::string(figure.name) + "_" + std::to_string(port) + "_" + std::to_string(bit) + "_" + step.name + "_" + deck.name,
                            low, high, "s", about);
                    }
                }
            }
        }
        for (const ZeroRead& read : zero_reads(deck.cycles))
            for (int bit = 0; bit < pins.data_bits; ++bit)
                row(bench_name, "zero_peak_" + std::to_string(read.port) + "_" + std::to_string(bit) + "_c" + std::to_string(read.cycle) + "_" + deck.name, -1,
                    0.1 * corner.supply, "V",
                    "dout" + std::to_string(read.port) + "[" + std::to_string(bit) + "] in the read of 0 of cycle " + std::to_string(read.cycle));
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
