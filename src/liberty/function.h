// ---------------------------------------------------------------------------
// function.h
// Liberty Boolean function parser and truth tables
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace tact {

class FunctionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Precedence from high to low: ! and ', then & * and juxtaposition, then ^,
// then + and |
class BoolExpr {
public:
    BoolExpr();   // constant 0

    // Throws FunctionError when a variable has no value in `values`
    bool eval(const std::map<std::string, bool>& values) const;
    std::set<std::string> variables() const;

    const std::string& text() const { return text_; }
    std::string to_string() const;   // fully parenthesized

private:
    enum class Op { Constant, Variable, Not, And, Or, Xor };

    struct Node {
        Op          op = Op::Constant;
        bool        value = false;
        std::string name;
        int         left = -1;
        int         right = -1;
    };

    bool eval_node(int index, const std::map<std::string, bool>& values) const;
    std::string node_text(int index) const;

    std::vector<Node> nodes_;
    int               root_ = 0;
    std::string       text_;

    friend class FunctionParser;
};

BoolExpr parse_function(const std::string& text);

// Bit k of the row index is the level of pins[k]
std::vector<bool> truth_table(const BoolExpr& expr, const std::vector<std::string>& pins);

// Every assignment of n pins as a row index (bit k is pin k), fewest pins
// high first and by index within that
std::vector<unsigned> rows_fewest_high(std::size_t n);

// Compares a and b over every pin that either uses, with b's extra pins held
// at the levels in `ties`. A tie on a pin that a uses is an error, and a tie
// on a pin that b does not use is ignored.
bool same_function(const BoolExpr& a, const BoolExpr& b, const std::map<std::string, bool>& ties = {});

}  // namespace tact
