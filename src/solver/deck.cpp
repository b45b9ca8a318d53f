#include "solver/deck.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace poram::solver {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split(const std::string& text)
{
    std::vector<std::string> words;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

std::string unquote(const std::string& text)
{
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front())
        return text.substr(1, text.size() - 2);
    return text;
}

// A card with its continuations joined, and the raw lines it came from
struct Card {
    std::string text;
    int first = 0, last = 0;
};

struct Source {
    std::string file;
    std::vector<std::string> lines;      // raw, without line ends
    std::vector<Card> cards;
};

Source read_source(const std::string& text, const std::string& file, bool titled)
{
    Source source;
    source.file = file;
    std::istringstream stream(text);
    std::string raw;
    while (std::getline(stream, raw)) {
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();
        source.lines.push_back(raw);
    }
    for (size_t index = titled ? 1 : 0; index < source.lines.size(); ++index) {
        const int number = static_cast<int>(index) + 1;
        std::string line = source.lines[index];
        const auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos)
            continue;
        line = line.substr(first);
        if (line[0] == '*') {
            if (lower(line.substr(0, 9)) == "*.pininfo")
                source.cards.push_back({line, number, number});
            continue;
        }
        const auto comment = std::min(line.find(';'), line.find(" $"));
        if (comment != std::string::npos)
            line = line.substr(0, comment);
        if (line[0] == '+') {
            if (source.cards.empty())
                throw Error(file + ":" + std::to_string(number) + ": continuation before any card");
            source.cards.back().text += " " + line.substr(1);
            source.cards.back().last = number;
            continue;
        }
        source.cards.push_back({line, number, number});
    }
    return source;
}

bool is_kit_model(const std::string& path)
{
    return path.find("libs.tech") != std::string::npos || path.find("sky130_fd_pr/") != std::string::npos;
}

class Parser {
public:
    explicit Parser(Deck& deck) : deck_(deck) {}

    void read(const Source& source, int depth);
    void finish();

private:
    [[noreturn]] void fail(const std::string& file, int line, const std::string& problem) const
    {
        throw Error(file + ":" + std::to_string(line) + ": " + problem);
    }

    double number(const std::string& text, const std::string& file, int line) const
    {
        try {
            return netlist::parse_number(text);
        } catch (const netlist::Error& error) {
            fail(file, line, error.what());
        }
    }

    Element element(const std::vector<std::string>& words, const std::string& file, int line) const;
    void control(const std::string& text, const std::string& file, int line);
    void tran(const std::vector<std::string>& words, const std::string& file, int line);
    void dot_card(const std::vector<std::string>& words, const Card& card, const Source& source, int depth);

    Deck& deck_;
    std::vector<netlist::Instance> top_;
    std::set<std::string> names_;
};

Element Parser::element(const std::vector<std::string>& words, const std::string& file, int line) const
{
    Element element;
    element.kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
    element.name = words[0];
    element.file = file;
    element.line = line;
    if (words.size() < 4)
        fail(file, line, element.name + " has too few fields");
    element.nodes = {words[1], words[2]};
    const std::vector<std::string> rest(words.begin() + 3, words.end());
    if (element.kind == 'r' || element.kind == 'c') {
        if (rest.size() != 1)
            fail(file, line, element.name + ": expected one value after the nodes");
        element.value = number(rest[0], file, line);
        if (element.kind == 'r' && !(element.value > 0))
            fail(file, line, element.name + ": resistance must be above 0");
        if (element.kind == 'c' && element.value < 0)
            fail(file, line, element.name + ": capacitance is negative");
        return element;
    }
    if (element.kind == 'v') {
        try {
            element.wave = parse_waveform(rest);
        } catch (const Error& error) {
            fail(file, line, element.name + ": " + error.what());
        }
        return element;
    }

    // Only the difference of two node voltages, as the slice deck's swing source
    std::string expression;
    for (const auto& word : rest)
        expression += word;
    static const std::regex difference(R"(v=v\(([^()]+)\)(?:-v\(([^()]+)\))?)", std::regex::icase);
    std::smatch match;
    if (!std::regex_match(expression, match, difference))
        fail(file, line, element.name + ": only V=v(a)-v(b) is supported, found '" + expression + "'");
    element.nodes.push_back(match[1]);
    element.nodes.push_back(match[2].matched ? match[2].str() : "0");
    return element;
}

