// ---------------------------------------------------------------------------
// reader.cpp
// Liberty tokenizer, group parser and library extraction
// ---------------------------------------------------------------------------
#include "liberty/reader.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cstdint>
#include <deque>
#include <fstream>
#include <sstream>
#include <string_view>

namespace tact {

namespace {

// ---------------------------------------------------------------------------
// Syntax tree
// ---------------------------------------------------------------------------
// Every node and argument is a view into the file text, so the 14 MB sky130
// libraries parse without a copy per token. Strings that carry a backslash
// line continuation are spliced into `spliced`, whose elements never move.

enum class NodeKind { Simple, Complex, Group };

struct Node {
    NodeKind         kind = NodeKind::Simple;
    std::string_view name;
    std::uint32_t    arg_begin   = 0;
    std::uint32_t    arg_count   = 0;
    std::int32_t     first_child = -1;
    std::int32_t     next_sibling = -1;
    int              line = 0;
};

struct Document {
    std::string                   path;
    std::vector<Node>             nodes;
    std::vector<std::string_view> args;
    std::vector<int>              arg_lines;
    std::deque<std::string>       spliced;
    std::int32_t                  root = -1;

    const Node& node(std::int32_t index) const { return nodes[static_cast<std::size_t>(index)]; }

    std::string_view arg(const Node& n, std::uint32_t k) const { return args[n.arg_begin + k]; }

    // A table row continued over several lines reports its own line
    int arg_line(const Node& n, std::uint32_t k) const { return arg_lines[n.arg_begin + k]; }

    // Simple attributes keep their value as their single argument
    std::string_view value(const Node& n) const { return arg(n, 0); }
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& message)
{
    throw LibertyError(path + ":" + std::to_string(line) + ": " + message);
}

// ---------------------------------------------------------------------------
// Tokenizer
// ---------------------------------------------------------------------------

enum class TokenKind { Word, String, LeftParen, RightParen, LeftBrace, RightBrace,
                       Colon, Semicolon, Comma, End };

struct Token {
    TokenKind        kind = TokenKind::End;
    std::string_view text;
    int              line = 0;
};

std::string describe(const Token& token)
{
    switch (token.kind) {
    case TokenKind::Word:       return "'" + std::string(token.text) + "'";
    case TokenKind::String:     return "string \"" + std::string(token.text) + "\"";
    case TokenKind::LeftParen:  return "'('";
    case TokenKind::RightParen: return "')'";
    case TokenKind::LeftBrace:  return "'{'";
    case TokenKind::RightBrace: return "'}'";
    case TokenKind::Colon:      return "':'";
    case TokenKind::Semicolon:  return "';'";
    case TokenKind::Comma:      return "','";
    case TokenKind::End:        return "end of file";
    }
    return "token";
}

class Lexer {
public:
    Lexer(std::string_view text, Document& document)
        : position_(text.data()), end_(text.data() + text.size()), document_(document) {}

    Token next()
    {
        if (has_peek_) {
            has_peek_ = false;
            return peek_;
        }
        return scan();
    }

    const Token& peek()
    {
        if (!has_peek_) {
            peek_ = scan();
            has_peek_ = true;
        }
        return peek_;
    }

    int line() const { return line_; }

private:
    static bool is_delimiter(char c)
    {
        switch (c) {
        case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
        case '(': case ')': case '{': case '}': case ':': case ';': case ',':
        case '"': case '\\':
            return true;
        default:
            return false;
        }
    }

    // Backslash, optional blanks, then a newline
    bool at_continuation(const char* p) const
    {
        if (p >= end_ || *p != '\\') return false;
        ++p;
        while (p < end_ && (*p == ' ' || *p == '\t' || *p == '\r')) ++p;
        return p == end_ || *p == '\n';
    }

    const char* skip_continuation(const char* p)
    {
        ++p;
        while (p < end_ && *p != '\n') ++p;
        if (p < end_) {
            ++p;
            ++line_;
        }
        return p;
    }

