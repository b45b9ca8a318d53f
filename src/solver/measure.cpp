#include "solver/measure.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <limits>

namespace poram::solver {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

struct Words {
    const std::vector<std::string>& list;
    size_t next;
    const std::string& where;

    [[noreturn]] void fail(const std::string& problem) const { throw Error(where + ": meas: " + problem); }
    bool done() const { return next >= list.size(); }
    std::string take()
    {
        if (done())
            fail("ends early");
        return list[next++];
    }
};

std::string probed(Words& words)
{
    const std::string text = lower(words.take());
    if (text.size() < 4 || text.compare(0, 2, "v(") != 0 || text.back() != ')')
        words.fail("expected v(NODE), found '" + text + "'");
    return text.substr(2, text.size() - 3);
}

double number(Words& words, const std::string& text)
{
    try {
        return netlist::parse_number(text);
    } catch (const netlist::Error& error) {
        words.fail(error.what());
    }
}

// Key=value pairs until a word without '='
Edge edge_of(Words& words)
{
    Edge edge;
    edge.node = probed(words);
    bool has_value = false, has_edge = false;
    while (!words.done() && words.list[words.next].find('=') != std::string::npos) {
        const std::string word = lower(words.take());
        const auto equal = word.find('=');
        const std::string key = word.substr(0, equal);
        const double value = number(words, word.substr(equal + 1));
        if (key == "val") {
            edge.level = value;
            has_value = true;
        } else if (key == "td") {
            edge.delay = value;
        } else if (key == "rise" || key == "fall") {
            edge.rising = key == "rise";
            edge.count = static_cast<int>(value);
            if (edge.count < 1 || edge.count != value)
                words.fail(key + " must be a whole number from 1");
            has_edge = true;
        } else {
            words.fail("unsupported key " + key);
        }
    }
    if (!has_value || !has_edge)
        words.fail("an edge needs val= and rise= or fall=");
    return edge;
}

std::string exponent(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%e", value);
    return buffer;
}

}  // namespace

Measure parse_measure(const std::vector<std::string>& list, const std::string& where)
{
    Words words{list, 0, where};
    if (lower(words.take()) != "tran")
        words.fail("only tran measures are supported");
    Measure measure;
    measure.name = lower(words.take());
    const std::string kind = lower(words.take());
    if (kind == "trig") {
        measure.trigger = edge_of(words);
        if (lower(words.take()) != "targ")
            words.fail("expected targ");
        measure.target = edge_of(words);
    } else if (kind == "max" || kind == "min") {
        measure.kind = kind == "max" ? Measure::maximum : Measure::minimum;
        measure.target.node = probed(words);
        while (!words.done()) {
            const std::string word = lower(words.take());
            const auto equal = word.find('=');
            const std::string key = word.substr(0, equal);
            if (equal == std::string::npos || (key != "from" && key != "to"))
                words.fail("expected from= or to=, found '" + word + "'");
            (key == "from" ? measure.from : measure.to) = number(words, word.substr(equal + 1));
        }
    } else {
        words.fail("unsupported measure '" + kind + "'");
    }
    if (!words.done())
        words.fail("unexpected '" + words.list[words.next] + "'");
    return measure;
}

const std::vector<double>& Trace::of(const std::string& node) const
{
    const auto found = std::find(names.begin(), names.end(), lower(node));
    if (found == names.end())
        throw Error("node " + node + " was not recorded");
    return values[found - names.begin()];
}

double crossing(const std::vector<double>& time, const std::vector<double>& values, const Edge& edge)
{
    int count = 0;
    for (size_t k = 1; k < time.size() && k < values.size(); ++k) {
        const double before = values[k - 1] - edge.level;
        const double after = values[k] - edge.level;
        const bool crossed = edge.rising ? (before < 0 && after >= 0) : (before > 0 && after <= 0);
        if (!crossed)
            continue;
        const double at = time[k - 1] + (time[k] - time[k - 1]) * before / (before - after);
        if (at < edge.delay)
            continue;
        if (++count == edge.count)
            return at;
    }
    return std::numeric_limits<double>::quiet_NaN();
}

Figure evaluate(const Measure& measure, const Trace& trace)
{
    Figure figure;
    figure.name = measure.name;
    figure.kind = measure.kind;
    if (measure.kind == Measure::trig_targ) {
        figure.trigger = crossing(trace.time, trace.of(measure.trigger.node), measure.trigger);
        figure.target = crossing(trace.time, trace.of(measure.target.node), measure.target);
        figure.value = figure.target - figure.trigger;
        figure.found = std::isfinite(figure.value);
        return figure;
    }
    const auto& values = trace.of(measure.target.node);
    for (size_t k = 0; k < trace.time.size(); ++k) {
        if (trace.time[k] < measure.from || (measure.to >= 0 && trace.time[k] > measure.to))
            continue;
        const bool better = measure.kind == Measure::maximum ? values[k] > figure.value : values[k] < figure.value;
        if (!figure.found || better) {
            figure.value = values[k];
            figure.at = trace.time[k];
            figure.found = true;
        }
    }
    return figure;
}

std::string figure_text(const Figure& figure)
{
    if (!figure.found)
        return "";
    char name[64];
    std::snprintf(name, sizeof name, "%-20s", figure.name.c_str());
    std::string text = std::string(name) + "=  " + exponent(figure.value);
    if (figure.kind == Measure::trig_targ)
        return text + " targ=  " + exponent(figure.target) + " trig=  " + exponent(figure.trigger) + "\n";
    return text + " at=  " + exponent(figure.at) + "\n";
}

}  // namespace poram::solver
