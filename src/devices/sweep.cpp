#include "devices/sweep.h"

#include "netlist/spice.h"
#include "ngspice/deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace poram::devices {

namespace {

constexpr double capacitance_step = 0.01;   // V, overlap and junction sweeps
constexpr int swing_steps = 100;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

double rounded(double volts)
{
    return std::round(volts * 1e9) / 1e9;
}

std::string number(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

std::vector<double> interleave(const std::vector<double>& axis)
{
    std::vector<double> both;
    for (size_t i = 0; i < axis.size(); ++i) {
        both.push_back(axis[i]);
        if (i + 1 < axis.size())
            both.push_back(rounded(0.5 * (axis[i] + axis[i + 1])));
    }
    return both;
}

std::vector<double> span(double low, double high)
{
    int count = static_cast<int>(std::ceil((high - low) / capacitance_step - 1e-9));
    std::vector<double> values;
    for (int i = 0; i <= count; ++i)
        values.push_back(rounded(low + (high - low) * i / count));
    return values;
}

// LAYOUT SHARED BY THE DECK AND ITS READER
enum Set { grid_set, gate_set, drain_set, bulk_set };

struct TableBlock {
    Set set;
    size_t bulk;
    double vbs;
    size_t gate_start, gate_step, gate_count;
    size_t drain_start, drain_step, drain_count;
};

struct Segment {
    std::string name;
    size_t first = 0;
    size_t count = 0;
};

struct Layout {
    Family family;
    std::string device;                // @m.xdut.m... path
    std::string instance;
    std::vector<double> gate_axis, drain_axis;
    std::vector<TableBlock> blocks;
    std::vector<Bias> points;
    std::vector<Segment> segments;

    std::string vector(const std::string& name) const { return device + "[" + name + "]"; }

    const Segment& segment(const std::string& name) const
    {
        for (const Segment& segment : segments)
            if (segment.name == name)
                return segment;
        throw Error("no segment " + name);
    }

    std::vector<std::string> bias_vectors() const
    {
        std::vector<std::string> names = {"v(gate)", "v(drain)", "v(bulk)", "i(vdrainmeter)", vector("qg"), vector("qd")};
        if (!family.bsim3)
            names.push_back(vector("qs"));
        names.push_back(vector("qb"));
        if (!family.bsim3) {
            names.push_back(vector("vgs"));
            names.push_back(vector("vds"));
            names.push_back(vector("vbs"));
        }
        return names;
    }
};

void add_segment(Layout& layout, const std::string& name, const std::vector<Bias>& points)
{
    layout.segments.push_back({name, layout.points.size(), points.size()});
    layout.points.insert(layout.points.end(), points.begin(), points.end());
}

Layout make_layout(const Geometry& geometry, const ngspice::Corner& corner, const SweepPlan& plan)
{
    Layout layout;
    layout.family = family(geometry.model);
    layout.instance = "m.xdut.m" + lower(geometry.model);
    layout.device = "@" + layout.instance;

    const Axes& axes = plan.axes;
    if (axes.vgs.size() < 2 || axes.vds.size() < 2 || axes.vbs.size() < 2)
        throw Error(geometry.key() + " at " + corner.name + ": a sweep needs two points on every axis");
    size_t step = plan.midpoints ? 2 : 1;
    layout.gate_axis = plan.midpoints ? interleave(axes.vgs) : axes.vgs;
    layout.drain_axis = plan.midpoints ? interleave(axes.vds) : axes.vds;

    // TABLE BLOCKS
    size_t gates = axes.vgs.size(), drains = axes.vds.size();
    for (size_t k = 0; k < axes.vbs.size(); ++k)
        layout.blocks.push_back({grid_set, k, axes.vbs[k], 0, step, gates, 0, step, drains});
    if (plan.midpoints) {
        for (size_t k = 0; k < axes.vbs.size(); ++k)
            layout.blocks.push_back({gate_set, k, axes.vbs[k], 1, 2, gates - 1, 0, 2, drains});
        for (size_t k = 0; k < axes.vbs.size(); ++k)
            layout.blocks.push_back({drain_set, k, axes.vbs[k], 0, 2, gates, 1, 2, drains - 1});
        auto bulk_mids = midpoints(axes.vbs);
        for (size_t k = 0; k < bulk_mids.size(); ++k)
            layout.blocks.push_back({bulk_set, k, bulk_mids[k], 0, 2, gates, 0, 2, drains});
    }

    // POINT SEGMENTS
    Box box = sweep_box(corner.supply);
    if (!layout.family.bsim3) {
        std::vector<Bias> overlap, junction;
        for (double v : span(box.gate_low - box.drain_high - 0.1, box.gate_high - box.bulk_low + 0.1))
            overlap.push_back({v, 0, 0});
        for (double v : span(box.bulk_low - box.drain_high - 0.1, box.bulk_high + 0.1))
            junction.push_back({0, 0, v});
        add_segment(layout, "overlap", overlap);
        add_segment(layout, "junction", junction);
    }
    std::vector<Bias> swing;
    for (int k = 0; k <= swing_steps; ++k)
        swing.push_back({rounded(corner.supply * k / swing_steps), 0, 0});
    add_segment(layout, "swing", swing);
    if (!plan.checks.empty()) {
        std::vector<Bias> checks;
        for (const Bias& bias : plan.checks)
            checks.push_back({rounded(bias.vgs), rounded(bias.vds), rounded(bias.vbs)});
        add_segment(layout, "checks", checks);
    }
    return layout;
}

std::string pwl(const std::vector<double>& values, int sign)
{
    std::ostringstream text;
    text << "-1, 0";
    for (size_t i = 0; i < values.size(); ++i)
        text << (i % 8 == 7 ? ",\n+ " : ", ") << i << ", " << number(sign * values[i]);
    return text.str();
}

std::string joined(const std::vector<std::string>& names)
{
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : " ") + name;
    return text;
}

const char* ramp_terminals[] = {"gate", "drain", "source", "bulk"};
const Quantity ramp_quantities[] = {gate_charge, drain_charge, source_charge, bulk_charge};

// OUTPUT
class Output {
public:
    Output(const std::string& text, std::string device) : device_(std::move(device))
    {
        std::istringstream stream(text);
        std::string line;
        while (std::getline(stream, line)) {
            if (!line.empty() && line.back() == '\r')
                line.pop_back();
            lines_.push_back(line);
        }
    }