    void skip_blanks()
    {
        while (position_ < end_) {
            const char c = *position_;
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++position_;
            } else if (c == '\\') {
                if (!at_continuation(position_))
                    fail(document_.path, line_, "stray backslash outside a string");
                position_ = skip_continuation(position_);
            } else if (c == '/' && position_ + 1 < end_ && position_[1] == '*') {
                const int start = line_;
                position_ += 2;
                while (true) {
                    if (position_ + 1 >= end_)
                        fail(document_.path, start, "comment is not closed");
                    if (position_[0] == '*' && position_[1] == '/') {
                        position_ += 2;
                        break;
                    }
                    if (*position_ == '\n') ++line_;
                    ++position_;
                }
            } else if (c == '/' && position_ + 1 < end_ && position_[1] == '/') {
                while (position_ < end_ && *position_ != '\n') ++position_;
            } else {
                break;
            }
        }
    }

    Token scan()
    {
        skip_blanks();

        Token token;
        token.line = line_;
        if (position_ >= end_) return token;

        const char c = *position_;
        switch (c) {
        case '(': token.kind = TokenKind::LeftParen;  break;
        case ')': token.kind = TokenKind::RightParen; break;
        case '{': token.kind = TokenKind::LeftBrace;  break;
        case '}': token.kind = TokenKind::RightBrace; break;
        case ':': token.kind = TokenKind::Colon;      break;
        case ';': token.kind = TokenKind::Semicolon;  break;
        case ',': token.kind = TokenKind::Comma;      break;
        case '"': return scan_string();
        default:  return scan_word();
        }
        token.text = std::string_view(position_, 1);
        ++position_;
        return token;
    }

    Token scan_string()
    {
        Token token;
        token.kind = TokenKind::String;
        token.line = line_;

        const char* begin = ++position_;
        std::string spliced;
        bool has_splice = false;
        const char* run = begin;

        while (true) {
            if (position_ >= end_ || *position_ == '\n')
                fail(document_.path, token.line, "string is not closed on its line");
            const char c = *position_;
            if (c == '"') break;
            if (c == '\\') {
                if (at_continuation(position_)) {
                    spliced.append(run, position_);
                    has_splice = true;
                    position_ = skip_continuation(position_);
                    run = position_;
                    continue;
                }
                // Keep an escaped character as written, so \" does not end the string
                position_ += 2;
                continue;
            }
            ++position_;
        }

        if (has_splice) {
            spliced.append(run, position_);
            document_.spliced.push_back(std::move(spliced));
            token.text = document_.spliced.back();
        } else {
            token.text = std::string_view(begin, static_cast<std::size_t>(position_ - begin));
        }
        ++position_;
        return token;
    }

    Token scan_word()
    {
        Token token;
        token.kind = TokenKind::Word;
        token.line = line_;

        const char* begin = position_;
        while (position_ < end_ && !is_delimiter(*position_)) {
            if (*position_ == '/' && position_ + 1 < end_ &&
                (position_[1] == '*' || position_[1] == '/'))
                break;
            ++position_;
        }
        token.text = std::string_view(begin, static_cast<std::size_t>(position_ - begin));
        return token;
    }

    const char* position_;
    const char* end_;
    Document&   document_;
    int         line_ = 1;
    Token       peek_;
    bool        has_peek_ = false;
};

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

class Parser {
public:
    Parser(std::string_view text, Document& document) : lexer_(text, document), document_(document) {}

    void parse()
    {
        const Token first = lexer_.peek();
        if (first.kind == TokenKind::End)
            fail(document_.path, first.line, "file holds no library group");

        const std::int32_t root = statement();
        const Node& node = document_.node(root);
        if (node.kind != NodeKind::Group || node.name != "library")
            fail(document_.path, node.line, "expected a library group, found '" + std::string(node.name) + "'");
        document_.root = root;

        const Token rest = lexer_.next();
        if (rest.kind != TokenKind::End)
            fail(document_.path, rest.line, "unexpected " + describe(rest) + " after the library group");
    }

private:
    static bool is_value(const Token& token)
    {
        return token.kind == TokenKind::Word || token.kind == TokenKind::String;
    }

