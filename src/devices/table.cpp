#include "devices/table.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <tuple>

namespace poram::devices {

namespace {

// Widths and lengths are compared on a 0.1 nm grid, so W=2 and W=2.0 are one geometry
long long steps(double micrometres)
{
    return std::llround(micrometres * 1e4);
}

std::string micrometres(double value)
{
    long long count = steps(value);
    std::string text = std::to_string(count / 10000);
    long long fraction = std::llabs(count % 10000);
    if (fraction) {
        char digits[8];
        std::snprintf(digits, sizeof digits, "%04lld", fraction);
        std::string tail = digits;
        tail.erase(tail.find_last_not_of('0') + 1);
        text += "." + tail;
    }
    return text;
}

std::string number(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

class Reader {
public:
    Reader(const std::string& text, const std::string& source, const TableRequest& request)
        : stream_(text), source_(source), device_(request.geometry.key() + " at " + request.corner)
    {
    }

    [[noreturn]] void fail(const std::string& problem) const
    {
        throw Error(device_ + ": table " + source_ + " line " + std::to_string(line_) + ": " + problem);
    }

    std::vector<std::string> next()
    {
        std::string text;
        if (!std::getline(stream_, text))
            fail("ends early");
        ++line_;
        std::istringstream words(text);
        std::vector<std::string> tokens;
        std::string word;
        while (words >> word)
            tokens.push_back(word);
        return tokens;
    }

    std::string field(const std::string& key)
    {
        auto tokens = next();
        if (tokens.size() != 2 || tokens[0] != key)
            fail("expected '" + key + " VALUE'");
        return tokens[1];
    }

    double value(const std::string& text) const
    {
        char* end = nullptr;
        double result = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || !std::isfinite(result))
            fail("bad number '" + text + "'");
        return result;
    }

    std::vector<double> axis(const std::string& key)
    {
        auto tokens = next();
        if (tokens.size() < 2 || tokens[0] != key)
            fail("expected the " + key + " axis");
        double count = value(tokens[1]);
        if (count < 2 || count != std::floor(count) || tokens.size() != static_cast<size_t>(count) + 2)
            fail(key + " axis count does not match its values");
        std::vector<double> values;
        for (size_t i = 2; i < tokens.size(); ++i) {
            values.push_back(value(tokens[i]));
            if (values.size() > 1 && !(values.back() > values[values.size() - 2]))
                fail(key + " axis does not rise");
        }
        return values;
    }

private:
    std::istringstream stream_;
    std::string source_;
    std::string device_;
    int line_ = 0;
};

}  // namespace

std::string Geometry::key() const
{
    return model + "_w" + micrometres(w_um) + "_l" + micrometres(l_um);
}

bool operator<(const Geometry& a, const Geometry& b)
{
    return std::make_tuple(a.model, steps(a.w_um), steps(a.l_um)) < std::make_tuple(b.model, steps(b.w_um), steps(b.l_um));
}

bool operator==(const Geometry& a, const Geometry& b)
{
    return a.model == b.model && steps(a.w_um) == steps(b.w_um) && steps(a.l_um) == steps(b.l_um);
}

const char* quantity_name(Quantity quantity)
{
    static const char* names[quantities] = {"id", "qg", "qd", "qs", "qb"};
    if (quantity < 0 || quantity >= quantities)
        throw Error("no quantity " + std::to_string(static_cast<int>(quantity)));
    return names[quantity];
}

int polarity(const std::string& model)
{
    if (model.find("pfet") != std::string::npos)
        return -1;
    if (model.find("nfet") != std::string::npos)
        return 1;
    throw Error(model + " is neither an nFET nor a pFET");
}

namespace {

// At vds = 0 the table's drain current holds the drain junction's current (ngspice's gmin, a few
// pA) and its qd and qs differ slightly. Both parts change sign with the exchange, so they are taken
// out at every vgs and vbs, which leaves every reading continuous across vds = 0.
template <typename Read>
Sample even_read(const Read& read, Quantity quantity, double vgs, double vds, double vbs)
{
    Sample sample = read(quantity, vgs, vds, vbs);
    if (quantity != drain_current && quantity != drain_charge && quantity != source_charge)
        return sample;

    const auto at_zero = [&](Quantity at) {
        return read.table().vds.front() == 0 ? read.first_row(at, vgs, vbs) : read(at, vgs, 0.0, vbs);
    };
    Sample odd = at_zero(quantity);
    if (quantity != drain_current) {
        const Sample other = at_zero(quantity == drain_charge ? source_charge : drain_charge);
        odd.value = (odd.value - other.value) / 2;
        odd.d_vgs = (odd.d_vgs - other.d_vgs) / 2;
        odd.d_vbs = (odd.d_vbs - other.d_vbs) / 2;
    }
    sample.value -= odd.value;
    sample.d_vgs -= odd.d_vgs;
    sample.d_vbs -= odd.d_vbs;
    return sample;
}

template <typename Read>
Sample exchanged_lookup(const Read& table, Quantity quantity, double vgs, double vds, double vbs)
{
    const auto read = [&table](Quantity at, double gate, double drain, double bulk) {
        return even_read(table, at, gate, drain, bulk);
    };
    if (vds >= 0)
        return read(quantity, vgs, vds, vbs);

    Quantity exchanged = quantity == drain_charge ? source_charge : quantity == source_charge ? drain_charge : quantity;
    Sample inner = read(exchanged, vgs - vds, -vds, vbs - vds);
    double sign = quantity == drain_current ? -1 : 1;
    Sample sample;
    sample.value = sign * inner.value;
    sample.d_vgs = sign * inner.d_vgs;
    sample.d_vds = -sign * (inner.d_vgs + inner.d_vds + inner.d_vbs);
    sample.d_vbs = sign * inner.d_vbs;
    return sample;
}

// A table read as an Interpolant reads it, with the checks at every call
class TableReader {
public:
    explicit TableReader(const Table& table) : table_(table) {}
    const Table& table() const { return table_; }
    Sample operator()(Quantity quantity, double vgs, double vds, double vbs) const
    {
        return interpolate(table_, quantity, vgs, vds, vbs);
    }
    Sample first_row(Quantity quantity, double vgs, double vbs) const
    {
        return interpolate_first_row(table_, quantity, vgs, vbs);
    }

private:
    const Table& table_;
};

}  // namespace

Sample lookup(const Table& table, Quantity quantity, double vgs, double vds, double vbs)
{
    return exchanged_lookup(TableReader(table), quantity, vgs, vds, vbs);
}

Sample lookup(const Interpolant& table, Quantity quantity, double vgs, double vds, double vbs)
{
    return exchanged_lookup(table, quantity, vgs, vds, vbs);
}

std::string table_path(const std::string& folder, const Geometry& geometry, const std::string& corner)
{
    return folder + "/" + corner + "/" + geometry.key() + ".table";
}

std::string table_text(const Table& table)
{
    size_t points = table.vgs.size() * table.vds.size() * table.vbs.size();
    for (const auto& values : table.values)
        if (values.size() != points)
            throw Error(table.geometry.key() + " at " + table.corner + ": " + std::to_string(values.size()) + " values for " +
                        std::to_string(points) + " points");

    std::ostringstream text;
    text << "poram device table\n"
         << "model " << table.geometry.model << "\n"
         << "w_um " << micrometres(table.geometry.w_um) << "\n"
         << "l_um " << micrometres(table.geometry.l_um) << "\n"
         << "corner " << table.corner << "\n"
         << "supply_v " << number(table.supply) << "\n"
         << "temperature_c " << number(table.temperature) << "\n"
         << "ngspice " << table.ngspice << "\n"
         << "polarity " << polarity(table.geometry.model) << "\n";
    auto axis = [&](const char* name, const std::vector<double>& values) {
        text << name << " " << values.size();
        for (double value : values)
            text << " " << number(value);
        text << "\n";
    };
    axis("vgs_v", table.vgs);
    axis("vds_v", table.vds);
    axis("vbs_v", table.vbs);
    text << "values id_a qg_c qd_c qs_c qb_c\n";
    for (size_t point = 0; point < points; ++point) {
        for (int quantity = 0; quantity < quantities; ++quantity)
            text << (quantity ? " " : "") << number(table.values[quantity][point]);
        text << "\n";
    }
    text << "end\n";
    return text.str();
}

Table read_table(const std::string& text, const std::string& source, const TableRequest& request)
{
    Reader reader(text, source, request);
    auto title = reader.next();
    if (title != std::vector<std::string>{"poram", "device", "table"})
        reader.fail("not a poram device table");

    Table table;
    table.geometry.model = reader.field("model");
    table.geometry.w_um = reader.value(reader.field("w_um"));
    table.geometry.l_um = reader.value(reader.field("l_um"));
    table.corner = reader.field("corner");
    table.supply = reader.value(reader.field("supply_v"));
    table.temperature = reader.value(reader.field("temperature_c"));
    table.ngspice = reader.field("ngspice");
    double sign = reader.value(reader.field("polarity"));

    // HEADER AGAINST THE REQUEST
    if (!(table.geometry == request.geometry))
        reader.fail("holds " + table.geometry.key());
    if (table.corner != request.corner)
        reader.fail("holds corner " + table.corner);
    if (std::fabs(table.supply - request.supply) > 1e-9)
        reader.fail("holds supply " + number(table.supply) + " V, asked for " + number(request.supply) + " V");
    if (std::fabs(table.temperature - request.temperature) > 1e-9)
        reader.fail("holds " + number(table.temperature) + " C, asked for " + number(request.temperature) + " C");
    if (!request.ngspice.empty() && table.ngspice != request.ngspice)
        reader.fail("swept by " + table.ngspice + ", asked for " + request.ngspice);
    if (sign != polarity(table.geometry.model))
        reader.fail("polarity " + number(sign) + " does not match the model");

    table.vgs = reader.axis("vgs_v");
    table.vds = reader.axis("vds_v");
    table.vbs = reader.axis("vbs_v");
    if (reader.next() != std::vector<std::string>{"values", "id_a", "qg_c", "qd_c", "qs_c", "qb_c"})
        reader.fail("expected the values line");

    size_t points = table.vgs.size() * table.vds.size() * table.vbs.size();
    for (auto& values : table.values)
        values.reserve(points);
    for (size_t point = 0; point < points; ++point) {
        auto tokens = reader.next();
        if (tokens.size() != quantities)
            reader.fail("expected " + std::to_string(quantities) + " values, found " + std::to_string(tokens.size()));
        for (int quantity = 0; quantity < quantities; ++quantity)
            table.values[quantity].push_back(reader.value(tokens[quantity]));
    }
    if (reader.next() != std::vector<std::string>{"end"})
        reader.fail("expected end after " + std::to_string(points) + " points");
    return table;
}

Table load_table(const std::string& folder, const TableRequest& request)
{
    std::string path = table_path(folder, request.geometry, request.corner);
    std::ifstream stream(path);
    if (!stream)
        throw Error(request.geometry.key() + " at " + request.corner + ": no table at " + path);
    std::stringstream text;
    text << stream.rdbuf();
    return read_table(text.str(), path, request);
}

}  // namespace poram::devices