    [[noreturn]] void fail(const std::string& problem) const { throw Error(device_ + ": " + problem); }

    // Rows of one printed table after its marker: index, sweep value and the columns asked for
    std::vector<std::vector<double>> block(const std::string& marker, size_t rows, size_t columns)
    {
        size_t at = find_marker(marker);
        size_t header = at + 1;
        for (; header < lines_.size() && !is_marker(lines_[header]); ++header)
            if (lines_[header].rfind("Index", 0) == 0)
                break;
        if (header >= lines_.size() || is_marker(lines_[header]))
            fail("block '" + marker + "' has no table" + first_error(at + 1, header));
        if (header + 1 >= lines_.size() || lines_[header + 1].rfind("---", 0) != 0)
            fail("block '" + marker + "' has no rule under its header");

        std::vector<std::vector<double>> table;
        size_t line = header + 2;
        for (; line < lines_.size() && !lines_[line].empty() && std::isdigit(static_cast<unsigned char>(lines_[line][0])); ++line) {
            std::vector<double> row = numbers(line);
            if (row.size() != columns + 2 || row[0] != static_cast<double>(table.size()))
                fail("garbled line " + std::to_string(line + 1) + " in block '" + marker + "': '" + lines_[line].substr(0, 120) + "'");
            table.emplace_back(row.begin() + 2, row.end());
        }
        if (table.size() != rows)
            fail("block '" + marker + "' has " + std::to_string(table.size()) + " rows, expected " + std::to_string(rows));
        position_ = line;
        return table;
    }

    double measure(const std::string& name) const
    {
        for (const auto& line : lines_) {
            std::istringstream words(line);
            std::string first, equals, value;
            if (words >> first >> equals >> value && first == name && equals == "=") {
                char* end = nullptr;
                double result = std::strtod(value.c_str(), &end);
                if (*end != '\0' || !std::isfinite(result))
                    fail("garbled measure '" + line + "'");
                return result;
            }
        }
        fail("measure " + name + " did not trigger");
    }

