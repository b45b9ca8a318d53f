#pragma once

#include "measure/flow.h"

#include <string>
#include <vector>

namespace poram::compare {

struct PublishResult {
    std::vector<std::string> published;   // library files copied into the library folder
    std::vector<std::string> withheld;    // corners whose library misses the kit median
    std::vector<std::string> problems;    // withheld corners with no pending row
};

// Each corner folder under OUT holds MACRO_CORNER.lib. A corner that the kit ships is compared
// with the kit's tables; it is published only when every compared class meets the bound, and a
// withheld corner must stand on the pending list as poram:withheld:MACRO/CORNER.
// Each published library also gets its signoff bench (decks and rows) beside it, and the rows of all
// of them go to LIBRARY_FOLDER/MACRO.bench.toml, which the signoff configuration includes.
PublishResult publish(const measure::Setup& setup, const std::string& library_folder, const std::string& pending_file,
                      const std::string& report_folder, double bound_pct);

// The Verilog view from its template, with the path delays of the slowest published library at the
// second point of each index (a measured grid point).
std::string verilog_view(const std::string& template_text, const std::vector<std::string>& libraries);

bool pending_has(const std::string& pending_text, const std::string& key);

}  // namespace poram::compare
