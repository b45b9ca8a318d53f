#include "compare/kit.h"
#include "compare/publish.h"
#include "devices/run.h"
#include "liberty/liberty.h"
#include "measure/flow.h"
#include "measure/slice_run.h"
#include "measure/solver_cases.h"
#include "solver/transient.h"
#include "ngspice/corner.h"
#include "ngspice/runner.h"

#include <chrono>
#include <cstdlib>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

namespace {

using namespace poram;

const char* usage =
    "usage: poram cut MACRO --out DIR\n"
    "       poram characterise MACRO CORNER [CORNER...] --out DIR [--report FILE] [--workers N] [--slews NS,..] [--loads PF,..]\n"
    "           [--corner-loads CORNER=PF,..] [--corner-slews CORNER=NS,..]\n"
    "       poram liberty MACRO CORNER --measured FILE --out FILE\n"
    "       poram publish MACRO --out DIR --lib DIR --pending FILE --reports DIR --verilog TEMPLATE\n"
    "       poram devices MACRO CORNER [CORNER...] --out DIR --report FILE [--workers N] [--geometries KEY,..] [--rounds N]\n"
    "           [--record-axes FILE | --axes FILE]\n"
    "       poram slice MACRO CORNER [CORNER...] --out DIR --wire FILE --sizes NxM,.. --report FILE [--workers N]\n"
    "       poram slice-bench MACRO CORNER [CORNER...] --out DIR --wire FILE --recorded FILE --bench DIR --toml FILE\n"
    "       poram solve DECK --corner CORNER --macro MACRO --tables DIR [--method trapezoidal|backward-euler]\n"
    "       poram solver-cases MACRO CORNER [CORNER...] --tables DIR --out DIR --report FILE [--seed N] [--workers N]\n";

struct Arguments {
    std::vector<std::string> words;
    std::map<std::string, std::string> options;
};

Arguments parse(int argc, char** argv)
{
    Arguments arguments;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0) {
            if (i + 1 >= argc)
                throw std::runtime_error("option " + word + " needs a value");
            arguments.options[word.substr(2)] = argv[++i];
        } else {
            arguments.words.push_back(word);
        }
    }
    return arguments;
}

std::string option(const Arguments& arguments, const std::string& key)
{
    auto found = arguments.options.find(key);
    if (found == arguments.options.end())
        throw std::runtime_error(std::string("missing --") + key + "\n" + usage);
    return found->second;
}

std::vector<double> numbers(const std::string& list)
{
    std::vector<double> values;
    std::stringstream stream(list);
    std::string item;
    while (std::getline(stream, item, ','))
        values.push_back(std::stod(item));
    if (values.empty())
        throw std::runtime_error("empty list '" + list + "'");
    return values;
}

measure::Setup setup_for(const std::string& macro, const std::string& out, const Arguments& arguments)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root)
        throw std::runtime_error("PDK_ROOT is not set");
    measure::Setup setup;
    setup.pdk_root = pdk_root;
    setup.macro = macro;
    setup.out = out;
    const char* decks = std::getenv("PORAM_DECKS");
    setup.decks = decks ? decks : "decks";
    if (arguments.options.count("workers"))
        setup.workers = std::stoi(arguments.options.at("workers"));

    // GRID: THE KIT'S INDEX POINTS, THEN CLOCK SLEWS AND LOADS OF sky130_fd_sc_hd DRIVERS
    setup.slews_ns = {0.00125, 0.005, 0.04, 0.15, 0.5};
    setup.loads_pf = {0.0017225, 0.0035, 0.00689, 0.012, 0.02756, 0.05, 0.075};
    if (arguments.options.count("slews"))
        setup.slews_ns = numbers(arguments.options.at("slews"));
    if (arguments.options.count("loads"))
        setup.loads_pf = numbers(arguments.options.at("loads"));
    auto corner_index = [&](const std::string& key, std::map<std::string, std::vector<double>>& index) {
        if (!arguments.options.count(key))
            return;
        const std::string& given = arguments.options.at(key);
        const size_t equals = given.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error("--" + key + " takes CORNER=VALUE,VALUE,..., not '" + given + "'");
        index[ngspice::corner(given.substr(0, equals)).name] = numbers(given.substr(equals + 1));
    };
    corner_index("corner-loads", setup.corner_loads_pf);
    corner_index("corner-slews", setup.corner_slews_ns);
    return setup;
}