    double card(const std::string& marker, const std::string& name)
    {
        size_t at = find_marker(marker);
        for (size_t line = at + 1; line < lines_.size() && !is_marker(lines_[line]); ++line) {
            std::istringstream words(lines_[line]);
            std::string first, value, rest;
            if (words >> first >> value && first == name) {
                char* end = nullptr;
                double result = std::strtod(value.c_str(), &end);
                if (*end != '\0' || !std::isfinite(result) || (words >> rest))
                    fail("garbled model card line '" + lines_[line] + "'");
                return result;
            }
        }
        fail("model card has no " + name);
    }

    std::string version() const
    {
        for (auto line = lines_.rbegin(); line != lines_.rend(); ++line) {
            std::istringstream words(*line);
            std::string name, done, rest;
            if (words >> name >> done && !(words >> rest) && done == "done" && name.rfind("ngspice-", 0) == 0)
                return name;
        }
        fail("ngspice did not finish (no closing 'ngspice-N done' line)");
    }

private:
    static bool is_marker(const std::string& line) { return line.rfind("poram-block ", 0) == 0; }

    size_t find_marker(const std::string& marker) const
    {
        for (size_t line = position_; line < lines_.size(); ++line)
            if (lines_[line] == "poram-block " + marker)
                return line;
        fail("no output for block '" + marker + "'");
    }

    std::string first_error(size_t from, size_t to) const
    {
        for (size_t line = from; line < to && line < lines_.size(); ++line)
            if (lower(lines_[line]).find("error") != std::string::npos)
                return " (" + lines_[line].substr(0, 160) + ")";
        return "";
    }

    std::vector<double> numbers(size_t line) const
    {
        std::vector<double> row;
        const char* text = lines_[line].c_str();
        while (true) {
            while (*text == ' ' || *text == '\t')
                ++text;
            if (*text == '\0')
                break;
            char* end = nullptr;
            double value = std::strtod(text, &end);
            if (end == text || (*end != '\0' && *end != ' ' && *end != '\t') || !std::isfinite(value))
                fail("garbled line " + std::to_string(line + 1) + ": '" + lines_[line].substr(0, 120) + "'");
            row.push_back(value);
            text = end;
        }
        return row;
    }

    std::string device_;
    std::vector<std::string> lines_;
    size_t position_ = 0;
};

void check_drive(const Output& output, const std::vector<double>& row, const Bias& bias, int sign, const std::string& where)
{
    const double expected[3] = {sign * bias.vgs, sign * bias.vds, sign * bias.vbs};
    for (int terminal = 0; terminal < 3; ++terminal)
        if (std::fabs(row[terminal] - expected[terminal]) > 1e-6)
            output.fail(where + ": terminal " + std::to_string(terminal) + " at " + number(row[terminal]) + " V, expected " + number(expected[terminal]) +
                        " V");
}

Raw raw_of(const std::vector<double>& row, const Family& family)
{
    Raw raw;
    raw.current = row[3];
    raw.qg = row[4];
    raw.qd = row[5];
    if (family.bsim3) {
        raw.qb = row[6];
        return raw;
    }
    raw.qs = row[6];
    raw.qb = row[7];
    raw.vgs = row[8];
    raw.vds = row[9];
    raw.vbs = row[10];
    return raw;
}

Table empty_table(const Geometry& geometry, const ngspice::Corner& corner, const std::string& version, std::vector<double> vgs, std::vector<double> vds,
                  std::vector<double> vbs)
{
    Table table;
    table.geometry = geometry;
    table.corner = corner.name;
    table.supply = corner.supply;
    table.temperature = corner.temperature;
    table.ngspice = version;
    table.vgs = std::move(vgs);
    table.vds = std::move(vds);
    table.vbs = std::move(vbs);
    for (auto& values : table.values)
        values.assign(table.vgs.size() * table.vds.size() * table.vbs.size(), 0.0);
    return table;
}

}  // namespace

// MODELS
Family family(const std::string& model)
{
    // BSIM4 (level 54, version 4.5) except the two latch models, which are BSIM3 (level 49, version 3.2)
    static const std::map<std::string, bool> bsim3 = {
        {"sky130_fd_pr__nfet_01v8", false},          {"sky130_fd_pr__pfet_01v8", false},
        {"sky130_fd_pr__special_nfet_01v8", false},  {"sky130_fd_pr__special_nfet_latch", true},
        {"sky130_fd_pr__special_pfet_latch", true},
    };
    auto found = bsim3.find(model);
    if (found == bsim3.end())
        throw Error(model + ": no sweep set-up for this model");
    Family result;
    result.polarity = polarity(model);
    result.bsim3 = found->second;
    return result;
}