    std::int32_t statement()
    {
        const Token name = lexer_.next();
        if (name.kind != TokenKind::Word)
            fail(document_.path, name.line, "expected an attribute or group name, found " + describe(name));

        Node node;
        node.name = name.text;
        node.line = name.line;
        node.arg_begin = static_cast<std::uint32_t>(document_.args.size());

        const Token separator = lexer_.next();
        if (separator.kind == TokenKind::Colon) {
            const Token value = lexer_.next();
            if (!is_value(value))
                fail(document_.path, value.line,
                     "expected a value for '" + std::string(name.text) + "', found " + describe(value));
            document_.args.push_back(value.text);
            document_.arg_lines.push_back(value.line);
            node.arg_count = 1;
            node.kind = NodeKind::Simple;
            const Token end = lexer_.next();
            if (end.kind != TokenKind::Semicolon)
                fail(document_.path, value.line,
                     "expected ';' after the value of '" + std::string(name.text) + "', found " + describe(end));
            return append(node);
        }

        if (separator.kind != TokenKind::LeftParen)
            fail(document_.path, separator.line,
                 "expected ':' or '(' after '" + std::string(name.text) + "', found " + describe(separator));

        // Arguments, commas optional as in OpenSTA
        bool after_value = false;
        int close_line = separator.line;
        while (true) {
            const Token token = lexer_.next();
            if (token.kind == TokenKind::RightParen) {
                close_line = token.line;
                break;
            }
            if (is_value(token)) {
                document_.args.push_back(token.text);
                document_.arg_lines.push_back(token.line);
                after_value = true;
            } else if (token.kind == TokenKind::Comma && after_value) {
                after_value = false;
            } else {
                fail(document_.path, token.line,
                     "unexpected " + describe(token) + " in the arguments of '" + std::string(name.text) + "'");
            }
        }
        node.arg_count = static_cast<std::uint32_t>(document_.args.size()) - node.arg_begin;

        const Token after = lexer_.next();
        if (after.kind == TokenKind::Semicolon) {
            node.kind = NodeKind::Complex;
            return append(node);
        }
        if (after.kind != TokenKind::LeftBrace)
            fail(document_.path, close_line,
                 "expected ';' or '{' after the arguments of '" + std::string(name.text) + "', found " + describe(after));

        node.kind = NodeKind::Group;
        const std::int32_t index = append(node);
        std::int32_t last = -1;
        while (true) {
            const Token& token = lexer_.peek();
            if (token.kind == TokenKind::RightBrace) {
                lexer_.next();
                break;
            }
            if (token.kind == TokenKind::End)
                fail(document_.path, node.line, "group '" + std::string(name.text) + "' is not closed");
            const std::int32_t child = statement();
            if (last < 0)
                document_.nodes[static_cast<std::size_t>(index)].first_child = child;
            else
                document_.nodes[static_cast<std::size_t>(last)].next_sibling = child;
            last = child;
        }
        return index;
    }

    std::int32_t append(const Node& node)
    {
        document_.nodes.push_back(node);
        return static_cast<std::int32_t>(document_.nodes.size() - 1);
    }

    Lexer     lexer_;
    Document& document_;
};

// ---------------------------------------------------------------------------
// Value conversion
// ---------------------------------------------------------------------------

std::string_view trim(std::string_view text)
{
    while (!text.empty() && (text.front() == ' ' || text.front() == '\t')) text.remove_prefix(1);
    while (!text.empty() && (text.back() == ' ' || text.back() == '\t')) text.remove_suffix(1);
    return text;
}

bool to_number(std::string_view text, double& value)
{
    text = trim(text);
    if (!text.empty() && text.front() == '+') text.remove_prefix(1);
    if (text.empty()) return false;
    const auto result = std::from_chars(text.data(), text.data() + text.size(), value);
    return result.ec == std::errc() && result.ptr == text.data() + text.size();
}

// A line of zero stands for the node's own
double number(const Document& document, const Node& node, std::string_view text, int line = 0)
{
    double value = 0;
    if (!to_number(text, value))
        fail(document.path, line > 0 ? line : node.line,
             "'" + std::string(node.name) + "' expects a number, found '" + std::string(text) + "'");
    return value;
}

// Comma or blank separated numbers inside one string that starts on `line`
std::vector<double> number_list(const Document& document, const Node& node, std::string_view text, int line)
{
    std::vector<double> values;
    std::size_t position = 0;
    while (position < text.size()) {
        while (position < text.size() && (text[position] == ' ' || text[position] == '\t' || text[position] == ','))
            ++position;
        if (position >= text.size()) break;
        std::size_t stop = position;
        while (stop < text.size() && text[stop] != ' ' && text[stop] != '\t' && text[stop] != ',') ++stop;
        values.push_back(number(document, node, text.substr(position, stop - position), line));
        position = stop;
    }
    return values;
}

// ---------------------------------------------------------------------------
// Extraction
// ---------------------------------------------------------------------------

struct Template {
    std::string         variable_1, variable_2;
    std::vector<double> index_1, index_2;
    int                 line = 0;
};

class Extractor {
public:
    explicit Extractor(const Document& document) : document_(document) {}

