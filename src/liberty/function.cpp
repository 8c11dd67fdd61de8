// ---------------------------------------------------------------------------
// function.cpp
// Recursive descent parser for Liberty function strings
// ---------------------------------------------------------------------------
#include "liberty/function.h"

#include <algorithm>
#include <bitset>
#include <cctype>

namespace tact {

namespace {

constexpr std::size_t max_table_pins = 24;

bool is_name_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool is_name_char(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

}  // namespace

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

class FunctionParser {
public:
    explicit FunctionParser(const std::string& text) : text_(text) {}

    BoolExpr parse()
    {
        expr_.text_ = text_;
        expr_.nodes_.clear();

        skip_blanks();
        if (position_ >= text_.size()) fail("function is empty");

        expr_.root_ = parse_or();
        skip_blanks();
        if (position_ < text_.size()) {
            if (text_[position_] == ')') fail("')' has no matching '('");
            fail(std::string("unexpected '") + text_[position_] + "'");
        }
        return expr_;
    }

private:
    using Op = BoolExpr::Op;

    [[noreturn]] void fail(const std::string& message) const
    {
        throw FunctionError("function \"" + text_ + "\": " + message + " at column " +
                            std::to_string(position_ + 1));
    }

    void skip_blanks()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    char peek()
    {
        skip_blanks();
        return position_ < text_.size() ? text_[position_] : '\0';
    }

    int add(Op op, int left = -1, int right = -1)
    {
        BoolExpr::Node node;
        node.op = op;
        node.left = left;
        node.right = right;
        expr_.nodes_.push_back(node);
        return static_cast<int>(expr_.nodes_.size() - 1);
    }

    int parse_or()
    {
        int left = parse_xor();
        while (peek() == '+' || peek() == '|') {
            ++position_;
            left = add(Op::Or, left, parse_xor());
        }
        return left;
    }

    int parse_xor()
    {
        int left = parse_and();
        while (peek() == '^') {
            ++position_;
            left = add(Op::Xor, left, parse_and());
        }
        return left;
    }

    // A primary that follows another without an operator is ANDed with it
    int parse_and()
    {
        int left = parse_unary();
        while (true) {
            const char c = peek();
            if (c == '&' || c == '*') {
                ++position_;
                left = add(Op::And, left, parse_unary());
            } else if (c == '!' || c == '(' || is_name_start(c) || std::isdigit(static_cast<unsigned char>(c))) {
                left = add(Op::And, left, parse_unary());
            } else {
                return left;
            }
        }
    }

    int parse_unary()
    {
        if (peek() == '!') {
            ++position_;
            return add(Op::Not, parse_unary());
        }
        int operand = parse_primary();
        while (peek() == '\'') {
            ++position_;
            operand = add(Op::Not, operand);
        }
        return operand;
    }

    int parse_primary()
    {
        const char c = peek();
        if (c == '\0') fail("expression ends where an operand is expected");

        if (c == '(') {
            const std::size_t open = position_;
            ++position_;
            const int inner = parse_or();
            if (peek() != ')') {
                position_ = open;
                fail("'(' is not closed");
            }
            ++position_;
            return inner;
        }

        if (std::isdigit(static_cast<unsigned char>(c))) {
            const std::size_t start = position_;
            while (position_ < text_.size() && is_name_char(text_[position_])) ++position_;
            const std::string word = text_.substr(start, position_ - start);
            if (word != "0" && word != "1") {
                position_ = start;
                fail("'" + word + "' is neither a pin name nor the constant 0 or 1");
            }
            const int index = add(Op::Constant);
            expr_.nodes_[static_cast<std::size_t>(index)].value = word == "1";
            return index;
        }

        if (is_name_start(c)) {
            const std::size_t start = position_;
            while (position_ < text_.size() && is_name_char(text_[position_])) ++position_;
            if (position_ < text_.size() && text_[position_] == '[') {
                const std::size_t close = text_.find(']', position_);
                if (close == std::string::npos) fail("'[' is not closed");
                position_ = close + 1;
            }
            const int index = add(Op::Variable);
            expr_.nodes_[static_cast<std::size_t>(index)].name = text_.substr(start, position_ - start);
            return index;
        }

        fail(std::string("expected a pin name, constant or '(' but found '") + c + "'");
    }

