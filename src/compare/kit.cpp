#include "compare/kit.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace poram::compare {

namespace {

using liberty::Arc;
using liberty::Library;
using liberty::Table;

bool is_compared_table(const std::string& name)
{
    return name == "cell_rise" || name == "cell_fall" || name == "rise_transition" || name == "fall_transition";
}

const Table* partner(const Library& kit, const Arc& arc, const std::string& table)
{
    for (const Arc& candidate : kit.arcs) {
        if (candidate.pin != arc.pin || candidate.related_pin != arc.related_pin ||
            candidate.timing_type != arc.timing_type)
            continue;
        if (const Table* found = candidate.table(table))
            return found;
    }
    return nullptr;
}

const Exclusion* excluded(const std::vector<Exclusion>& exclusions, const std::string& timing_type,
                          const std::string& table)
{
    for (const Exclusion& exclusion : exclusions)
        if (exclusion.timing_type == timing_type && exclusion.table == table)
            return &exclusion;
    return nullptr;
}

// Unit conversion leaves ends such as 10 ps -> 0.010000000000000002 ns, so the ends get a small margin.
bool inside(const std::vector<double>& index, double x)
{
    if (index.empty())
        return true;
    const double margin = 1e-9 * std::max(std::fabs(index.front()), std::fabs(index.back()));
    return x >= index.front() - margin && x <= index.back() + margin;
}

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    const size_t middle = values.size() / 2;
    if (values.size() % 2)
        return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
}

void compare_class(KitClass& result, const Table& ours, const Table& kit, std::vector<KitPoint>& points)
{
    std::vector<double> errors;
    for (size_t i = 0; i < ours.values.size(); ++i) {
        for (size_t j = 0; j < ours.values[i].size(); ++j) {
            const double slew = ours.index_1.empty() ? 0 : ours.index_1.at(i);
            const double load = ours.index_2.empty() ? 0 : ours.index_2.at(j);
            if (!inside(kit.index_1, slew) || !inside(kit.index_2, load)) {
                ++result.outside;
                continue;
            }
            const double expected = kit.at(slew, load);
            const double error = 100 * (ours.values[i][j] - expected) / expected;
            points.push_back({result.pin, result.related_pin, result.timing_type, result.table, slew, load,
                              ours.values[i][j], expected, error});
            errors.push_back(std::fabs(error));
        }
    }
    if (errors.empty()) {
        result.reason = "outside kit index range";
        return;
    }

    result.compared = true;
    result.count = static_cast<int>(errors.size());
    result.median_pct = median(errors);
    result.worst_pct = *std::max_element(errors.begin(), errors.end());
    for (double error : errors)
        ++result.histogram[std::min(static_cast<int>(error / 10), histogram_bins - 1)];
}

std::string format(const char* pattern, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

std::string bin_label(int bin)
{
    if (bin == histogram_bins - 1)
        return ">=100";
    return std::to_string(10 * bin) + "-" + std::to_string(10 * bin + 10);
}

}  // namespace

bool KitComparison::passed() const
{
    bool any = false;
    for (const KitClass& item : classes) {
        if (!item.compared)
            continue;
        any = true;
        if (!item.passed)
            return false;
    }
    return any;
}

KitComparison compare_with_kit(const Library& ours, const Library& kit, const std::vector<Exclusion>& exclusions,
                               double bound_pct)
{
    KitComparison comparison;
    comparison.bound_pct = bound_pct;
    for (const Arc& arc : ours.arcs) {
        for (const Table& table : arc.tables) {
            if (!is_compared_table(table.name))
                continue;
            KitClass item;
            item.pin = arc.pin;
            item.related_pin = arc.related_pin;
            item.timing_type = arc.timing_type;
            item.table = table.name;

            // PAIRING
            const Table* kit_table = partner(kit, arc, table.name);
            if (const Exclusion* exclusion = excluded(exclusions, arc.timing_type, table.name))
                item.reason = exclusion->reason;
            else if (!kit_table)
                item.reason = "no kit table";
            else
                compare_class(item, liberty::in_ns_pf(table, ours.header), liberty::in_ns_pf(*kit_table, kit.header),
                              comparison.points);

            item.passed = item.compared && item.median_pct <= bound_pct;
            comparison.classes.push_back(item);
        }
    }
    return comparison;
}

std::string format_report(const KitComparison& comparison)
{
    std::string text = "Kit comparison, bound " + format("%.1f", comparison.bound_pct) +
                       " % on the median absolute error: " + (comparison.passed() ? "pass" : "FAIL") + "\n";
    for (const KitClass& item : comparison.classes) {
        const std::string name = item.pin + " " + item.related_pin + " " + item.timing_type + " " + item.table;
        if (!item.compared) {
            text += "\n" + name + ": not compared, " + item.reason + "\n";
            continue;
        }
        text += "\n" + name + ": " + (item.passed ? "pass" : "FAIL") + "\n";
        text += "  points   " + std::to_string(item.count) + "\n";
        if (item.outside)
            text += "  outside  " + std::to_string(item.outside) + "\n";
        text += "  median   " + format("%.2f", item.median_pct) + " %\n";
        text += "  worst    " + format("%.2f", item.worst_pct) + " %\n";
        for (int bin = 0; bin < histogram_bins; ++bin) {
            std::string label = bin_label(bin);
            label.resize(8, ' ');
            text += "  " + label + " " + std::to_string(item.histogram[bin]) + "\n";
        }
    }
    return text;
}

void write_points_csv(const KitComparison& comparison, std::ostream& out)
{
    out << "pin,related_pin,timing_type,table,slew_ns,load_pf,ours_ns,kit_ns,error_pct\n";
    for (const KitPoint& point : comparison.points)
        out << point.pin << ',' << point.related_pin << ',' << point.timing_type << ',' << point.table << ','
            << format("%.6g", point.slew_ns) << ',' << format("%.6g", point.load_pf) << ','
            << format("%.6g", point.ours_ns) << ',' << format("%.6g", point.kit_ns) << ','
            << format("%.4f", point.error_pct) << '\n';
}

}  // namespace poram::compare