std::map<Geometry, int> list_geometries(const std::string& text, const std::string& source)
{
    // CARDS WITH CONTINUATIONS JOINED
    std::vector<std::pair<std::string, int>> cards;
    std::istringstream stream(text);
    std::string line;
    for (int number = 1; std::getline(stream, line); ++number) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        line = line.substr(first);
        auto comment = line.find_first_of(";$");
        if (comment != std::string::npos)
            line = line.substr(0, comment);
        if (line[0] == '+') {
            if (cards.empty())
                throw Error(source + ":" + std::to_string(number) + ": continuation before any card");
            cards.back().first += " " + line.substr(1);
        } else {
            cards.push_back({line, number});
        }
    }

    std::map<Geometry, int> geometries;
    for (const auto& [card, number] : cards) {
        if (std::tolower(static_cast<unsigned char>(card[0])) != 'x')
            continue;
        std::istringstream words(card);
        std::string word;
        std::vector<std::string> positional;
        std::map<std::string, std::string> parameters;
        while (words >> word) {
            auto equal = word.find('=');
            if (equal == std::string::npos)
                positional.push_back(word);
            else
                parameters[lower(word.substr(0, equal))] = word.substr(equal + 1);
        }
        if (positional.size() < 2 || !netlist::is_primitive(positional.back()))
            continue;

        auto where = source + ":" + std::to_string(number) + ": " + positional[0];
        Geometry geometry;
        geometry.model = netlist::primitive_name(positional.back());
        for (const char* key : {"w", "l"}) {
            auto found = parameters.find(key);
            if (found == parameters.end())
                throw Error(where + " (" + geometry.model + ") has no " + key);
            double value = 0;
            try {
                value = netlist::parse_number(found->second);
            } catch (const netlist::Error& error) {
                throw Error(where + ": " + error.what());
            }
            if (!(value > 0))
                throw Error(where + ": " + key + "=" + found->second + " is not a positive size");
            (key[0] == 'w' ? geometry.w_um : geometry.l_um) = value;
        }
        ++geometries[geometry];
    }
    if (geometries.empty())
        throw Error(source + ": no sky130_fd_pr devices");
    return geometries;
}

// BIAS SPACE
Box sweep_box(double supply)
{
    Box box;
    box.gate_low = rounded(-1.1 * supply);
    box.gate_high = rounded(1.1 * supply);
    box.drain_high = rounded(1.1 * supply);
    box.bulk_low = rounded(-1.1 * supply);
    box.bulk_high = rounded(0.1 * supply);
    return box;
}

Axes initial_axes(double supply)
{
    Axes axes;
    for (int k = -11; k <= 11; ++k)
        axes.vgs.push_back(rounded(0.1 * k * supply));
    for (int k = 0; k <= 11; ++k)
        axes.vds.push_back(rounded(0.1 * k * supply));
    for (double fraction : {-1.1, -1.0, -0.8, -0.6, -0.4, -0.2, 0.0, 0.1})
        axes.vbs.push_back(rounded(fraction * supply));
    return axes;
}

std::vector<double> midpoints(const std::vector<double>& axis)
{
    std::vector<double> mids;
    for (size_t i = 0; i + 1 < axis.size(); ++i)
        mids.push_back(rounded(0.5 * (axis[i] + axis[i + 1])));
    return mids;
}

// CHARGES
Integral::Integral(std::vector<double> voltage, std::vector<double> capacitance, const std::string& name)
    : name_(name), voltage_(std::move(voltage)), capacitance_(std::move(capacitance))
{
    if (voltage_.size() < 2 || voltage_.size() != capacitance_.size())
        throw Error(name_ + ": needs matching voltage and capacitance samples");
    for (size_t i = 1; i < voltage_.size(); ++i)
        if (!(voltage_[i] > voltage_[i - 1]))
            throw Error(name_ + ": sample voltages do not rise");
    if (voltage_.front() > 0 || voltage_.back() < 0)
        throw Error(name_ + ": samples do not span 0 V");

    charge_.assign(voltage_.size(), 0.0);
    for (size_t i = 1; i < voltage_.size(); ++i)
        charge_[i] = charge_[i - 1] + 0.5 * (capacitance_[i] + capacitance_[i - 1]) * (voltage_[i] - voltage_[i - 1]);
    double zero = at(0.0);
    for (double& charge : charge_)
        charge -= zero;
}