    const std::string& text_;
    std::size_t        position_ = 0;
    BoolExpr           expr_;
};

// ---------------------------------------------------------------------------
// Expression
// ---------------------------------------------------------------------------

BoolExpr::BoolExpr() : nodes_(1), text_("0") {}

bool BoolExpr::eval_node(int index, const std::map<std::string, bool>& values) const
{
    const Node& node = nodes_[static_cast<std::size_t>(index)];
    switch (node.op) {
    case Op::Constant:
        return node.value;
    case Op::Variable: {
        const auto found = values.find(node.name);
        if (found == values.end())
            throw FunctionError("function \"" + text_ + "\": no value given for pin '" + node.name + "'");
        return found->second;
    }
    case Op::Not:
        return !eval_node(node.left, values);
    case Op::And:
        return eval_node(node.left, values) && eval_node(node.right, values);
    case Op::Or:
        return eval_node(node.left, values) || eval_node(node.right, values);
    case Op::Xor:
        return eval_node(node.left, values) != eval_node(node.right, values);
    }
    return false;
}

bool BoolExpr::eval(const std::map<std::string, bool>& values) const
{
    return eval_node(root_, values);
}

std::set<std::string> BoolExpr::variables() const
{
    std::set<std::string> names;
    for (const Node& node : nodes_) {
        if (node.op == Op::Variable) names.insert(node.name);
    }
    return names;
}

std::string BoolExpr::node_text(int index) const
{
    const Node& node = nodes_[static_cast<std::size_t>(index)];
    switch (node.op) {
    case Op::Constant: return node.value ? "1" : "0";
    case Op::Variable: return node.name;
    case Op::Not:      return "!" + node_text(node.left);
    case Op::And:      return "(" + node_text(node.left) + "&" + node_text(node.right) + ")";
    case Op::Or:       return "(" + node_text(node.left) + "|" + node_text(node.right) + ")";
    case Op::Xor:      return "(" + node_text(node.left) + "^" + node_text(node.right) + ")";
    }
    return "";
}

std::string BoolExpr::to_string() const
{
    return node_text(root_);
}

BoolExpr parse_function(const std::string& text)
{
    return FunctionParser(text).parse();
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

std::vector<bool> truth_table(const BoolExpr& expr, const std::vector<std::string>& pins)
{
    const std::set<std::string> listed(pins.begin(), pins.end());
    if (listed.size() != pins.size())
        throw FunctionError("function \"" + expr.text() + "\": pin list repeats a pin");
    for (const std::string& name : expr.variables()) {
        if (listed.count(name) == 0)
            throw FunctionError("function \"" + expr.text() + "\": pin '" + name + "' is not in the pin list");
    }
    if (pins.size() > max_table_pins)
        throw FunctionError("function \"" + expr.text() + "\": truth table over " +
                            std::to_string(pins.size()) + " pins is too large");

    const std::size_t rows = std::size_t{1} << pins.size();
    std::vector<bool> table(rows);
    std::map<std::string, bool> values;
    for (std::size_t row = 0; row < rows; ++row) {
        for (std::size_t k = 0; k < pins.size(); ++k) values[pins[k]] = (row >> k) & 1U;
        table[row] = expr.eval(values);
    }
    return table;
}

std::vector<unsigned> rows_fewest_high(std::size_t n)
{
    if (n > max_table_pins) throw FunctionError("too many pins to enumerate");
    std::vector<unsigned> order(std::size_t{1} << n);
    for (unsigned k = 0; k < order.size(); ++k) order[k] = k;
    std::stable_sort(order.begin(), order.end(), [](unsigned x, unsigned y) {
        return std::bitset<32>(x).count() < std::bitset<32>(y).count();
    });
    return order;
}

bool same_function(const BoolExpr& a, const BoolExpr& b, const std::map<std::string, bool>& ties)
{
    const std::set<std::string> used_a = a.variables();
    const std::set<std::string> used_b = b.variables();

    std::map<std::string, bool> values;
    for (const auto& [name, level] : ties) {
        if (used_a.count(name))
            throw FunctionError("tie on pin '" + name + "' of \"" + b.text() +
                                "\", which \"" + a.text() + "\" also uses");
        if (used_b.count(name)) values[name] = level;
    }

    std::vector<std::string> free;
    for (const std::string& name : used_a) free.push_back(name);
    for (const std::string& name : used_b) {
        if (used_a.count(name) == 0 && values.count(name) == 0) free.push_back(name);
    }
    if (free.size() > max_table_pins)
        throw FunctionError("functions \"" + a.text() + "\" and \"" + b.text() + "\" use too many pins to compare");

    const std::size_t rows = std::size_t{1} << free.size();
    for (std::size_t row = 0; row < rows; ++row) {
        for (std::size_t k = 0; k < free.size(); ++k) values[free[k]] = (row >> k) & 1U;
        if (a.eval(values) != b.eval(values)) return false;
    }
    return true;
}

}  // namespace tact
