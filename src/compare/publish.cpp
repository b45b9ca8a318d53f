#include "compare/publish.h"

#include "compare/kit.h"
#include "measure/flow.h"

#include <filesystem>
#include <fstream>
#include <iostream>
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

PublishResult publish(const std::string& pdk_root, const std::string& macro, const std::string& out, const std::string& library_folder,
                      const std::string& pending_file, const std::string& report_folder, double bound_pct)
{
    std::ifstream pending_stream(pending_file);
    if (!pending_stream)
        throw std::runtime_error(pending_file + ": cannot open the pending list");
    std::stringstream pending;
    pending << pending_stream.rdbuf();

    fs::create_directories(library_folder);
    fs::create_directories(report_folder);
    for (const auto& entry : fs::directory_iterator(library_folder))
        if (entry.path().filename().string().rfind(macro + "_", 0) == 0)
            fs::remove(entry.path());

    PublishResult result;
    const std::string reason = "the kit's falling_edge fall tables describe a transition that the return-to-zero dout never makes";
    for (const auto& corner : measure::corners()) {
        fs::path library = fs::path(out) / corner.name / (macro + "_" + corner.name + ".lib");
        if (!fs::exists(library))
            continue;
        std::string kit = measure::kit_liberty(pdk_root, macro, corner);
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
                std::string key = macro + ":liberty:" + corner.name + "/present";
                if (!pending_has(pending.str(), key))
                    result.problems.push_back(corner.name + " misses the kit median and " + key + " is not on " + pending_file);
                continue;
            }
        }
        fs::copy_file(library, fs::path(library_folder) / library.filename(), fs::copy_options::overwrite_existing);
        result.published.push_back(library.string());
    }
    return result;
}

}  // namespace poram::compare