    LibertyLibrary run(const std::set<std::string>* only_cells)
    {
        const Node& root = document_.node(document_.root);
        if (root.arg_count < 1)
            fail(document_.path, root.line, "library group has no name");

        LibertyLibrary library;
        library.path = document_.path;
        library.name = std::string(document_.arg(root, 0));
        library.line = root.line;

        header(root, library);

        for (std::int32_t child = root.first_child; child >= 0; child = document_.node(child).next_sibling) {
            const Node& node = document_.node(child);
            if (node.kind != NodeKind::Group || node.name != "cell") continue;
            if (node.arg_count != 1)
                fail(document_.path, node.line, "cell group needs exactly one name");

            std::string name(document_.arg(node, 0));
            if (only_cells && only_cells->count(name) == 0) continue;
            if (library.cells.count(name))
                fail(document_.path, node.line, "cell '" + name + "' is defined twice");
            library.cells.emplace(name, cell(node));
        }

        if (only_cells) {
            for (const std::string& name : *only_cells) {
                if (library.cells.count(name) == 0)
                    throw LibertyError(document_.path + ": cell '" + name + "' is not in the library");
            }
        }
        return library;
    }

private:
    template <typename Visit>
    void children(const Node& parent, Visit visit) const
    {
        for (std::int32_t child = parent.first_child; child >= 0; child = document_.node(child).next_sibling)
            visit(document_.node(child));
    }

    std::string text(const Node& node) const
    {
        if (node.kind != NodeKind::Simple)
            fail(document_.path, node.line, "'" + std::string(node.name) + "' must be a simple attribute");
        return std::string(document_.value(node));
    }

    double simple_number(const Node& node) const
    {
        if (node.kind != NodeKind::Simple)
            fail(document_.path, node.line, "'" + std::string(node.name) + "' must be a simple attribute");
        return number(document_, node, document_.value(node));
    }

    // -----------------------------------------------------------------------
    // Library header
    // -----------------------------------------------------------------------

    void header(const Node& root, LibertyLibrary& library)
    {
        struct Required {
            const char* name;
            double*     target;
            bool        seen = false;
        };
        Thresholds& t = library.thresholds;
        Required required[] = {
            {"input_threshold_pct_rise",      &t.input_rise},
            {"input_threshold_pct_fall",      &t.input_fall},
            {"output_threshold_pct_rise",     &t.output_rise},
            {"output_threshold_pct_fall",     &t.output_fall},
            {"slew_lower_threshold_pct_rise", &t.slew_lower_rise},
            {"slew_lower_threshold_pct_fall", &t.slew_lower_fall},
            {"slew_upper_threshold_pct_rise", &t.slew_upper_rise},
            {"slew_upper_threshold_pct_fall", &t.slew_upper_fall},
            {"nom_process",                   &library.nom_process},
            {"nom_voltage",                   &library.nom_voltage},
            {"nom_temperature",               &library.nom_temperature},
        };
        bool has_load_unit = false;

        children(root, [&](const Node& node) {
            const std::string_view name = node.name;
            if (node.kind == NodeKind::Simple) {
                for (Required& item : required) {
                    if (name == item.name) {
                        *item.target = simple_number(node);
                        item.seen = true;
                        return;
                    }
                }
                if (name == "time_unit") library.time_unit = text(node);
                else if (name == "voltage_unit") library.voltage_unit = text(node);
                else if (name == "current_unit") library.current_unit = text(node);
                else if (name == "pulling_resistance_unit") library.pulling_resistance_unit = text(node);
                else if (name == "leakage_power_unit") library.leakage_power_unit = text(node);
                else if (name == "default_operating_conditions") library.default_operating_conditions = text(node);
            } else if (node.kind == NodeKind::Complex && name == "capacitive_load_unit") {
                load_unit(node, library);
                has_load_unit = true;
            } else if (node.kind == NodeKind::Group) {
                if (name == "operating_conditions") operating_conditions(node, library);
                else if (name == "lu_table_template") table_template(node);
            }
        });

        for (const Required& item : required) {
            if (!item.seen)
                fail(document_.path, root.line, std::string("library group has no ") + item.name);
        }
        if (!has_load_unit)
            fail(document_.path, root.line, "library group has no capacitive_load_unit");
    }

