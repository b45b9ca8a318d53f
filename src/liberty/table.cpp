#include "liberty/liberty.h"

namespace poram::liberty {

namespace {

struct Span {
    size_t low = 0;
    size_t high = 0;
    double weight = 0;                        // 0 at low, 1 at high, beyond [0, 1] when extrapolating
};

// The end intervals reach out to infinity, so points off the grid extrapolate linearly.
Span span(const std::vector<double>& index, size_t size, double x, const std::string& table)
{
    if (size == 1)
        return {};
    if (index.size() != size)
        throw Error("table " + table + " has " + std::to_string(size) + " values along an index of " +
                    std::to_string(index.size()));
    size_t low = 0;
    while (low + 2 < size && x > index[low + 1])
        ++low;
    return {low, low + 1, (x - index[low]) / (index[low + 1] - index[low])};
}

std::vector<double> scaled(const std::vector<double>& values, double scale)
{
    std::vector<double> result;
    for (double value : values)
        result.push_back(value * scale);
    return result;
}

}  // namespace

double Table::at(double x1, double x2) const
{
    if (values.empty() || values.front().empty())
        throw Error("table " + name + " has no values");
    for (const std::vector<double>& row : values)
        if (row.size() != values.front().size())
            throw Error("table " + name + " has rows of unequal length");
    const Span row = span(index_1, values.size(), x1, name);
    const Span column = span(index_2, values.front().size(), x2, name);
    const double t = row.weight;
    const double u = column.weight;
    return (1 - t) * (1 - u) * values[row.low][column.low] + t * (1 - u) * values[row.high][column.low] +
           (1 - t) * u * values[row.low][column.high] + t * u * values[row.high][column.high];
}

const Table* Arc::table(const std::string& name) const
{
    for (const Table& candidate : tables)
        if (candidate.name == name)
            return &candidate;
    return nullptr;
}

Table arc_table_ns_pf(const Library& library, const std::string& pin, const std::string& timing_type, const std::string& table_name)
{
    for (const auto& arc : library.arcs)
        if (arc.pin == pin && arc.timing_type == timing_type)
            if (const auto* table = arc.table(table_name))
                return in_ns_pf(*table, library.header);
    throw std::runtime_error(library.cell + ": no " + timing_type + " " + table_name + " for " + pin);
}

Table in_ns_pf(const Table& table, const Header& header)
{
    const double time = header.time_scale() / 1e-9;
    const double capacitance = header.capacitance_scale() / 1e-12;
    Table result = table;
    result.index_1 = scaled(table.index_1, time);
    result.index_2 = scaled(table.index_2, capacitance);
    for (std::vector<double>& row : result.values)
        row = scaled(row, time);
    return result;
}

}  // namespace poram::liberty