double Integral::at(double voltage) const
{
    if (voltage_.empty())
        throw Error("integral of an unswept capacitance");
    if (voltage < voltage_.front() - 1e-9 || voltage > voltage_.back() + 1e-9)
        throw Error(name_ + ": " + number(voltage) + " V lies outside the swept " + number(voltage_.front()) + " to " + number(voltage_.back()) + " V");
    size_t i = std::upper_bound(voltage_.begin(), voltage_.end(), voltage) - voltage_.begin();
    i = std::min(std::max<size_t>(i, 1), voltage_.size() - 1) - 1;
    double width = voltage_[i + 1] - voltage_[i];
    double t = voltage - voltage_[i];
    return charge_[i] + capacitance_[i] * t + 0.5 * (capacitance_[i + 1] - capacitance_[i]) / width * t * t;
}

Values terminal_values(const Raw& raw, const Family& family, const Outside& outside)
{
    Values values{};
    values[drain_current] = family.polarity * raw.current;
    if (family.bsim3) {
        values[gate_charge] = raw.qg;
        values[drain_charge] = raw.qd;
        values[bulk_charge] = raw.qb;
        values[source_charge] = -(raw.qg + raw.qd + raw.qb);
        return values;
    }

    // In reverse mode ngspice reports BSIM4 charges by effective drain, which is the source
    bool reverse = raw.vds < 0;
    double drain = reverse ? raw.qs : raw.qd;
    double source = reverse ? raw.qd : raw.qs;

    double gate_source = outside.gate_source.at(raw.vgs);
    double gate_drain = outside.gate_drain.at(raw.vgs - raw.vds);
    double gate_bulk = outside.gate_bulk.at(raw.vgs - raw.vbs);
    double bulk_source = outside.bulk_source.at(raw.vbs);
    double bulk_drain = outside.bulk_drain.at(raw.vbs - raw.vds);
    values[gate_charge] = raw.qg + gate_source + gate_drain + gate_bulk;
    values[drain_charge] = drain - gate_drain - bulk_drain;
    values[source_charge] = source - gate_source - bulk_source;
    values[bulk_charge] = raw.qb - gate_bulk + bulk_drain + bulk_source;
    return values;
}