void Parser::tran(const std::vector<std::string>& words, const std::string& file, int line)
{
    if (deck_.has_tran)
        fail(file, line, "a second tran; the solver runs one");
    if (words.size() < 3 || words.size() > 5)
        fail(file, line, "expected tran TSTEP TSTOP [TSTART [TMAX]]");
    deck_.has_tran = true;
    deck_.tran.line = line;
    deck_.tran.step = number(words[1], file, line);
    deck_.tran.stop = number(words[2], file, line);
    if (words.size() > 3 && number(words[3], file, line) != 0)
        fail(file, line, "tran with a start time other than 0");
    if (words.size() > 4)
        deck_.tran.max_step = number(words[4], file, line);
    if (!(deck_.tran.step > 0) || !(deck_.tran.stop > 0) || deck_.tran.max_step < 0)
        fail(file, line, "tran times must be above 0");
}

void Parser::control(const std::string& text, const std::string& file, int line)
{
    const auto words = split(text);
    const std::string command = lower(words[0]);
    if (command == "set" || command == "quit" || command == "exit")
        return;
    if (command == "echo") {
        const auto start = text.find_first_not_of(" \t", 4);
        deck_.echoes.push_back(start == std::string::npos ? "" : unquote(text.substr(start)));
        return;
    }
    if (command == "tran")
        return tran(words, file, line);
    if (command == "meas" || command == "measure") {
        const std::string where = file + ":" + std::to_string(line);
        deck_.measures.push_back(parse_measure({words.begin() + 1, words.end()}, where));
        deck_.measures.back().line = line;
        return;
    }
    fail(file, line, "unsupported control command " + words[0]);
}

void Parser::dot_card(const std::vector<std::string>& words, const Card& card, const Source& source, int depth)
{
    const std::string& file = source.file;
    const int line = card.first;
    const std::string keyword = lower(words[0]);
    if (keyword == ".temp") {
        if (words.size() != 2)
            fail(file, line, "expected .temp VALUE");
        deck_.has_temperature = true;
        deck_.temperature = number(words[1], file, line);
    } else if (keyword == ".option" || keyword == ".options") {
        deck_.options.push_back(card.text);
    } else if (keyword == ".lib") {
        if (words.size() != 3)
            fail(file, line, "expected .lib FILE SECTION");
        deck_.models.push_back(unquote(words[1]));
        deck_.section = words[2];
    } else if (keyword == ".include" || keyword == ".inc") {
        if (words.size() != 2)
            fail(file, line, "expected .include FILE");
        std::string path = unquote(words[1]);
        if (is_kit_model(path)) {
            deck_.models.push_back(path);
            return;
        }
        if (depth > 8)
            fail(file, line, ".include nested too deep");
        std::filesystem::path resolved(path);
        if (resolved.is_relative())
            resolved = std::filesystem::path(file).parent_path() / resolved;
        std::ifstream stream(resolved);
        if (!stream)
            fail(file, line, "cannot open included file " + resolved.string());
        std::stringstream text;
        text << stream.rdbuf();
        read(read_source(text.str(), resolved.string(), false), depth + 1);
    } else if (keyword == ".ic") {
        std::string text;
        for (size_t i = 1; i < words.size(); ++i)
            text += words[i] + " ";
        static const std::regex entry(R"(\s*v\(([^()]+)\)\s*=\s*(\S+))", std::regex::icase);
        std::smatch match;
        while (std::regex_search(text, match, entry) && match.position(0) == 0) {
            deck_.initial.emplace_back(match[1], number(match[2], file, line));
            text = match.suffix();
        }
        if (text.find_first_not_of(" ") != std::string::npos || deck_.initial.empty())
            fail(file, line, "expected .ic v(NODE)=VALUE ..., found '" + text + "'");
    } else if (keyword == ".tran") {
        tran(words, file, line);
    } else if (keyword == ".meas" || keyword == ".measure") {
        deck_.measures.push_back(parse_measure({words.begin() + 1, words.end()}, file + ":" + std::to_string(line)));
        deck_.measures.back().line = line;
    } else if (keyword == ".param") {
        deck_.options.push_back(card.text);
    } else {
        fail(file, line, "unsupported card " + words[0]);
    }
}

