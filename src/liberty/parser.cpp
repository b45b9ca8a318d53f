#include "liberty/liberty.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace poram::liberty {

namespace {

enum class Kind { word, text, symbol, end };

struct Token {
    Kind kind;
    std::string text;
    int line;
};

bool is_symbol(char c)
{
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

bool is_blank(char c)
{
    return c == ' ' || c == '\t' || c == '\r';
}

bool comment_starts(const std::string& text, size_t i)
{
    return text[i] == '/' && i + 1 < text.size() && (text[i + 1] == '*' || text[i + 1] == '/');
}

// Index of the newline a backslash continues onto, or npos if the backslash is not a continuation.
size_t continuation(const std::string& text, size_t i)
{
    size_t k = i + 1;
    while (k < text.size() && is_blank(text[k]))
        ++k;
    if (k == text.size() || text[k] == '\n')
        return k;
    return std::string::npos;
}

std::vector<Token> tokenize(const std::string& text, const std::string& source)
{
    std::vector<Token> tokens;
    const size_t n = text.size();
    size_t i = 0;
    int line = 1;
    while (i < n) {
        const char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
            continue;
        }
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
            continue;
        }

        // LINE CONTINUATION
        if (c == '\\') {
            const size_t newline = continuation(text, i);
            if (newline == std::string::npos)
                throw error_at(source, line, "stray backslash");
            i = newline;
            continue;
        }

        // COMMENTS
        if (comment_starts(text, i) && text[i + 1] == '*') {
            const size_t close = text.find("*/", i + 2);
            if (close == std::string::npos)
                throw error_at(source, line, "comment is not closed");
            line += static_cast<int>(std::count(text.begin() + i, text.begin() + close, '\n'));
            i = close + 2;
            continue;
        }
        if (comment_starts(text, i)) {
            while (i < n && text[i] != '\n')
                ++i;
            continue;
        }

        // QUOTED STRINGS
        if (c == '"') {
            const int start = line;
            std::string value;
            ++i;
            while (true) {
                if (i == n || text[i] == '\n')
                    throw error_at(source, start, "string is not closed on its line");
                if (text[i] == '"')
                    break;
                const size_t newline = text[i] == '\\' ? continuation(text, i) : std::string::npos;
                if (newline != std::string::npos && newline < n) {
                    ++line;
                    i = newline + 1;
                    continue;
                }
                value += text[i++];
            }
            ++i;
            tokens.push_back({Kind::text, value, start});
            continue;
        }

        if (is_symbol(c)) {
            tokens.push_back({Kind::symbol, std::string(1, c), line});
            ++i;
            continue;
        }

        // WORDS, WITH BUS INDICES SUCH AS dout0[7:0]
        const size_t start = i;
        while (i < n) {
            const char d = text[i];
            if (d == '[') {
                const size_t close = text.find(']', i);
                if (close == std::string::npos || text.find('\n', i) < close)
                    throw error_at(source, line, "bus index is not closed");
                i = close + 1;
                continue;
            }
            if (std::isspace(static_cast<unsigned char>(d)) || is_symbol(d) || d == '"' || d == '\\' ||
                comment_starts(text, i))
                break;
            ++i;
        }
        tokens.push_back({Kind::word, text.substr(start, i - start), line});
    }
    tokens.push_back({Kind::end, "", line});
    return tokens;
}

class Parser {
public:
    Parser(std::vector<Token> tokens, std::string source) : tokens_(std::move(tokens)), source_(std::move(source)) {}

    void statements(Group& group, bool nested);

private:
    const Token& peek() const { return tokens_[position_]; }

    Token take()
    {
        const Token token = tokens_[position_];
        if (token.kind != Kind::end)
            ++position_;
        return token;
    }

    Attribute simple(const Token& name, int colon_line);
    void with_arguments(Group& group, const Token& name);

    std::vector<Token> tokens_;
    std::string source_;
    size_t position_ = 0;
};

bool is(const Token& token, const char* symbol)
{
    return token.kind == Kind::symbol && token.text == symbol;
}

bool is_value(const Token& token)
{
    return token.kind == Kind::word || token.kind == Kind::text;
}

void Parser::statements(Group& group, bool nested)
{
    while (true) {
        const Token token = take();
        if (token.kind == Kind::end) {
            if (nested)
                throw error_at(source_, group.line, "group " + group.type + " is not closed");
            return;
        }
        if (is(token, "}")) {
            if (!nested)
                throw error_at(source_, token.line, "'}' closes no group");
            return;
        }
        if (is(token, ";"))
            continue;
        if (!is_value(token))
            throw error_at(source_, token.line, "cannot parse line: unexpected '" + token.text + "'");

        const Token next = take();
        if (is(next, ":"))
            group.attributes.push_back(simple(token, next.line));
        else if (is(next, "("))
            with_arguments(group, token);
        else
            throw error_at(source_, token.line, "cannot parse line: expected ':' or '(' after '" + token.text + "'");
    }
}

// A simple attribute ends at ';', at '}' or, when the semicolon is missing, at the end of its line.
Attribute Parser::simple(const Token& name, int colon_line)
{
    Attribute attribute{name.text, false, {}, name.line};
    std::string value;
    int line = colon_line;
    while (true) {
        const Token& token = peek();
        if (is(token, ";")) {
            take();
            break;
        }
        if (token.kind == Kind::end || is(token, "}") || token.line != line)
            break;
        if (!is_value(token))
            throw error_at(source_, token.line, "cannot parse value of " + name.text);
        value += (value.empty() ? "" : " ") + token.text;
        line = token.line;
        take();
    }
    if (value.empty())
        throw error_at(source_, name.line, name.text + " has no value");
    attribute.values.push_back({value, name.line});
    return attribute;
}

void Parser::with_arguments(Group& group, const Token& name)
{
    std::vector<Word> arguments;
    int line = name.line;
    while (true) {
        const Token token = take();
        if (is(token, ")")) {
            line = token.line;
            break;
        }
        if (token.kind == Kind::end)
            throw error_at(source_, name.line, "argument list of " + name.text + " is not closed");
        if (is(token, ","))
            continue;
        if (!is_value(token))
            throw error_at(source_, token.line, "cannot parse arguments of " + name.text);
        arguments.push_back({token.text, token.line});
    }

    if (is(peek(), "{")) {
        take();
        Group child;
        child.type = name.text;
        child.names = std::move(arguments);
        child.line = name.line;
        statements(child, true);
        group.groups.push_back(std::move(child));
        return;
    }

    if (is(peek(), ";"))
        take();
    else if (peek().kind != Kind::end && !is(peek(), "}") && peek().line == line)
        throw error_at(source_, peek().line, "expected ';' after " + name.text + "(...)");
    group.attributes.push_back({name.text, true, std::move(arguments), name.line});
}

}  // namespace

Error error_at(const std::string& source, int line, const std::string& message)
{
    return Error(source + ":" + std::to_string(line) + ": " + message);
}

const Attribute* Group::attribute(const std::string& name) const
{
    for (const Attribute& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

const Group* Group::group(const std::string& type) const
{
    for (const Group& child : groups)
        if (child.type == type)
            return &child;
    return nullptr;
}

Group parse_text(const std::string& text, const std::string& source)
{
    Parser parser(tokenize(text, source), source);
    Group root;
    parser.statements(root, false);
    return root;
}

Group parse_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_text(text.str(), path);
}

}  // namespace poram::liberty
