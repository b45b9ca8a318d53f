#pragma once

#include "liberty/liberty.h"

#include <array>
#include <ostream>
#include <string>
#include <vector>

namespace poram::compare {

// A kit table that must not be compared, whatever its pin
struct Exclusion {
    std::string timing_type;                  // falling_edge
    std::string table;                        // cell_fall
    std::string reason;
};

struct KitPoint {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string table;
    double slew_ns = 0;
    double load_pf = 0;
    double ours_ns = 0;
    double kit_ns = 0;                        // kit table interpolated at our slew and load
    double error_pct = 0;                     // 100 * (ours - kit) / kit
};

// Ten bins of 10 percent from 0 to 100, then one bin for 100 percent and above
constexpr int histogram_bins = 11;

struct KitClass {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string table;
    bool compared = false;
    std::string reason;                       // why the class was not compared
    int count = 0;                            // points inside the kit's index range
    int outside = 0;                          // points outside it
    double median_pct = 0;                    // of absolute errors
    double worst_pct = 0;
    std::array<int, histogram_bins> histogram{};
    bool passed = false;
};

struct KitComparison {
    double bound_pct = 0;
    std::vector<KitClass> classes;
    std::vector<KitPoint> points;

    // At least one class compared, and every compared class within the bound
    bool passed() const;
};

KitComparison compare_with_kit(const liberty::Library& ours, const liberty::Library& kit,
                               const std::vector<Exclusion>& exclusions, double bound_pct);

std::string format_report(const KitComparison& comparison);

void write_points_csv(const KitComparison& comparison, std::ostream& out);

}  // namespace poram::compare
