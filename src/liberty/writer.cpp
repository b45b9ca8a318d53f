#include "liberty/liberty.h"

#include <cstdio>
#include <sstream>

namespace poram::liberty {

namespace {

const char* const delay_template = "CELL_TABLE";

std::string number(double value, int digits = 6)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

std::string row(const std::vector<double>& values, double scale)
{
    std::string text;
    for (size_t i = 0; i < values.size(); ++i)
        text += (i ? ", " : "") + number(values[i] * scale);
    return text;
}

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

class Writer {
public:
    void line(const std::string& text) { out_ << std::string(4 * depth_, ' ') << text << '\n'; }

    void attribute(const std::string& name, const std::string& value) { line(name + " : " + value + " ;"); }

    void open(const std::string& head)
    {
        line(head + "{");
        ++depth_;
    }

    void close()
    {
        --depth_;
        line("}");
    }

    std::string text() const { return out_.str(); }

private:
    std::ostringstream out_;
    int depth_ = 0;
};

struct Scales {
    double time = 0;                          // library time units per ns
    double capacitance = 0;                   // library capacitance units per pF
};

void write_header(Writer& writer, const Model& model, const Scales& scales)
{
    const Header& header = model.header;

    // UNITS
    writer.attribute("delay_model", quoted("table_lookup"));
    writer.attribute("time_unit", quoted(header.time_unit));
    const std::vector<std::pair<std::string, std::string>> units = {
        {"voltage_unit", header.voltage_unit},
        {"current_unit", header.current_unit},
        {"resistance_unit", header.resistance_unit},
        {"leakage_power_unit", header.leakage_power_unit},
        {"pulling_resistance_unit", header.pulling_resistance_unit}};
    for (const auto& [name, unit] : units)
        if (!unit.empty())
            writer.attribute(name, quoted(unit));
    writer.line("capacitive_load_unit(" + number(header.capacitive_load_scale) + ", " + header.capacitive_load_name +
                ") ;");

    // OPERATING CONDITIONS
    if (!header.operating_conditions.empty()) {
        writer.open("operating_conditions(" + header.operating_conditions + ")");
        writer.attribute("process", number(header.process));
        writer.attribute("voltage", number(header.voltage));
        writer.attribute("temperature", number(header.temperature));
        writer.close();
        writer.attribute("default_operating_conditions", header.operating_conditions);
    }
    writer.attribute("nom_process", number(header.nom_process));
    writer.attribute("nom_voltage", number(header.nom_voltage));
    writer.attribute("nom_temperature", number(header.nom_temperature));

    // THRESHOLDS AND SUPPLIES
    for (const std::string& key : threshold_keys())
        writer.attribute(key, number(header.threshold(key)));
    for (const auto& [name, voltage] : header.voltage_map)
        writer.line("voltage_map(" + name + ", " + number(voltage) + ") ;");

    // DELAY TEMPLATE
    if (!model.slew_index_ns.empty() && !model.load_index_pf.empty()) {
        writer.open(std::string("lu_table_template(") + delay_template + ")");
        writer.attribute("variable_1", "input_net_transition");
        writer.attribute("variable_2", "total_output_net_capacitance");
        writer.line("index_1(" + quoted(row(model.slew_index_ns, scales.time)) + ") ;");
        writer.line("index_2(" + quoted(row(model.load_index_pf, scales.capacitance)) + ") ;");
        writer.close();
    }

    // BUS TYPES
    for (const BusType& type : model.bus_types) {
        writer.open("type(" + type.name + ")");
        writer.attribute("base_type", "array");
        writer.attribute("data_type", "bit");
        writer.attribute("bit_width", std::to_string(type.width));
        writer.attribute("bit_from", std::to_string(type.from));
        writer.attribute("bit_to", std::to_string(type.to));
        writer.close();
    }
}

std::string bit_range(const Model& model, const std::string& bus, const std::string& type_name)
{
    for (const BusType& type : model.bus_types)
        if (type.name == type_name)
            return bus + "[" + std::to_string(type.from) + ":" + std::to_string(type.to) + "]";
    throw Error("write_library: bus " + bus + " has unknown bus_type " + type_name);
}

void write_input(Writer& writer, const Model& model, const InputPin& input, const Scales& scales)
{
    const bool bus = !input.bus_type.empty();
    writer.open((bus ? "bus(" : "pin(") + input.name + ")");
    if (bus)
        writer.attribute("bus_type", input.bus_type);
    if (input.clock)
        writer.attribute("clock", "true");
    writer.attribute("direction", "input");
    writer.attribute("capacitance", number(input.capacitance_pf * scales.capacitance));
    if (input.max_transition_ns != 0)
        writer.attribute("max_transition", number(input.max_transition_ns * scales.time));
    if (!input.memory_write_address.empty()) {
        writer.open("memory_write()");
        writer.attribute("address", input.memory_write_address);
        if (!input.memory_write_clock.empty())
            writer.attribute("clocked_on", input.memory_write_clock);
        writer.close();
    }
    if (bus) {
        writer.open("pin(" + bit_range(model, input.name, input.bus_type) + ")");
        writer.close();
    }
    writer.close();
}

void write_table(Writer& writer, const Model& model, const std::string& pin, const std::string& name,
                 const std::vector<std::vector<double>>& values, double scale)
{
    if (name.empty())
        throw Error("write_library: a table of " + pin + " has no name");
    bool fits = values.size() == model.slew_index_ns.size();
    for (const std::vector<double>& line : values)
        fits = fits && line.size() == model.load_index_pf.size();
    if (!fits)
        throw Error("write_library: " + name + " of " + pin + " does not fill the " +
                    std::to_string(model.slew_index_ns.size()) + " x " + std::to_string(model.load_index_pf.size()) +
                    " slew and load index");

    writer.open(name + "(" + delay_template + ")");
    for (size_t i = 0; i < values.size(); ++i) {
        const std::string head = i == 0 ? "values(" : "       ";
        const std::string tail = i + 1 < values.size() ? ", \\" : ") ;";
        writer.line(head + quoted(row(values[i], scale)) + tail);
    }
    writer.close();
}

void write_output(Writer& writer, const Model& model, const OutputPin& output, const Scales& scales)
{
    const bool bus = !output.bus_type.empty();
    writer.open((bus ? "bus(" : "pin(") + output.name + ")");
    if (bus)
        writer.attribute("bus_type", output.bus_type);
    writer.attribute("direction", "output");
    if (output.max_capacitance_pf != 0)
        writer.attribute("max_capacitance", number(output.max_capacitance_pf * scales.capacitance));
    if (output.min_capacitance_pf != 0)
        writer.attribute("min_capacitance", number(output.min_capacitance_pf * scales.capacitance));
    if (!output.memory_read_address.empty()) {
        writer.open("memory_read()");
        writer.attribute("address", output.memory_read_address);
        writer.close();
    }

    // ARCS
    if (bus)
        writer.open("pin(" + bit_range(model, output.name, output.bus_type) + ")");
    for (const OutputArc& arc : output.arcs) {
        writer.open("timing()");
        if (!arc.timing_sense.empty())
            writer.attribute("timing_sense", arc.timing_sense);
        writer.attribute("related_pin", quoted(arc.related_pin));
        writer.attribute("timing_type", arc.timing_type);
        if (!arc.delay_ns.empty())
            write_table(writer, model, output.name, arc.delay_name, arc.delay_ns, scales.time);
        if (!arc.transition_ns.empty())
            write_table(writer, model, output.name, arc.transition_name, arc.transition_ns, scales.time);
        writer.close();
    }
    if (bus)
        writer.close();
    writer.close();
}

}  // namespace

std::string write_library(const Model& model)
{
    const Scales scales{1e-9 / model.header.time_scale(), 1e-12 / model.header.capacitance_scale()};
    Writer writer;
    writer.open("library(" + model.library_name + ")");
    write_header(writer, model, scales);

    // CELL
    writer.open("cell(" + model.cell + ")");
    writer.open("memory()");
    writer.attribute("type", "ram");
    writer.attribute("address_width", std::to_string(model.address_width));
    writer.attribute("word_width", std::to_string(model.word_width));
    writer.close();
    writer.attribute("interface_timing", "true");
    writer.attribute("dont_use", "true");
    // Areas run to six integer digits; six significant digits would drop the fraction.
    writer.attribute("area", number(model.area, 10));
    for (const PgPin& pin : model.pg_pins) {
        writer.open("pg_pin(" + pin.name + ")");
        writer.attribute("voltage_name", pin.voltage_name);
        writer.attribute("pg_type", pin.pg_type);
        writer.close();
    }
    for (const InputPin& input : model.inputs)
        write_input(writer, model, input, scales);
    for (const OutputPin& output : model.outputs)
        write_output(writer, model, output, scales);
    writer.close();

    writer.close();
    return writer.text();
}

}  // namespace poram::liberty
