#include "measure/solver_cases.h"

#include "measure/read_deck.h"
#include "ngspice/deck.h"
#include "ngspice/kit.h"
#include "ngspice/runner.h"
#include "solver/transient.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <random>
#include <sstream>

namespace poram::measure {

using ngspice::format;
using ngspice::read_text;

bool within_bound(double reference_s, double value_s)
{
    return std::fabs(value_s - reference_s) <= std::max(0.05 * std::fabs(reference_s), 2e-12);
}

FigureCheck check_figure(const std::string& reference, const std::string* value, bool ceiling, double supply)
{
    auto number = [](const std::string& text) {
        char* end = nullptr;
        double result = std::strtod(text.c_str(), &end);
        return end == text.c_str() || *end != '\0' || !std::isfinite(result) ? std::nan("") : result;
    };
    FigureCheck check;
    check.reference = number(reference);
    check.value = value ? number(*value) : std::nan("");
    if (std::isnan(check.reference) || std::isnan(check.value))
        return check;
    check.met = ceiling ? check.value <= supply * (1 + 1e-3) && check.reference <= supply * (1 + 1e-3) : within_bound(check.reference, check.value);
    return check;
}

std::vector<std::vector<CaseDraw>> draw_points(const SolverCaseSetup& setup)
{
    if (!(setup.slew_low_ns > 0 && setup.slew_high_ns > setup.slew_low_ns && setup.load_low_pf > 0 && setup.load_high_pf > setup.load_low_pf))
        throw Error("solver cases: draw ranges must be positive and rising");
    std::mt19937_64 generator(setup.seed);
    std::uniform_real_distribution<double> unit(0.0, 1.0);
    auto log_uniform = [&](double low, double high) { return low * std::pow(high / low, unit(generator)); };
    std::vector<std::vector<CaseDraw>> draws(setup.corners.size(), std::vector<CaseDraw>(setup.cases.size()));
    for (auto& corner : draws)
        for (CaseDraw& draw : corner) {
            draw.slew_ns = log_uniform(setup.slew_low_ns, setup.slew_high_ns);
            draw.load_pf = log_uniform(setup.load_low_pf, setup.load_high_pf);
        }
    return draws;
}

std::vector<SolverCase> small_cases(const std::string& source)
{
    const std::string folder = source + "/tests/cases/solver/";
    return {{"rc_ladder", folder + "rc_ladder.sp", true, false, true, {"far_peak"}},
            {"inverter", folder + "inverter.sp", true, true, false, {}},
            {"wordline", folder + "wordline.sp", true, false, false, {}},
            {"bitcell", folder + "bitcell.sp", true, true, false, {}},
            {"sense_amp_after_0", folder + "sense_amp_after_0.sp", true, true, false, {}},
            {"sense_amp_after_1", folder + "sense_amp_after_1.sp", true, true, false, {"dout_max"}}};
}

std::string case_deck(const std::string& text, const std::string& file, const ngspice::Corner& corner, const std::string& models,
                      const std::string& fixtures, const CaseDraw& draw)
{
    const std::map<std::string, std::string> fields = {{"models", models},
                                                       {"section", corner.section},
                                                       {"temperature", format(corner.temperature)},
                                                       {"supply", format(corner.supply)},
                                                       {"half", format(0.5 * corner.supply)},
                                                       {"low", format(0.1 * corner.supply)},
                                                       {"high", format(0.9 * corner.supply)},
                                                       {"slew", format(draw.slew_ns) + "n"},
                                                       {"load", format(draw.load_pf) + "p"},
                                                       {"fixtures", std::filesystem::absolute(fixtures).string()}};
    std::string deck = ngspice::fill(text, fields);
    const size_t open = deck.find('{');
    if (open != std::string::npos)
        throw Error(file + ": placeholder left unfilled near '" + deck.substr(open, 24) + "'");
    return deck;
}

namespace {

struct Outcome {
    std::map<std::string, std::string> ngspice;
    std::vector<std::pair<std::string, std::map<std::string, std::string>>> solver;  // method, figures
    std::vector<std::string> failures;
    double ngspice_seconds = 0;
    std::vector<double> solver_seconds;
};

std::map<std::string, std::string> one_run(const std::string& output, const std::string& where)
{
    auto runs = measured_runs(output);
    if (runs.size() != 1)
        throw Error(where + ": " + std::to_string(runs.size()) + " runs, expected 1");
    return runs.front();
}

}  // namespace

int run_solver_cases(const SolverCaseSetup& setup, const std::string& report_path, const std::string& command)
{
    const ngspice::Paths paths = ngspice::kit_paths(setup.pdk_root, setup.macro);
    const std::string spiceinit = read_text(paths.spiceinit);
    const auto draws = draw_points(setup);
    std::vector<std::vector<Outcome>> outcomes(setup.corners.size(), std::vector<Outcome>(setup.cases.size()));

    // NGSPICE, ONE SESSION A CASE AND CORNER
    std::vector<ngspice::Job> jobs;
    std::vector<std::vector<std::string>> decks(setup.corners.size(), std::vector<std::string>(setup.cases.size()));
    for (size_t corner = 0; corner < setup.corners.size(); ++corner) {
        const ngspice::Corner& at = ngspice::corner(setup.corners[corner]);
        for (size_t index = 0; index < setup.cases.size(); ++index) {
            const SolverCase& item = setup.cases[index];
            decks[corner][index] = case_deck(read_text(item.file), item.file, at, paths.models, setup.fixtures, draws[corner][index]);
            const std::string folder = std::filesystem::absolute(setup.out + "/" + at.name + "/" + item.name).string();
            Outcome* outcome = &outcomes[corner][index];
            jobs.push_back({folder, decks[corner][index], spiceinit,
                            [outcome, folder](const std::string& output) { outcome->ngspice = one_run(output, folder + "/ngspice.out"); }});
        }
    }
    const int workers = setup.workers > 0 ? setup.workers : ngspice::worker_count(1.5);
    std::string ngspice_failures;
    try {
        ngspice::run_jobs(jobs, workers);
    } catch (const std::exception& error) {
        ngspice_failures = error.what();
    }

    // SOLVER, FROM THE SAME TEXT
    for (size_t corner = 0; corner < setup.corners.size(); ++corner) {
        const ngspice::Corner& at = ngspice::corner(setup.corners[corner]);
        solver::FolderTables tables(setup.tables, setup.macro);
        for (size_t index = 0; index < setup.cases.size(); ++index) {
            const SolverCase& item = setup.cases[index];
            Outcome& outcome = outcomes[corner][index];
            outcome.ngspice_seconds = jobs[corner * setup.cases.size() + index].seconds;
            const std::string deck_path = jobs[corner * setup.cases.size() + index].folder + "/deck.sp";
            std::vector<solver::Method> methods = {solver::Method::trapezoidal};
            if (item.both_methods)
                methods.push_back(solver::Method::backward_euler);
            for (solver::Method method : methods) {
                const std::string name = method == solver::Method::trapezoidal ? "trapezoidal" : "backward Euler";
                try {
                    auto started = std::chrono::steady_clock::now();
                    solver::Settings settings;
                    settings.method = method;
                    const auto circuit = solver::build(solver::parse_deck(decks[corner][index], deck_path), {at.name, at.supply, at.temperature}, tables);
                    const auto result = solver::run(circuit, settings);
                    outcome.solver.emplace_back(name, one_run(solver::report(circuit, result), deck_path + " (solver)"));
                    outcome.solver_seconds.push_back(std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
                } catch (const std::exception& error) {
                    outcome.failures.push_back(name + ": " + error.what());
                }
            }
        }
    }

    // REPORT
    std::ostringstream text;
    std::time_t now = std::time(nullptr);
    char line[400];
    std::strftime(line, sizeof line, "%Y-%m-%d %H:%M UTC", std::gmtime(&now));
    text << "Solver against ngspice on small decks of " << setup.macro << "\nWritten by poram solver-cases from its own runs, " << line << ": "
         << command << "\n\nSeed " << setup.seed << "; input ramps drawn log-uniform from " << format(setup.slew_low_ns) << " to "
         << format(setup.slew_high_ns) << " ns, loads from " << format(setup.load_low_pf) << " to " << format(setup.load_high_pf)
         << " pF, one draw a case and corner.\nThe solver runs with ngspice's default tolerances (reltol 1e-3, vntol 1e-6 V, abstol 1e-12 A, "
            "chgtol 1e-14 C, trtol 7); no tolerance or step rule was set on any deck, so no deck is a tuning deck.\n"
            "Bound: 5 percent or 2 ps, whichever is larger; a voltage figure under 'ceiling' must not exceed the supply.\n";
    int misses = 0;
    if (!ngspice_failures.empty()) {
        text << "\nngspice failures:\n  " << ngspice_failures << "\n";
        ++misses;
    }
    for (size_t corner = 0; corner < setup.corners.size(); ++corner) {
        const ngspice::Corner& at = ngspice::corner(setup.corners[corner]);
        text << "\nCORNER " << at.name << "\n";
        std::snprintf(line, sizeof line, "  %-18s %8s %8s  %-16s %-15s %12s %12s %8s  %-6s %9s %9s\n", "case", "ramp ns", "load pF", "figure", "method", "ngspice",
                      "solver", "error %", "verdict", "ngspice s", "solver s");
        text << line;
        for (size_t index = 0; index < setup.cases.size(); ++index) {
            const SolverCase& item = setup.cases[index];
            const Outcome& outcome = outcomes[corner][index];
            const CaseDraw& draw = draws[corner][index];
            for (const std::string& failure : outcome.failures) {
                text << "  " << item.name << ": solver stopped: " << failure << "\n";
                ++misses;
            }
            for (const auto& [name, reference] : outcome.failures.empty() ? std::map<std::string, std::string>{} : outcome.ngspice) {
                std::snprintf(line, sizeof line, "  %-18s %8.4f %8.5f  %-16s %-15s %12.5f %12s %8s  %-6s %9.1f %9s\n", item.name.c_str(),
                              item.slew ? draw.slew_ns : 0.0, item.load ? draw.load_pf : 0.0, name.c_str(), "ngspice only",
                              std::strtod(reference.c_str(), nullptr) * 1e9, "-", "-", "MISS", outcome.ngspice_seconds, "-");
                text << line;
            }
            if (outcome.ngspice.empty()) {
                text << "  " << item.name << ": no ngspice figures\n";
                ++misses;
                continue;
            }
            for (size_t run = 0; run < outcome.solver.size(); ++run) {
                const auto& [method, figures] = outcome.solver[run];
                for (const auto& [name, reference] : outcome.ngspice) {
                    const bool ceiling = std::find(item.ceilings.begin(), item.ceilings.end(), name) != item.ceilings.end();
                    auto found = figures.find(name);
                    const FigureCheck check = check_figure(reference, found == figures.end() ? nullptr : &found->second, ceiling, at.supply);
                    const double expected = check.reference, value = check.value;
                    const bool met = check.met;
                    if (!met)
                        ++misses;
                    const double scale = ceiling ? 1 : 1e9;
                    std::snprintf(line, sizeof line, "  %-18s %8.4f %8.5f  %-16s %-15s %12.5f %12.5f %8.2f  %-6s %9.1f %9.3f\n", item.name.c_str(),
                                  item.slew ? draw.slew_ns : 0.0, item.load ? draw.load_pf : 0.0, name.c_str(), method.c_str(), expected * scale,
                                  value * scale, 100 * (value - expected) / expected, met ? (ceiling ? "under" : "met") : "MISS",
                                  outcome.ngspice_seconds, outcome.solver_seconds.at(run));
                    text << line;
                }
            }
        }
    }
    text << "\nVERDICT: " << (misses == 0 ? "every figure within its bound" : std::to_string(misses) + " figures or runs miss") << "\n";
    std::ofstream(report_path) << text.str();
    std::cout << text.str();
    return misses;
}

}  // namespace poram::measure
