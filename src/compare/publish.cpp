#include "compare/publish.h"

#include "compare/kit.h"
#include "measure/bench.h"
#include "measure/flow.h"
#include "ngspice/deck.h"
#include "ngspice/kit.h"
#include "ngspice/runner.h"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

namespace poram::compare {

namespace fs = std::filesystem;

bool pending_has(const std::string& pending_text, const std::string& key)
{
    std::istringstream stream(pending_text);
    std::string line;
    while (std::getline(stream, line)) {
        std::istringstream words(line);
        std::string first;
        if (words >> first && first == key)
            return true;
    }
    return false;
}

PublishResult publish(const measure::Setup& setup, const std::string& library_folder, const std::string& pending_file,
                      const std::string& report_folder, double bound_pct)
{
    const std::string& pdk_root = setup.pdk_root;
    const std::string& macro = setup.macro;
    const std::string& out = setup.out;
    const std::string pending = ngspice::read_text(pending_file);

    fs::create_directories(library_folder);
    fs::create_directories(report_folder);
    for (const auto& entry : fs::directory_iterator(library_folder))
        if (entry.path().filename().string().rfind(macro + "_", 0) == 0)
            fs::remove(entry.path());

    PublishResult result;
    std::ostringstream benches;
    const std::string reason = "the kit's falling_edge fall tables describe a transition that the return-to-zero dout never makes";
    for (const auto& corner : ngspice::corners()) {
        fs::path library = fs::path(out) / corner.name / (macro + "_" + corner.name + ".lib");
        if (!fs::exists(library))
            continue;
        std::string kit = ngspice::kit_liberty(pdk_root, macro, corner);
        if (!kit.empty()) {
            auto comparison = compare_with_kit(liberty::read_library(library.string()), liberty::read_library(kit),
                                               {{"falling_edge", "cell_fall", reason}, {"falling_edge", "fall_transition", reason}}, bound_pct);
            std::string stem = report_folder + "/kit_" + macro + "_" + corner.name;
            std::ofstream(stem + ".txt") << "Kit comparison of " << library.filename().string() << " against " << fs::path(kit).filename().string()
                                         << "\nWritten by poram publish.\n\n"
                                         << format_report(comparison);
            std::ofstream csv(out + "/" + corner.name + "/kit_points.csv");
            write_points_csv(comparison, csv);
            if (!comparison.passed()) {
                result.withheld.push_back(corner.name);
                std::string key = "poram:withheld:" + macro + "/" + corner.name;
                if (!pending_has(pending, key))
                    result.problems.push_back(corner.name + " misses the kit median and " + key + " is not on " + pending_file);
                continue;
            }
        }
        fs::path published = fs::path(library_folder) / library.filename();
        fs::copy_file(library, published, fs::copy_options::overwrite_existing);
        result.published.push_back(published.string());

        std::string measured_path = (fs::path(out) / corner.name / "measured.txt").string();
        auto measured = measure::read_measured(ngspice::read_text(measured_path), measured_path);
        auto bench = measure::signoff_bench(setup, corner, published.string(), measured, library_folder);
        for (const auto& [name, deck] : bench.decks)
            std::ofstream(library_folder + "/" + name + ".sp") << deck;
        benches << bench.spec_toml << "\n";
    }
    std::ofstream(library_folder + "/" + macro + ".bench.toml") << benches.str();
    return result;
}

std::string verilog_view(const std::string& template_text, const std::vector<std::string>& libraries)
{
    if (libraries.empty())
        throw std::runtime_error("no published library to take the Verilog path delays from");
    std::map<std::string, std::string> fields;
    double slowest = -1;
    for (const auto& path : libraries) {
        auto library = liberty::read_library(path);
        auto delay = [&](const std::string& pin, const std::string& type, const std::string& table_name) {
            auto table = liberty::arc_table_ns_pf(library, pin, type, table_name);
            if (table.values.size() < 2 || table.values[1].size() < 2)
                throw std::runtime_error(path + ": " + pin + " " + table_name + " is smaller than 2 x 2");
            return table.values[1][1];
        };
        double rise = delay("dout0", "falling_edge", "cell_rise");
        if (rise <= slowest)
            continue;
        slowest = rise;
        fields = {{"corner", fs::path(path).stem().string()},
                  {"rise0", ngspice::format(rise)},
                  {"fall0", ngspice::format(delay("dout0", "rising_edge", "cell_fall"))},
                  {"rise1", ngspice::format(delay("dout1", "falling_edge", "cell_rise"))},
                  {"fall1", ngspice::format(delay("dout1", "rising_edge", "cell_fall"))}};
    }
    return ngspice::fill(template_text, fields);
}

}  // namespace poram::compare
