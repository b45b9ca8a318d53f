#include "solver/deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>

namespace poram::solver {

namespace {

std::vector<std::string> tokens_of(const std::vector<std::string>& words)
{
    std::string text;
    for (const auto& word : words)
        text += word + " ";
    std::replace_if(text.begin(), text.end(), [](char c) { return c == '(' || c == ')' || c == ','; }, ' ');
    std::vector<std::string> tokens;
    size_t start = 0;
    while ((start = text.find_first_not_of(' ', start)) != std::string::npos) {
        const size_t end = text.find(' ', start);
        std::string token = text.substr(start, end - start);
        std::transform(token.begin(), token.end(), token.begin(), [](unsigned char c) { return std::tolower(c); });
        tokens.push_back(token);
        start = end;
    }
    return tokens;
}

double number(const std::string& text)
{
    try {
        return netlist::parse_number(text);
    } catch (const netlist::Error& error) {
        throw Error(error.what());
    }
}

}  // namespace

Waveform parse_waveform(const std::vector<std::string>& words)
{
    const auto tokens = tokens_of(words);
    Waveform wave;
    size_t next = 0;
    if (next < tokens.size() && tokens[next] == "dc")
        ++next;
    if (next < tokens.size() && tokens[next] != "pwl" && tokens[next] != "pulse")
        wave.level = number(tokens[next++]);
    if (next == tokens.size()) {
        if (tokens.empty())
            throw Error("no value");
        return wave;
    }

    const std::string kind = tokens[next++];
    std::vector<double> arguments;
    for (; next < tokens.size(); ++next)
        arguments.push_back(number(tokens[next]));
    if (kind == "pwl") {
        if (arguments.size() < 2 || arguments.size() % 2)
            throw Error("PWL needs pairs of time and value");
        wave.kind = Waveform::piecewise;
        for (size_t i = 0; i < arguments.size(); i += 2) {
            if (!wave.times.empty() && !(arguments[i] > wave.times.back()))
                throw Error("PWL times must rise");
            if (arguments[i] < 0)
                throw Error("PWL time below 0");
            wave.times.push_back(arguments[i]);
            wave.values.push_back(arguments[i + 1]);
        }
        return wave;
    }
    if (kind == "pulse") {
        if (arguments.size() != 7)
            throw Error("PULSE needs V1 V2 TD TR TF PW PER");
        wave.kind = Waveform::pulse;
        wave.initial = arguments[0];
        wave.pulsed = arguments[1];
        wave.delay = arguments[2];
        wave.rise = arguments[3];
        wave.fall = arguments[4];
        wave.width = arguments[5];
        wave.period = arguments[6];
        if (!(wave.rise > 0) || !(wave.fall > 0) || wave.width < 0 || wave.delay < 0 ||
            !(wave.period >= wave.rise + wave.width + wave.fall))
            throw Error("PULSE needs TR and TF above 0 and a period that holds TR + PW + TF");
        return wave;
    }
    throw Error("unsupported source '" + kind + "'");
}

double Waveform::at(double time) const
{
    if (kind == constant)
        return level;
    if (kind == piecewise) {
        if (time <= times.front())
            return values.front();
        if (time >= times.back())
            return values.back();
        const size_t high = std::upper_bound(times.begin(), times.end(), time) - times.begin();
        const double share = (time - times[high - 1]) / (times[high] - times[high - 1]);
        return values[high - 1] + share * (values[high] - values[high - 1]);
    }
    if (time <= delay)
        return initial;
    const double phase = std::fmod(time - delay, period);
    if (phase < rise)
        return initial + (pulsed - initial) * phase / rise;
    if (phase <= rise + width)
        return pulsed;
    if (phase < rise + width + fall)
        return pulsed + (initial - pulsed) * (phase - rise - width) / fall;
    return initial;
}

std::vector<double> Waveform::corners(double stop) const
{
    std::vector<double> result;
    if (kind == piecewise) {
        for (double time : times)
            if (time > 0 && time <= stop)
                result.push_back(time);
    } else if (kind == pulse) {
        for (double start = delay; start <= stop; start += period)
            for (double offset : {0.0, rise, rise + width, rise + width + fall})
                if (start + offset > 0 && start + offset <= stop)
                    result.push_back(start + offset);
    }
    return result;
}

}  // namespace poram::solver