// SESSIONS
std::string sweep_deck(const std::string& template_text, const Geometry& geometry, const ngspice::Corner& corner, const std::string& models,
                       const SweepPlan& plan)
{
    Layout layout = make_layout(geometry, corner, plan);
    int sign = layout.family.polarity;

    std::vector<double> gate_points, drain_points, bulk_points;
    for (const Bias& bias : layout.points) {
        gate_points.push_back(bias.vgs);
        drain_points.push_back(bias.vds);
        bulk_points.push_back(bias.vbs);
    }

    std::vector<std::string> saves = layout.bias_vectors();
    for (const char* meter : {"i(vgatemeter)", "i(vbulkmeter)", "i(vsourcemeter)", "i(vdrainmeter)"})
        saves.push_back(meter);
    saves.push_back(layout.vector("vth"));
    if (!layout.family.bsim3)
        for (const char* name : {"cgso", "cgdo", "cgbo", "capbd", "capbs"})
            saves.push_back(layout.vector(name));
    std::sort(saves.begin(), saves.end());
    saves.erase(std::unique(saves.begin(), saves.end()), saves.end());

    // RUNS
    std::ostringstream runs;
    std::string bias_print = joined(layout.bias_vectors());
    static const char* set_names[] = {"grid", "vgs-mid", "vds-mid", "vbs-mid"};
    for (const TableBlock& block : layout.blocks) {
        runs << "echo poram-block " << set_names[block.set] << " " << block.bulk << "\n"
             << "alter vbulkgrid dc = " << number(sign * block.vbs) << "\n"
             << "dc vgateindex " << block.gate_start << " " << block.gate_start + block.gate_step * (block.gate_count - 1) << " " << block.gate_step
             << " vdrainindex " << block.drain_start << " " << block.drain_start + block.drain_step * (block.drain_count - 1) << " "
             << block.drain_step << "\n"
             << "print " << bias_print << "\n"
             << "destroy all\n";
    }
    runs << "alter vbulkgrid dc = 0\nalter vgateindex dc = -1\nalter vdrainindex dc = -1\n";
    for (const Segment& segment : layout.segments) {
        std::string print = bias_print;
        if (segment.name == "overlap")
            print = "v(gate) v(drain) v(bulk) " + layout.vector("cgso") + " " + layout.vector("cgdo") + " " + layout.vector("cgbo");
        else if (segment.name == "junction")
            print = "v(gate) v(drain) v(bulk) " + layout.vector("capbs") + " " + layout.vector("capbd");
        else if (segment.name == "swing")
            print += " " + layout.vector("vth");
        runs << "echo poram-block " << segment.name << "\n"
             << "dc vpointindex " << segment.first << " " << segment.first + segment.count - 1 << " 1\n"
             << "print " << print << "\n"
             << "destroy all\n";
    }
    runs << "alter vpointindex dc = -1\n";
    if (plan.ramps) {
        runs << "echo poram-block ramps\ntran 5p 7n\n";
        for (int terminal = 0; terminal < 4; ++terminal) {
            std::string meter = std::string("i(v") + ramp_terminals[terminal] + "meter)";
            runs << "meas tran gate_ramp_" << ramp_terminals[terminal] << " integ " << meter << " from=0.5n to=2.5n\n"
                 << "meas tran drain_ramp_" << ramp_terminals[terminal] << " integ " << meter << " from=4.5n to=6.5n\n";
        }
        runs << "destroy all\n";
        if (!layout.family.bsim3)
            runs << "echo poram-block card\nshowmod " << layout.instance << " : toxe cgso\n";
    }

    std::string deck = ngspice::fill(template_text, {{"model", geometry.model},
                                                     {"w", number(geometry.w_um)},
                                                     {"l", number(geometry.l_um)},
                                                     {"corner", corner.name},
                                                     {"models", models},
                                                     {"section", corner.section},
                                                     {"temperature", number(corner.temperature)},
                                                     {"ramp", number(sign * corner.supply)},
                                                     {"gate_axis", pwl(layout.gate_axis, sign)},
                                                     {"drain_axis", pwl(layout.drain_axis, sign)},
                                                     {"gate_points", pwl(gate_points, sign)},
                                                     {"drain_points", pwl(drain_points, sign)},
                                                     {"bulk_points", pwl(bulk_points, sign)},
                                                     {"saves", joined(saves)},
                                                     {"runs", runs.str()}});
    auto left = deck.find('{');
    if (left != std::string::npos)
        throw Error(geometry.key() + " at " + corner.name + ": the sweep template leaves " + deck.substr(left, deck.find('}', left) - left + 1) +
                    " unfilled");
    return deck;
}

