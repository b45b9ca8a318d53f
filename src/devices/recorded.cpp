#include "devices/recorded.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace poram::devices {

const char* const axes_origin = "Axes recorded by poram devices (make devices)";

namespace {

// Shortest text that reads back to the same double
std::string exact(double value)
{
    char buffer[40];
    for (int digits = 15; digits <= 17; ++digits) {
        std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
        if (std::strtod(buffer, nullptr) == value)
            break;
    }
    return buffer;
}

std::string volts(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.6g V", value);
    return buffer;
}

void merge(std::vector<double>& into, const std::vector<double>& values)
{
    into.insert(into.end(), values.begin(), values.end());
    std::sort(into.begin(), into.end());
    into.erase(std::unique(into.begin(), into.end()), into.end());
}

const char* axis_names[3] = {"vgs", "vds", "vbs"};

std::vector<double>& axis_of(Axes& axes, int axis)
{
    return axis == 0 ? axes.vgs : axis == 1 ? axes.vds : axes.vbs;
}

const std::vector<double>& axis_of(const Axes& axes, int axis)
{
    return axis == 0 ? axes.vgs : axis == 1 ? axes.vds : axes.vbs;
}

class Reader {
public:
    Reader(const std::string& text, std::string source) : stream_(text), source_(std::move(source)) {}

    [[noreturn]] void fail(int line, const std::string& problem) const { throw Error(source_ + " line " + std::to_string(line) + ": " + problem); }
    [[noreturn]] void fail(const std::string& problem) const { fail(line_, problem); }

    int line() const { return line_; }

    bool next(std::string& text)
    {
        if (!std::getline(stream_, text))
            return false;
        ++line_;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        return true;
    }

    // Next line that is not blank, as words
    bool words(std::vector<std::string>& tokens)
    {
        std::string text;
        while (next(text)) {
            std::istringstream stream(text);
            tokens.clear();
            for (std::string word; stream >> word;)
                tokens.push_back(word);
            if (!tokens.empty())
                return true;
        }
        return false;
    }

    std::vector<std::string> expect(const std::string& key, const std::string& inside)
    {
        std::vector<std::string> tokens;
        if (!words(tokens))
            fail("ends inside " + inside + " (truncated)");
        if (tokens[0] != key)
            fail("expected '" + key + "' in " + inside + ", found '" + tokens[0] + "'");
        return tokens;
    }

    double value(const std::string& text) const
    {
        char* end = nullptr;
        double result = std::strtod(text.c_str(), &end);
        if (text.empty() || *end != '\0' || !std::isfinite(result))
            fail("bad number '" + text + "'");
        return result;
    }

    std::vector<double> list(const std::vector<std::string>& tokens, size_t least)
    {
        const std::string& key = tokens[0];
        if (tokens.size() < 2)
            fail(key + " has no count");
        double count = value(tokens[1]);
        if (count < static_cast<double>(least) || count != std::floor(count) || tokens.size() != static_cast<size_t>(count) + 2)
            fail(key + " count " + tokens[1] + " does not match its " + std::to_string(tokens.size() - 2) + " values");
        std::vector<double> values;
        for (size_t i = 2; i < tokens.size(); ++i) {
            values.push_back(value(tokens[i]));
            if (values.size() > 1 && !(values.back() > values[values.size() - 2]))
                fail(key + " does not rise at '" + tokens[i] + "'");
        }
        return values;
    }

private:
    std::istringstream stream_;
    std::string source_;
    int line_ = 0;
};

}  // namespace

std::string recorded_text(const std::string& origin, const std::vector<RecordedAxes>& blocks)
{
    std::ostringstream text;
    text << origin << "\n";
    auto list = [&](const std::string& key, const std::vector<double>& values) {
        text << key << " " << values.size();
        for (double value : values)
            text << " " << exact(value);
        text << "\n";
    };
    for (const RecordedAxes& block : blocks) {
        text << "\ndevice " << block.key << "\n"
             << "corner " << block.corner << "\n"
             << "supply_v " << exact(block.supply) << "\n";
        for (int axis = 0; axis < 3; ++axis)
            list(std::string(axis_names[axis]) + "_v", axis_of(block.axes, axis));
        for (int axis = 0; axis < 3; ++axis)
            list(std::string(axis_names[axis]) + "_mid_v", axis_of(block.midpoints, axis));
        text << "end\n";
    }
    text << "\nblocks " << blocks.size() << "\n";
    return text.str();
}