void Parser::read(const Source& source, int depth)
{
    // Subcircuit cards go to the netlist reader on their own lines, so its errors name the right line
    std::vector<std::string> subckt_text(source.lines.size());
    bool in_subckt = false, in_control = false, any_subckt = false;
    std::string subckt;
    int control_line = 0;

    for (const Card& card : source.cards) {
        const auto words = split(card.text);
        const std::string keyword = lower(words[0]);
        const int line = card.first;
        const auto keep = [&] {
            for (int number = card.first; number <= card.last; ++number)
                subckt_text[number - 1] = source.lines[number - 1];
        };

        if (in_control) {
            if (keyword == ".endc")
                in_control = false;
            else
                control(card.text, source.file, line);
            continue;
        }
        if (keyword == ".control") {
            in_control = true;
            control_line = line;
            continue;
        }
        if (keyword == ".end")
            break;
        if (keyword == ".subckt") {
            if (words.size() < 2)
                fail(source.file, line, ".SUBCKT without a name");
            in_subckt = any_subckt = true;
            subckt = words[1];
            keep();
            continue;
        }
        if (keyword == ".ends") {
            in_subckt = false;
            keep();
            continue;
        }
        if (in_subckt) {
            if (keyword[0] == 'r' || keyword[0] == 'c')
                deck_.passives[subckt].push_back(element(words, source.file, line));
            else
                keep();
            continue;
        }
        if (keyword == "*.pininfo")
            fail(source.file, line, "*.PININFO outside a subcircuit");

        if (keyword[0] == '.') {
            dot_card(words, card, source, depth);
            continue;
        }
        if (!names_.insert(lower(words[0])).second)
            fail(source.file, line, "element " + words[0] + " given twice");
        if (keyword[0] == 'r' || keyword[0] == 'c' || keyword[0] == 'v' || keyword[0] == 'b') {
            deck_.elements.push_back(element(words, source.file, line));
            continue;
        }
        if (keyword[0] != 'x')
            fail(source.file, line, "unsupported element " + words[0]);

        netlist::Instance instance;
        instance.name = words[0];
        instance.line = line;
        std::vector<std::string> positional;
        for (size_t i = 1; i < words.size(); ++i) {
            const auto equal = words[i].find('=');
            if (equal == std::string::npos) {
                if (!instance.params.empty())
                    fail(source.file, line, "node after parameters in " + words[0]);
                positional.push_back(lower(words[i]) == "gnd" ? "0" : words[i]);
                continue;
            }
            const std::string value = words[i].substr(equal + 1);
            number(value, source.file, line);
            instance.params.emplace_back(lower(words[i].substr(0, equal)), value);
        }
        if (positional.size() < 2)
            fail(source.file, line, "instance " + words[0] + " has no subcircuit");
        instance.master = positional.back();
        positional.pop_back();
        instance.nodes = positional;
        top_.push_back(instance);
    }
    if (in_control)
        fail(source.file, control_line, ".control without .endc");

    if (!any_subckt)
        return;
    std::string text;
    for (const auto& line : subckt_text)
        text += line + "\n";
    netlist::Netlist part;
    try {
        part = netlist::parse_spice(text, source.file);
    } catch (const netlist::Error& error) {
        throw Error(error.what());
    }
    for (const auto& name : part.order) {
        if (deck_.netlist.has(name))
            fail(source.file, part.subckts.at(name).line, "subcircuit " + name + " defined twice");
        deck_.netlist.subckts[name] = part.subckts.at(name);
        deck_.netlist.order.push_back(name);
    }
}

void Parser::finish()
{
    for (const auto& [name, passives] : deck_.passives)
        if (!deck_.netlist.has(name))
            fail(deck_.file, passives.front().line, "element " + passives.front().name + " in a subcircuit that does not close");
    for (const auto& instance : top_) {
        if (netlist::is_primitive(instance.master))
            continue;
        if (!deck_.netlist.has(instance.master))
            fail(deck_.file, instance.line, "unknown subcircuit " + instance.master + " in " + instance.name);
        const size_t ports = deck_.netlist.subckt(instance.master).ports.size();
        if (ports != instance.nodes.size())
            fail(deck_.file, instance.line, "instance " + instance.name + " has " + std::to_string(instance.nodes.size()) + " nodes, " +
                                                instance.master + " has " + std::to_string(ports) + " ports");
    }
    netlist::Subckt top;
    top.name = Deck::top();
    top.ports = {"0", "vdd"};
    top.instances = top_;
    deck_.netlist.subckts[top.name] = top;
    deck_.netlist.order.push_back(top.name);
    if (!deck_.has_tran)
        throw Error(deck_.file + ": no tran in the deck");
}

}  // namespace

Deck parse_deck(const std::string& text, const std::string& file)
{
    Deck deck;
    deck.file = file;
    deck.netlist.file = file;
    Source source = read_source(text, file, true);
    if (source.lines.empty())
        throw Error(file + ": empty deck");
    deck.title = source.lines.front();
    Parser parser(deck);
    parser.read(source, 0);
    parser.finish();
    return deck;
}

Deck read_deck(const std::string& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error(path + ": cannot open deck");
    std::stringstream text;
    text << stream.rdbuf();
    return parse_deck(text.str(), path);
}

}  // namespace poram::solver