    void load_unit(const Node& node, LibertyLibrary& library)
    {
        if (node.arg_count != 2)
            fail(document_.path, node.line, "capacitive_load_unit needs a value and a unit");

        const double scale = number(document_, node, document_.arg(node, 0));
        std::string unit(trim(document_.arg(node, 1)));
        for (char& c : unit) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));

        double farads = 0;
        if (unit == "pf") farads = 1e-12;
        else if (unit == "ff") farads = 1e-15;
        else if (unit == "nf") farads = 1e-9;
        else fail(document_.path, node.line, "capacitive_load_unit has unknown unit '" + unit + "'");

        library.capacitive_load_unit_farads = scale * farads;
        library.capacitive_load_unit_text =
            std::string(trim(document_.arg(node, 0))) + ", " + std::string(trim(document_.arg(node, 1)));
    }

    void operating_conditions(const Node& node, LibertyLibrary& library)
    {
        if (node.arg_count != 1)
            fail(document_.path, node.line, "operating_conditions group needs exactly one name");

        LibertyLibrary::OperatingConditions conditions;
        conditions.name = std::string(document_.arg(node, 0));
        children(node, [&](const Node& child) {
            if (child.kind != NodeKind::Simple) return;
            if (child.name == "process") conditions.process = simple_number(child);
            else if (child.name == "voltage") conditions.voltage = simple_number(child);
            else if (child.name == "temperature") conditions.temperature = simple_number(child);
        });
        library.operating_conditions.push_back(conditions);
    }

    void table_template(const Node& node)
    {
        if (node.arg_count != 1)
            fail(document_.path, node.line, "lu_table_template needs exactly one name");

        Template entry;
        entry.line = node.line;
        children(node, [&](const Node& child) {
            if (child.name == "variable_1") entry.variable_1 = text(child);
            else if (child.name == "variable_2") entry.variable_2 = text(child);
            else if (child.name == "index_1") entry.index_1 = index(child);
            else if (child.name == "index_2") entry.index_2 = index(child);
        });
        templates_[std::string(document_.arg(node, 0))] = std::move(entry);
    }

    std::vector<double> index(const Node& node) const
    {
        if (node.kind != NodeKind::Complex || node.arg_count != 1)
            fail(document_.path, node.line, "'" + std::string(node.name) + "' needs one quoted list");
        return number_list(document_, node, document_.arg(node, 0), document_.arg_line(node, 0));
    }

    // -----------------------------------------------------------------------
    // Cells and pins
    // -----------------------------------------------------------------------

    LibertyCell cell(const Node& node) const
    {
        LibertyCell result;
        result.name = std::string(document_.arg(node, 0));
        result.line = node.line;

        children(node, [&](const Node& child) {
            if (child.kind == NodeKind::Simple && child.name == "area") {
                result.area = simple_number(child);
            } else if (child.kind == NodeKind::Group && child.name == "pin") {
                if (child.arg_count == 0)
                    fail(document_.path, child.line, "pin group has no name");
                // pin (A, B) declares both pins with the same body
                for (std::uint32_t k = 0; k < child.arg_count; ++k) {
                    std::string name(document_.arg(child, k));
                    if (result.pin(name))
                        fail(document_.path, child.line,
                             "pin '" + name + "' of cell '" + result.name + "' is defined twice");
                    result.pins.push_back(pin(child, name));
                }
            } else if (child.kind == NodeKind::Group && child.name == "ff") {
                if (result.ff.present)
                    fail(document_.path, child.line, "cell '" + result.name + "' has two ff groups");
                result.ff = flip_flop(child);
            }
        });
        return result;
    }

    LibertyFlipFlop flip_flop(const Node& node) const
    {
        if (node.arg_count != 2)
            fail(document_.path, node.line, "ff group needs two state names");

        LibertyFlipFlop ff;
        ff.present = true;
        ff.iq = std::string(document_.arg(node, 0));
        ff.iqn = std::string(document_.arg(node, 1));
        children(node, [&](const Node& child) {
            if (child.name == "next_state") ff.next_state = text(child);
            else if (child.name == "clocked_on") ff.clocked_on = text(child);
            else if (child.name == "clear") ff.clear = text(child);
            else if (child.name == "preset") ff.preset = text(child);
        });
        return ff;
    }

    LibertyPin pin(const Node& node, const std::string& name) const
    {
        LibertyPin result;
        result.name = name;
        result.line = node.line;

        children(node, [&](const Node& child) {
            const std::string_view attribute = child.name;
            if (child.kind == NodeKind::Group) {
                if (attribute == "timing") result.timings.push_back(timing(child));
                return;
            }
            if (child.kind == NodeKind::Complex) {
                if (attribute == "rise_capacitance_range") result.rise_capacitance_range = range(child);
                else if (attribute == "fall_capacitance_range") result.fall_capacitance_range = range(child);
                return;
            }
            if (child.kind != NodeKind::Simple) return;
            if (attribute == "direction") result.direction = text(child);
            else if (attribute == "function") result.function = text(child);
            else if (attribute == "three_state") result.three_state = text(child);
            else if (attribute == "capacitance") result.capacitance = simple_number(child);
            else if (attribute == "rise_capacitance") result.rise_capacitance = simple_number(child);
            else if (attribute == "fall_capacitance") result.fall_capacitance = simple_number(child);
        });
        return result;
    }

    std::pair<double, double> range(const Node& node) const
    {
        if (node.arg_count != 2)
            fail(document_.path, node.line, "'" + std::string(node.name) + "' needs two numbers");
        return {number(document_, node, document_.arg(node, 0)), number(document_, node, document_.arg(node, 1))};
    }

    LibertyTiming timing(const Node& node) const
    {
        LibertyTiming result;
        children(node, [&](const Node& child) {
            const std::string_view attribute = child.name;
            if (child.kind == NodeKind::Simple) {
                if (attribute == "related_pin") result.related_pin = text(child);
                else if (attribute == "timing_sense") result.timing_sense = text(child);
                else if (attribute == "timing_type") result.timing_type = text(child);
                else if (attribute == "when") result.when = text(child);
            } else if (child.kind == NodeKind::Group) {
                if (attribute == "cell_rise") result.cell_rise = table(child);
                else if (attribute == "cell_fall") result.cell_fall = table(child);
                else if (attribute == "rise_transition") result.rise_transition = table(child);
                else if (attribute == "fall_transition") result.fall_transition = table(child);
            }
        });
        return result;
    }

    // -----------------------------------------------------------------------
    // Delay tables
    // -----------------------------------------------------------------------

    enum class Axis { Transition, Load, Absent };

    Axis axis(const std::string& variable, const Node& node) const
    {
        if (variable.empty()) return Axis::Absent;
        if (variable == "input_net_transition") return Axis::Transition;
        if (variable == "total_output_net_capacitance") return Axis::Load;
        fail(document_.path, node.line,
             "'" + std::string(node.name) + "' uses a template with variable '" + variable +
             "', expected input_net_transition or total_output_net_capacitance");
    }

    LibertyTable table(const Node& node) const
    {
        if (node.arg_count != 1)
            fail(document_.path, node.line, "'" + std::string(node.name) + "' needs a template name");

        const std::string template_name(document_.arg(node, 0));
        Template shape;
        if (template_name != "scalar") {
            const auto found = templates_.find(template_name);
            if (found == templates_.end())
                fail(document_.path, node.line, "lu_table_template '" + template_name + "' is not defined");
            shape = found->second;
        }

        std::vector<std::vector<double>> rows;
        std::vector<int> row_lines;
        const Node* values_node = nullptr;
        children(node, [&](const Node& child) {
            if (child.name == "index_1") shape.index_1 = index(child);
            else if (child.name == "index_2") shape.index_2 = index(child);
            else if (child.name == "values") {
                if (child.kind != NodeKind::Complex)
                    fail(document_.path, child.line, "values must be a complex attribute");
                values_node = &child;
                for (std::uint32_t k = 0; k < child.arg_count; ++k) {
                    const int line = document_.arg_line(child, k);
                    rows.push_back(number_list(document_, child, document_.arg(child, k), line));
                    row_lines.push_back(line);
                }
            }
        });
        if (!values_node)
            fail(document_.path, node.line, "'" + std::string(node.name) + "' has no values");

        const Axis first = axis(shape.variable_1, node);
        const Axis second = axis(shape.variable_2, node);
        if (first == Axis::Absent && second != Axis::Absent)
            fail(document_.path, node.line, "template '" + template_name + "' has variable_2 without variable_1");
        if (first != Axis::Absent && first == second)
            fail(document_.path, node.line, "template '" + template_name + "' repeats one variable");
        if (first == Axis::Absent) {
            shape.index_1.clear();
            shape.index_2.clear();
        }
        if (second == Axis::Absent) shape.index_2.clear();
        if (first != Axis::Absent && shape.index_1.empty())
            fail(document_.path, node.line, "'" + std::string(node.name) + "' has no index_1");
        if (second != Axis::Absent && shape.index_2.empty())
            fail(document_.path, node.line, "'" + std::string(node.name) + "' has no index_2");

        // Check the written shape: one string per index_1 entry, or one string in all
        const std::size_t count_1 = std::max<std::size_t>(1, shape.index_1.size());
        const std::size_t count_2 = std::max<std::size_t>(1, shape.index_2.size());
        std::vector<double> flat;
        bool shape_ok = true;
        int shape_line = values_node->line;
        if (second != Axis::Absent) {
            shape_ok = rows.size() == count_1;
            for (std::size_t k = 0; k < rows.size() && shape_ok; ++k) {
                if (rows[k].size() == count_2) continue;
                shape_ok = false;
                shape_line = row_lines[k];
            }
        }
        for (const auto& row : rows) flat.insert(flat.end(), row.begin(), row.end());
        if (!shape_ok || flat.size() != count_1 * count_2)
            fail(document_.path, shape_line,
                 "values of '" + std::string(node.name) + "' do not match the index sizes " +
                 std::to_string(count_1) + " x " + std::to_string(count_2));

        LibertyTable result;
        const bool swapped = first == Axis::Load;
        if (swapped) {
            result.index_1 = second == Axis::Transition ? shape.index_2 : std::vector<double>{};
            result.index_2 = shape.index_1;
            result.values.assign(count_2, std::vector<double>(count_1));
            for (std::size_t i = 0; i < count_1; ++i)
                for (std::size_t j = 0; j < count_2; ++j)
                    result.values[j][i] = flat[i * count_2 + j];
        } else {
            result.index_1 = shape.index_1;
            result.index_2 = shape.index_2;
            result.values.assign(count_1, std::vector<double>(count_2));
            for (std::size_t i = 0; i < count_1; ++i)
                for (std::size_t j = 0; j < count_2; ++j)
                    result.values[i][j] = flat[i * count_2 + j];
        }
        return result;
    }

    const Document&                 document_;
    std::map<std::string, Template> templates_;
};