void write_liberty(const measure::Setup& setup, const ngspice::Corner& corner, const measure::Measured& measured, const std::string& path)
{
    auto model = measure::build_model(setup, corner, measured);
    std::filesystem::create_directories(std::filesystem::path(path).parent_path());
    std::time_t now = std::time(nullptr);
    char date[32];
    std::strftime(date, sizeof date, "%Y-%m-%d", std::gmtime(&now));
    std::ofstream(path) << "/* Written by poram on " << date << " from its own ngspice runs of the macro cut at " << corner.name
                        << " (make characterise) */\n"
                        << liberty::write_library(model);
}

int run(int argc, char** argv)
{
    Arguments arguments = parse(argc, argv);
    if (arguments.words.empty())
        throw std::runtime_error(usage);
    const std::string& command = arguments.words[0];

    if (command == "cut" && arguments.words.size() == 2) {
        auto setup = setup_for(arguments.words[1], option(arguments, "out"), arguments);
        std::cout << measure::write_cut(setup) << "\n";
        return 0;
    }

    if (command == "characterise" && arguments.words.size() >= 3) {
        auto setup = setup_for(arguments.words[1], option(arguments, "out"), arguments);
        // The hold of a read 1 in deselected cycles is measured at ss_100C_1v60 and at the hottest corner asked for
        const ngspice::Corner* hottest = nullptr;
        for (size_t i = 2; i < arguments.words.size(); ++i)
            if (!hottest || ngspice::corner(arguments.words[i]).temperature > hottest->temperature)
                hottest = &ngspice::corner(arguments.words[i]);
        setup.hold_corners = {"ss_100C_1v60", hottest->name};
        std::vector<ngspice::Corner> corners;
        for (size_t i = 2; i < arguments.words.size(); ++i)
            corners.push_back(ngspice::corner(arguments.words[i]));
        std::vector<measure::CornerRun> runs = measure::characterise(setup, corners);
        for (size_t i = 0; i < corners.size(); ++i)
            write_liberty(setup, corners[i], runs[i].measured, setup.out + "/" + corners[i].name + "/" + setup.macro + "_" + corners[i].name + ".lib");
        std::string report = arguments.options.count("report") ? arguments.options.at("report") : setup.out + "/characterisation.txt";
        std::ofstream(report) << measure::run_report(setup, runs, ngspice::read_text(setup.out + "/cut.txt"));
        return 0;
    }

    if (command == "liberty" && arguments.words.size() == 3) {
        std::string measured_path = option(arguments, "measured");
        auto setup = setup_for(arguments.words[1], "", arguments);
        auto measured = measure::read_measured(ngspice::read_text(measured_path), measured_path);
        write_liberty(setup, ngspice::corner(arguments.words[2]), measured, option(arguments, "out"));
        return 0;
    }

    if (command == "publish" && arguments.words.size() == 2) {
        auto setup = setup_for(arguments.words[1], option(arguments, "out"), arguments);
        auto result = compare::publish(setup, option(arguments, "lib"), option(arguments, "pending"), option(arguments, "reports"), 25);
        for (const auto& library : result.published)
            std::cout << "published " << library << "\n";
        std::string verilog = option(arguments, "lib") + "/" + arguments.words[1] + ".v";
        std::ofstream(verilog) << compare::verilog_view(ngspice::read_text(option(arguments, "verilog")), result.published);
        std::cout << "wrote " << verilog << "\n";
        for (const auto& corner : result.withheld)
            std::cout << "withheld " << corner << ": a class misses the kit median\n";
        for (const auto& problem : result.problems)
            std::cerr << "poram: " << problem << "\n";
        return result.problems.empty() && !result.published.empty() ? 0 : 1;
    }

    if (command == "solve" && arguments.words.size() == 2) {
        const auto& corner = ngspice::corner(option(arguments, "corner"));
        solver::Settings settings;
        if (arguments.options.count("method")) {
            const std::string& method = arguments.options.at("method");
            if (method == "backward-euler")
                settings.method = solver::Method::backward_euler;
            else if (method != "trapezoidal")
                throw std::runtime_error("--method takes trapezoidal or backward-euler, not '" + method + "'");
        }
        solver::FolderTables tables(option(arguments, "tables"), option(arguments, "macro"));
        auto started = std::chrono::steady_clock::now();
        const auto deck = solver::read_deck(arguments.words[1]);
        const auto circuit = solver::build(deck, {corner.name, corner.supply, corner.temperature}, tables);
        const auto result = solver::run(circuit, settings);
        std::cout << solver::report(circuit, result);
        std::cerr << "poram solve: " << result.steps << " steps, " << result.rejected << " rejected, " << result.iterations << " Newton iterations, "
                  << std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count() << " s\n";
        for (const auto& line : deck.options)
            std::cerr << "poram solve: read, not applied: " << line << "\n";
        return 0;
    }

    if (command == "solver-cases" && arguments.words.size() >= 3) {
        const char* pdk_root = std::getenv("PDK_ROOT");
        if (!pdk_root)
            throw std::runtime_error("PDK_ROOT is not set");
        measure::SolverCaseSetup cases;
        cases.pdk_root = pdk_root;
        cases.macro = arguments.words[1];
        cases.tables = option(arguments, "tables");
        cases.out = option(arguments, "out");
        cases.fixtures = "tests/fixtures";
        cases.cases = measure::small_cases(".");
        cases.corners.assign(arguments.words.begin() + 2, arguments.words.end());
        if (arguments.options.count("seed"))
            cases.seed = std::stoull(arguments.options.at("seed"));
        if (arguments.options.count("workers"))
            cases.workers = std::stoi(arguments.options.at("workers"));
        std::string line;
        for (int i = 0; i < argc; ++i)
            line += (i ? " " : "") + std::string(argv[i]);
        return measure::run_solver_cases(cases, option(arguments, "report"), line) == 0 ? 0 : 1;
    }

    if (command == "devices" && arguments.words.size() >= 3) {
        auto setup = setup_for(arguments.words[1], option(arguments, "out"), arguments);
        if (!std::filesystem::exists(setup.out + "/cut.sp"))
            measure::write_cut(setup);
        devices::DevicesSetup devices;
        devices.pdk_root = setup.pdk_root;
        devices.macro = setup.macro;
        devices.out = setup.out;
        devices.decks = setup.decks;
        devices.workers = setup.workers;
        if (arguments.options.count("geometries")) {
            std::stringstream list(arguments.options.at("geometries"));
            for (std::string key; std::getline(list, key, ',');)
                devices.only.push_back(key);
        }
        if (arguments.options.count("rounds"))
            devices.rounds = std::stoi(arguments.options.at("rounds"));
        if (arguments.options.count("record-axes"))
            devices.record_axes = arguments.options.at("record-axes");
        if (arguments.options.count("axes"))
            devices.axes = arguments.options.at("axes");
        std::string line = argv[0];
        for (int i = 1; i < argc; ++i)
            line += std::string(" ") + argv[i];
        return devices::run_devices(devices, {arguments.words.begin() + 2, arguments.words.end()}, option(arguments, "report"), line);
    }

    if ((command == "slice" || command == "slice-bench") && arguments.words.size() >= 3) {
        measure::SliceSetup slice;
        slice.macro = setup_for(arguments.words[1], option(arguments, "out"), arguments);
        slice.wire_file = option(arguments, "wire");
        const std::vector<std::string> corners(arguments.words.begin() + 2, arguments.words.end());
        if (command == "slice-bench") {
            const std::string folder = option(arguments, "bench");
            auto bench = measure::slice_bench(slice, corners, option(arguments, "recorded"), folder);
            std::filesystem::create_directories(folder);
            for (const auto& [name, deck] : bench.decks)
                std::ofstream(folder + "/" + name + ".sp") << deck;
            std::ofstream(option(arguments, "toml")) << bench.spec_toml;
            return 0;
        }
        std::stringstream list(option(arguments, "sizes"));
        for (std::string size; std::getline(list, size, ',');) {
            const size_t by = size.find('x');
            if (by == std::string::npos)
                throw std::runtime_error("--sizes takes NxM,..., not '" + size + "'");
            slice.sizes.push_back({std::stoi(size.substr(0, by)), std::stoi(size.substr(by + 1))});
        }
        std::string line = argv[0];
        for (int i = 1; i < argc; ++i)
            line += std::string(" ") + argv[i];
        auto failures = measure::run_slices(slice, corners, option(arguments, "report"), line);
        for (const auto& failure : failures)
            std::cerr << "poram: finding: " << failure << "\n";
        return failures.empty() ? 0 : 1;
    }

    throw std::runtime_error(usage);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "poram: " << error.what() << "\n";
        return 2;
    }
}
