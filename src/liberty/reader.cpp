#include "liberty/liberty.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>

namespace poram::liberty {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string trim(const std::string& text)
{
    const size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

bool parse_number(const std::string& text, double& value)
{
    const std::string clean = trim(text);
    if (clean.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(clean.c_str(), &end);
    return *end == '\0';
}

double number(const Word& word, const std::string& source)
{
    double value = 0;
    if (!parse_number(word.text, value))
        throw error_at(source, word.line, "not a number: '" + word.text + "'");
    return value;
}

// "0.1, 0.2, 0.3" as one word, or the same numbers spread over several words
std::vector<double> numbers(const std::vector<Word>& words, const std::string& source)
{
    std::vector<double> result;
    for (const Word& word : words) {
        size_t start = 0;
        while (true) {
            const size_t comma = word.text.find(',', start);
            result.push_back(number({word.text.substr(start, comma - start), word.line}, source));
            if (comma == std::string::npos)
                break;
            start = comma + 1;
        }
    }
    return result;
}

const Word& first_value(const Attribute& attribute, const std::string& source)
{
    if (attribute.values.empty())
        throw error_at(source, attribute.line, attribute.name + " has no value");
    return attribute.values.front();
}

std::string text_of(const Group& group, const std::string& name, const std::string& source)
{
    const Attribute* attribute = group.attribute(name);
    return attribute ? first_value(*attribute, source).text : "";
}

std::string required_text(const Group& group, const std::string& name, const std::string& source)
{
    const Attribute* attribute = group.attribute(name);
    if (!attribute)
        throw error_at(source, group.line, group.type + " lacks " + name);
    return first_value(*attribute, source).text;
}

double required_number(const Group& group, const std::string& name, const std::string& source)
{
    const Attribute* attribute = group.attribute(name);
    if (!attribute)
        throw error_at(source, group.line, group.type + " lacks " + name);
    return number(first_value(*attribute, source), source);
}

double optional_number(const Group& group, const std::string& name, const std::string& source)
{
    const Attribute* attribute = group.attribute(name);
    return attribute ? number(first_value(*attribute, source), source) : 0.0;
}

double unit_scale(const std::string& unit, const std::vector<std::pair<std::string, double>>& units,
                  const std::string& what)
{
    const std::string clean = lower(trim(unit));
    char* end = nullptr;
    double multiplier = std::strtod(clean.c_str(), &end);
    if (end == clean.c_str())
        multiplier = 1;
    const std::string name = trim(end);
    for (const auto& [known, scale] : units)
        if (name == known && multiplier > 0)
            return multiplier * scale;
    throw Error("unknown " + what + " '" + unit + "'");
}

const Group& library_of(const Group& root, const std::string& source)
{
    const Group* library = root.group("library");
    if (!library)
        throw error_at(source, 1, "no library group");
    return *library;
}

Header header_of(const Group& library, const std::string& source)
{
    Header header;
    header.library_name = library.names.empty() ? "" : library.names.front().text;

    // UNITS
    header.time_unit = required_text(library, "time_unit", source);
    header.voltage_unit = text_of(library, "voltage_unit", source);
    header.current_unit = text_of(library, "current_unit", source);
    header.resistance_unit = text_of(library, "resistance_unit", source);
    header.leakage_power_unit = text_of(library, "leakage_power_unit", source);
    header.pulling_resistance_unit = text_of(library, "pulling_resistance_unit", source);
    const Attribute* load = library.attribute("capacitive_load_unit");
    if (!load)
        throw error_at(source, library.line, "library lacks capacitive_load_unit");
    if (load->values.size() != 2)
        throw error_at(source, load->line, "capacitive_load_unit needs a scale and a unit");
    header.capacitive_load_scale = number(load->values[0], source);
    header.capacitive_load_name = load->values[1].text;
    try {
        header.time_scale();
    } catch (const Error& error) {
        throw error_at(source, library.attribute("time_unit")->line, error.what());
    }
    try {
        header.capacitance_scale();
    } catch (const Error& error) {
        throw error_at(source, load->line, error.what());
    }

    // OPERATING CONDITIONS
    const std::string chosen = text_of(library, "default_operating_conditions", source);
    const Group* conditions = nullptr;
    for (const Group& group : library.groups) {
        if (group.type != "operating_conditions")
            continue;
        const std::string name = group.names.empty() ? "" : group.names.front().text;
        if (chosen.empty() || name == chosen) {
            conditions = &group;
            header.operating_conditions = name;
            break;
        }
    }
    if (!chosen.empty() && !conditions)
        throw error_at(source, library.attribute("default_operating_conditions")->line,
                       "no operating_conditions group named " + chosen);
    if (conditions) {
        header.process = optional_number(*conditions, "process", source);
        header.voltage = optional_number(*conditions, "voltage", source);
        header.temperature = optional_number(*conditions, "temperature", source);
    }
    header.nom_process = optional_number(library, "nom_process", source);
    header.nom_voltage = optional_number(library, "nom_voltage", source);
    header.nom_temperature = optional_number(library, "nom_temperature", source);

    // THRESHOLDS AND SUPPLIES
    for (const std::string& key : threshold_keys())
        header.thresholds[key] = required_number(library, key, source);
    for (const Attribute& attribute : library.attributes) {
        if (attribute.name != "voltage_map")
            continue;
        if (attribute.values.size() != 2)
            throw error_at(source, attribute.line, "voltage_map needs a name and a voltage");
        header.voltage_map.emplace_back(attribute.values[0].text, number(attribute.values[1], source));
    }
    return header;
}

struct Template {
    std::string variable_1;
    std::string variable_2;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

std::vector<double> index_of(const Group& group, const std::string& name, const std::vector<double>& inherited,
                             const std::string& source)
{
    const Attribute* attribute = group.attribute(name);
    if (!attribute)
        return inherited;
    std::vector<double> index = numbers(attribute->values, source);
    for (size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1]))
            throw error_at(source, attribute->line, name + " does not increase");
    return index;
}

std::map<std::string, Template> templates_of(const Group& library, const std::string& source)
{
    std::map<std::string, Template> templates;
    for (const Group& group : library.groups) {
        if (group.type != "lu_table_template" || group.names.empty())
            continue;
        Template shape;
        shape.variable_1 = text_of(group, "variable_1", source);
        shape.variable_2 = text_of(group, "variable_2", source);
        shape.index_1 = index_of(group, "index_1", {}, source);
        shape.index_2 = index_of(group, "index_2", {}, source);
        templates[group.names.front().text] = shape;
    }
    return templates;
}

std::vector<std::vector<double>> transposed(const std::vector<std::vector<double>>& values)
{
    std::vector<std::vector<double>> result(values.front().size(), std::vector<double>(values.size()));
    for (size_t i = 0; i < values.size(); ++i)
        for (size_t j = 0; j < values[i].size(); ++j)
            result[j][i] = values[i][j];
    return result;
}

Table table_of(const Group& group, const std::map<std::string, Template>& templates, const std::string& source)
{
    Table table;
    table.name = group.type;
    table.template_name = group.names.empty() ? "scalar" : group.names.front().text;
    Template shape;
    if (table.template_name != "scalar") {
        const auto found = templates.find(table.template_name);
        if (found == templates.end())
            throw error_at(source, group.line, "unknown table template " + table.template_name);
        shape = found->second;
    }
    table.index_1 = index_of(group, "index_1", shape.index_1, source);
    table.index_2 = index_of(group, "index_2", shape.index_2, source);

    // VALUES
    const Attribute* values = group.attribute("values");
    if (!values)
        throw error_at(source, group.line, table.name + " has no values");
    for (const Word& row : values->values)
        table.values.push_back(numbers({row}, source));
    const size_t rows = std::max<size_t>(table.index_1.size(), 1);
    const size_t columns = std::max<size_t>(table.index_2.size(), 1);
    // A table over one variable lists its values on one row.
    if (table.index_2.empty() && rows > 1 && table.values.size() == 1)
        table.values = transposed(table.values);
    bool fits = table.values.size() == rows;
    for (const std::vector<double>& row : table.values)
        fits = fits && row.size() == columns;
    if (!fits)
        throw error_at(source, values->line,
                       "values of " + table.name + " do not fill the " + std::to_string(rows) + " x " +
                           std::to_string(columns) + " index");

    // Templates that put the load first are turned to slew first.
    if (shape.variable_1 == "total_output_net_capacitance") {
        std::swap(table.index_1, table.index_2);
        table.values = transposed(table.values);
    }
    return table;
}

bool is_table(const Group& group)
{
    static const std::vector<std::string> names = {"cell_rise",       "cell_fall",       "rise_transition",
                                                   "fall_transition", "rise_constraint", "fall_constraint",
                                                   "rise_propagation", "fall_propagation"};
    return group.attribute("values") || std::find(names.begin(), names.end(), group.type) != names.end();
}

void add_arcs(const Group& group, const std::string& pin, const std::map<std::string, Template>& templates,
              const std::string& source, std::vector<Arc>& arcs)
{
    for (const Group& timing : group.groups) {
        if (timing.type != "timing")
            continue;
        Arc arc;
        arc.pin = pin;
        arc.related_pin = text_of(timing, "related_pin", source);
        arc.timing_type = text_of(timing, "timing_type", source);
        if (arc.timing_type.empty())
            arc.timing_type = "combinational";
        arc.timing_sense = text_of(timing, "timing_sense", source);
        for (const Group& table : timing.groups)
            if (is_table(table))
                arc.tables.push_back(table_of(table, templates, source));
        arcs.push_back(std::move(arc));
    }
}

void add_capacitance(const Group& group, const std::string& name, const std::string& source, Library& library)
{
    const Attribute* capacitance = group.attribute("capacitance");
    if (capacitance && !library.capacitance.count(name))
        library.capacitance[name] = number(first_value(*capacitance, source), source);
}

}  // namespace

const std::vector<std::string>& threshold_keys()
{
    static const std::vector<std::string> keys = {
        "input_threshold_pct_fall",      "output_threshold_pct_fall",     "input_threshold_pct_rise",
        "output_threshold_pct_rise",     "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"};
    return keys;
}

double Header::threshold(const std::string& key) const
{
    const auto found = thresholds.find(key);
    if (found == thresholds.end())
        throw Error("library " + library_name + " has no threshold " + key);
    return found->second;
}

double Header::time_scale() const
{
    return unit_scale(time_unit, {{"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}},
                      "time_unit");
}

double Header::capacitance_scale() const
{
    if (!(capacitive_load_scale > 0))
        throw Error("capacitive_load_unit scale must be positive");
    return capacitive_load_scale * unit_scale(capacitive_load_name, {{"pf", 1e-12}, {"ff", 1e-15}},
                                              "capacitive_load_unit");
}

Header read_header(const std::string& path)
{
    return header_of(library_of(parse_file(path), path), path);
}

Library read_library(const std::string& path)
{
    const Group root = parse_file(path);
    const Group& library = library_of(root, path);
    Library result;
    result.header = header_of(library, path);
    const std::map<std::string, Template> templates = templates_of(library, path);

    const Group* cell = library.group("cell");
    if (!cell)
        throw error_at(path, library.line, "library has no cell");
    result.cell = cell->names.empty() ? "" : cell->names.front().text;
    result.area = optional_number(*cell, "area", path);

    // PINS AND BUSES
    for (const Group& member : cell->groups) {
        if (member.type == "bus" || member.type == "bundle") {
            if (member.names.empty())
                throw error_at(path, member.line, member.type + " has no name");
            const std::string& bus = member.names.front().text;
            add_capacitance(member, bus, path, result);
            add_arcs(member, bus, templates, path, result.arcs);
            for (const Group& pin : member.groups) {
                if (pin.type != "pin")
                    continue;
                add_capacitance(pin, bus, path, result);
                add_arcs(pin, bus, templates, path, result.arcs);
            }
        } else if (member.type == "pin") {
            for (const Word& name : member.names) {
                add_capacitance(member, name.text, path, result);
                add_arcs(member, name.text, templates, path, result.arcs);
            }
        }
    }
    return result;
}

}  // namespace poram::liberty