AxesFile read_recorded(const std::string& text, const std::string& source)
{
    Reader reader(text, source);
    AxesFile file;
    file.source = source;
    if (!reader.next(file.origin) || file.origin.rfind(axes_origin, 0) != 0)
        reader.fail(1, "not a file of recorded axes (the first line must begin '" + std::string(axes_origin) + "')");

    std::vector<std::string> tokens;
    while (true) {
        if (!reader.words(tokens))
            reader.fail("ends without its closing 'blocks' line (truncated)");

        // CLOSING COUNT
        if (tokens[0] == "blocks") {
            if (tokens.size() != 2 || reader.value(tokens[1]) != static_cast<double>(file.blocks.size()))
                reader.fail("the file holds " + std::to_string(file.blocks.size()) + " blocks, its closing line says '" + tokens.back() + "'");
            if (reader.words(tokens))
                reader.fail("text after the closing 'blocks' line");
            break;
        }

        // BLOCK
        if (tokens[0] != "device" || tokens.size() != 2)
            reader.fail("expected 'device KEY'");
        RecordedAxes block;
        block.key = tokens[1];
        block.line = reader.line();
        std::string inside = "the block of " + block.key;
        tokens = reader.expect("corner", inside);
        if (tokens.size() != 2)
            reader.fail("expected 'corner NAME'");
        block.corner = tokens[1];
        inside += " at " + block.corner;
        tokens = reader.expect("supply_v", inside);
        if (tokens.size() != 2)
            reader.fail("expected 'supply_v VOLTS'");
        block.supply = reader.value(tokens[1]);
        block.supply_line = reader.line();
        for (int axis = 0; axis < 3; ++axis) {
            axis_of(block.axes, axis) = reader.list(reader.expect(std::string(axis_names[axis]) + "_v", inside), 2);
            block.axis_lines[axis] = reader.line();
        }
        for (int axis = 0; axis < 3; ++axis)
            axis_of(block.midpoints, axis) = reader.list(reader.expect(std::string(axis_names[axis]) + "_mid_v", inside), 1);
        tokens = reader.expect("end", inside);
        if (tokens.size() != 1)
            reader.fail("expected 'end'");

        for (const RecordedAxes& other : file.blocks)
            if (other.key == block.key && other.corner == block.corner)
                reader.fail(block.line, block.key + " at " + block.corner + " is recorded twice (first at line " + std::to_string(other.line) + ")");
        file.blocks.push_back(block);
    }
    file.lines = reader.line();
    return file;
}

const RecordedAxes& AxesFile::find(const Geometry& geometry, const ngspice::Corner& corner) const
{
    std::string name = geometry.key() + " at " + corner.name;
    auto found = std::find_if(blocks.begin(), blocks.end(), [&](const RecordedAxes& block) { return block.key == geometry.key() && block.corner == corner.name; });
    if (found == blocks.end())
        throw Error(source + " line " + std::to_string(lines) + ": the file ends without a block for " + name);
    const RecordedAxes& block = *found;

    auto fail = [&](int line, const std::string& problem) { throw Error(source + " line " + std::to_string(line) + ": " + name + ": " + problem); };
    if (std::fabs(block.supply - corner.supply) > 1e-9)
        fail(block.supply_line, "recorded for a supply of " + volts(block.supply) + ", the corner has " + volts(corner.supply));
    Box box = sweep_box(corner.supply);
    const double low[3] = {box.gate_low, 0, box.bulk_low};
    const double high[3] = {box.gate_high, box.drain_high, box.bulk_high};
    for (int axis = 0; axis < 3; ++axis) {
        const auto& values = axis_of(block.axes, axis);
        if (std::fabs(values.front() - low[axis]) > 1e-9 || std::fabs(values.back() - high[axis]) > 1e-9)
            fail(block.axis_lines[axis], std::string(axis_names[axis]) + " axis runs from " + volts(values.front()) + " to " + volts(values.back()) +
                                             ", the bias box of the corner from " + volts(low[axis]) + " to " + volts(high[axis]));
    }
    return block;
}

Axes swept_values(const Axes& axes, const Axes& midpoints_swept)
{
    Axes values;
    for (int axis = 0; axis < 3; ++axis) {
        auto& into = axis_of(values, axis);
        merge(into, axis_of(axes, axis));
        merge(into, midpoints(axis_of(axes, axis)));
        merge(into, axis_of(midpoints_swept, axis));
    }
    return values;
}

}  // namespace poram::devices