SweepResult read_sweep(const std::string& text, const Geometry& geometry, const ngspice::Corner& corner, const SweepPlan& plan)
{
    Layout layout = make_layout(geometry, corner, plan);
    const Family& kind = layout.family;
    int sign = kind.polarity;
    Output output(text, geometry.key() + " at " + corner.name);
    size_t columns = layout.bias_vectors().size();

    SweepResult result;
    result.ngspice = output.version();
    const Axes& axes = plan.axes;
    result.table = empty_table(geometry, corner, result.ngspice, axes.vgs, axes.vds, axes.vbs);
    if (plan.midpoints) {
        result.midpoints[0] = empty_table(geometry, corner, result.ngspice, midpoints(axes.vgs), axes.vds, axes.vbs);
        result.midpoints[1] = empty_table(geometry, corner, result.ngspice, axes.vgs, midpoints(axes.vds), axes.vbs);
        result.midpoints[2] = empty_table(geometry, corner, result.ngspice, axes.vgs, axes.vds, midpoints(axes.vbs));
    }

    // RAW TABLE BLOCKS
    static const char* set_names[] = {"grid", "vgs-mid", "vds-mid", "vbs-mid"};
    std::vector<std::vector<std::vector<double>>> block_rows;
    for (const TableBlock& block : layout.blocks)
        block_rows.push_back(output.block(std::string(set_names[block.set]) + " " + std::to_string(block.bulk), block.gate_count * block.drain_count,
                                          columns));

    // POINT SEGMENTS
    std::map<std::string, std::vector<std::vector<double>>> segment_rows;
    for (const Segment& segment : layout.segments) {
        size_t width = segment.name == "overlap" ? 6 : segment.name == "junction" ? 5 : segment.name == "swing" ? columns + 1 : columns;
        segment_rows[segment.name] = output.block(segment.name, segment.count, width);
        for (size_t i = 0; i < segment.count; ++i)
            check_drive(output, segment_rows[segment.name][i], layout.points[segment.first + i], sign, "block '" + segment.name + "' row " + std::to_string(i));
    }

    // OVERLAP AND JUNCTION CHARGE
    Outside outside;
    if (!kind.bsim3) {
        auto integral = [&](const std::string& segment, size_t column, bool gate, const char* name) {
            const auto& rows = segment_rows.at(segment);
            std::vector<double> voltage, capacitance;
            for (size_t i = 0; i < rows.size(); ++i) {
                const Bias& bias = layout.points[layout.segment(segment).first + i];
                voltage.push_back(gate ? bias.vgs : bias.vbs);
                capacitance.push_back(rows[i][column]);
            }
            try {
                return Integral(voltage, capacitance, name);
            } catch (const Error& error) {
                output.fail(error.what());
            }
        };
        outside.gate_source = integral("overlap", 3, true, "gate-source overlap");
        outside.gate_drain = integral("overlap", 4, true, "gate-drain overlap");
        outside.gate_bulk = integral("overlap", 5, true, "gate-bulk overlap");
        outside.bulk_source = integral("junction", 3, false, "bulk-source junction");
        outside.bulk_drain = integral("junction", 4, false, "bulk-drain junction");
    }
    auto values_of = [&](const std::vector<double>& row) {
        try {
            return terminal_values(raw_of(row, kind), kind, outside);
        } catch (const Error& error) {
            output.fail(error.what());
        }
    };

    // TABLES
    for (size_t b = 0; b < layout.blocks.size(); ++b) {
        const TableBlock& block = layout.blocks[b];
        Table& table = block.set == grid_set ? result.table : result.midpoints[block.set - 1];
        for (size_t j = 0; j < block.drain_count; ++j)
            for (size_t i = 0; i < block.gate_count; ++i) {
                const auto& row = block_rows[b][j * block.gate_count + i];
                Bias bias{table.vgs[i], table.vds[j], table.vbs[block.bulk]};
                check_drive(output, row, bias, sign, "block '" + std::string(set_names[block.set]) + " " + std::to_string(block.bulk) + "' row " +
                                                          std::to_string(j * block.gate_count + i));
                Values values = values_of(row);
                size_t index = table.index(i, j, block.bulk);
                for (int quantity = 0; quantity < quantities; ++quantity)
                    table.values[quantity][index] = values[quantity];
                if (block.set == grid_set && !kind.bsim3)
                    result.largest_sum = std::max(result.largest_sum, std::fabs(row[4] + row[5] + row[6] + row[7]));
            }
    }

    // FULL-SWING GATE CHARGE
    for (size_t i = 0; i < segment_rows.at("swing").size(); ++i) {
        const auto& row = segment_rows.at("swing")[i];
        result.swing.vgs.push_back(layout.points[layout.segment("swing").first + i].vgs);
        result.swing.intrinsic_gate.push_back(row[4]);
        result.swing.gate.push_back(values_of(row)[gate_charge]);
        result.swing.threshold.push_back(row[columns]);
    }
    result.gate_swing = std::fabs(result.swing.gate.back() - result.swing.gate.front());
    if (!(result.gate_swing > 0))
        output.fail("no gate charge swing between vgs = 0 and the supply");

    if (segment_rows.count("checks"))
        for (const auto& row : segment_rows.at("checks"))
            result.checks.push_back(values_of(row));

    if (plan.ramps) {
        for (int terminal = 0; terminal < 4; ++terminal) {
            result.gate_ramp[ramp_quantities[terminal]] = sign * output.measure(std::string("gate_ramp_") + ramp_terminals[terminal]);
            result.drain_ramp[ramp_quantities[terminal]] = sign * output.measure(std::string("drain_ramp_") + ramp_terminals[terminal]);
        }
        if (!kind.bsim3) {
            result.toxe = output.card("card", "toxe");
            result.cgso = output.card("card", "cgso");
        }
    }
    return result;
}

}  // namespace poram::devices