std::string read_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in) throw LibertyError(path + ": cannot open Liberty file");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad()) throw LibertyError(path + ": cannot read Liberty file");
    return buffer.str();
}

}  // namespace

// ---------------------------------------------------------------------------
// Public interface
// ---------------------------------------------------------------------------

const LibertyPin* LibertyCell::pin(const std::string& pin_name) const
{
    for (const LibertyPin& candidate : pins) {
        if (candidate.name == pin_name) return &candidate;
    }
    return nullptr;
}

std::vector<std::string> LibertyCell::inputs() const
{
    std::vector<std::string> names;
    for (const LibertyPin& candidate : pins)
        if (candidate.direction == "input") names.push_back(candidate.name);
    return names;
}

std::vector<std::string> LibertyCell::outputs() const
{
    std::vector<std::string> names;
    for (const LibertyPin& candidate : pins)
        if (candidate.direction == "output") names.push_back(candidate.name);
    return names;
}

std::vector<std::string> LibertyCell::three_state_outputs() const
{
    std::vector<std::string> names;
    for (const LibertyPin& candidate : pins)
        if (candidate.direction == "output" && !candidate.three_state.empty()) names.push_back(candidate.name);
    return names;
}

const LibertyCell& LibertyLibrary::cell(const std::string& cell_name) const
{
    const auto found = cells.find(cell_name);
    if (found == cells.end())
        throw LibertyError(path + ": cell '" + cell_name + "' is not in library '" + name + "'");
    return found->second;
}

LibertyLibrary parse_liberty(const std::string& text, const std::string& path,
                             const std::set<std::string>* only_cells)
{
    Document document;
    document.path = path;
    document.nodes.reserve(text.size() / 40);
    document.args.reserve(text.size() / 60);
    document.arg_lines.reserve(text.size() / 60);

    Parser(text, document).parse();
    return Extractor(document).run(only_cells);
}

LibertyLibrary read_liberty(const std::string& path)
{
    return parse_liberty(read_file(path), path, nullptr);
}

LibertyLibrary read_liberty(const std::string& path, const std::set<std::string>& only_cells)
{
    return parse_liberty(read_file(path), path, &only_cells);
}

}  // namespace tact
