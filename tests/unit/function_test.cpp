// ---------------------------------------------------------------------------
// function_test.cpp
// Liberty function parsing, truth tables and matching
// ---------------------------------------------------------------------------
#include "liberty/function.h"

#include <gtest/gtest.h>

#include <string>
#include <vector>

namespace tact {
namespace {

std::vector<bool> table(const std::string& text, const std::vector<std::string>& pins)
{
    return truth_table(parse_function(text), pins);
}

bool same(const std::string& a, const std::string& b, const std::map<std::string, bool>& ties = {})
{
    return same_function(parse_function(a), parse_function(b), ties);
}

std::string error_of(const std::string& text)
{
    try {
        parse_function(text);
    } catch (const FunctionError& error) {
        return error.what();
    }
    ADD_FAILURE() << "\"" << text << "\" was accepted";
    return "";
}

// ---------------------------------------------------------------------------
// Matching across kit spellings
// ---------------------------------------------------------------------------

TEST(Function, NorSpellingsMatch)
{
    EXPECT_TRUE(same("(!A&!B)", "!(A+B)"));
    EXPECT_TRUE(same("!(A+B)", "(!A&!B)"));
    EXPECT_TRUE(same("(!A&!B)", "(A|B)'"));
}

TEST(Function, DifferentFunctionsDiffer)
{
    EXPECT_FALSE(same("!(A&B)", "!(A+B)"));
    EXPECT_FALSE(same("!(A+B)", "!(A&B)"));
    EXPECT_FALSE(same("A", "B"));
    EXPECT_FALSE(same("A&B", "A"));
    EXPECT_FALSE(same("A", "A&B"));
}

TEST(Function, ComplexGateSpellings)
{
    EXPECT_TRUE(same("(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)",
                     "!((A1*A2)+(B1*B2)+C1)"));
    EXPECT_TRUE(same("(D&!SCE) | (SCD&SCE)", "(SCE*SCD)+(!SCE*D)"));
    EXPECT_FALSE(same("(D&!SCE) | (SCD&SCE)", "(SCE*D)+(!SCE*SCD)"));
}

// ---------------------------------------------------------------------------
// Ties on extra pins
// ---------------------------------------------------------------------------

TEST(Function, TiedExtraPin)
{
    EXPECT_TRUE(same("!(A+B)", "!(A+B+C)", {{"C", false}}));
    EXPECT_FALSE(same("!(A+B)", "!(A+B+C)", {{"C", true}}));
    EXPECT_FALSE(same("!(A+B)", "!(A+B+C)"));

    EXPECT_TRUE(same("D", "D&RESET_B", {{"RESET_B", true}}));
    EXPECT_FALSE(same("D", "D&RESET_B", {{"RESET_B", false}}));
}

TEST(Function, TieOnSharedPinIsError)
{
    EXPECT_THROW(same("A&B", "A&B&C", {{"B", true}, {"C", true}}), FunctionError);
}

TEST(Function, TieOnUnusedPinIsIgnored)
{
    EXPECT_TRUE(same("(!A&!B)", "!(A+B)", {{"RESET_B", true}}));
}

// ---------------------------------------------------------------------------
// Syntax and precedence
// ---------------------------------------------------------------------------

TEST(Function, TruthTableBitOrder)
{
    // Row index bit k is pins[k]
    EXPECT_EQ(table("A&!B", {"A", "B"}), (std::vector<bool>{false, true, false, false}));
    EXPECT_EQ(table("A&!B", {"B", "A"}), (std::vector<bool>{false, false, true, false}));
    EXPECT_EQ(table("A", {"A", "B"}), (std::vector<bool>{false, true, false, true}));
}

TEST(Function, AndBindsTighterThanXorAndOr)
{
    EXPECT_EQ(table("A+B&C", {"A", "B", "C"}), table("A+(B&C)", {"A", "B", "C"}));
    EXPECT_NE(table("A+B&C", {"A", "B", "C"}), table("(A+B)&C", {"A", "B", "C"}));
    EXPECT_EQ(table("A^B&C", {"A", "B", "C"}), table("A^(B&C)", {"A", "B", "C"}));
    EXPECT_NE(table("A^B&C", {"A", "B", "C"}), table("(A^B)&C", {"A", "B", "C"}));
}

TEST(Function, XorBindsTighterThanOr)
{
    EXPECT_EQ(table("A+B^C", {"A", "B", "C"}), table("A+(B^C)", {"A", "B", "C"}));
    EXPECT_NE(table("A+B^C", {"A", "B", "C"}), table("(A+B)^C", {"A", "B", "C"}));
    EXPECT_EQ(table("A^B+C", {"A", "B", "C"}), table("(A^B)+C", {"A", "B", "C"}));
}

TEST(Function, NotBindsTightest)
{
    EXPECT_EQ(table("!A&B", {"A", "B"}), (std::vector<bool>{false, false, true, false}));
    EXPECT_EQ(table("A'&B", {"A", "B"}), (std::vector<bool>{false, false, true, false}));
    EXPECT_EQ(table("!!A", {"A"}), (std::vector<bool>{false, true}));
    EXPECT_EQ(table("A''", {"A"}), (std::vector<bool>{false, true}));
}

TEST(Function, JuxtapositionIsAnd)
{
    EXPECT_EQ(table("A B", {"A", "B"}), table("A&B", {"A", "B"}));
    EXPECT_EQ(table("A !B", {"A", "B"}), table("A&!B", {"A", "B"}));
    EXPECT_EQ(table("A (B+C)", {"A", "B", "C"}), table("A&(B|C)", {"A", "B", "C"}));
    EXPECT_EQ(table("A' B", {"A", "B"}), table("!A*B", {"A", "B"}));
    EXPECT_EQ(table("A B + C", {"A", "B", "C"}), table("(A&B)+C", {"A", "B", "C"}));
}

TEST(Function, Constants)
{
    EXPECT_EQ(table("1", {}), std::vector<bool>{true});
    EXPECT_EQ(table("0", {}), std::vector<bool>{false});
    EXPECT_EQ(table("A&1", {"A"}), table("A", {"A"}));
    EXPECT_EQ(table("A+0", {"A"}), table("A", {"A"}));
    EXPECT_EQ(table("A+1", {"A"}), (std::vector<bool>{true, true}));
}

TEST(Function, BracketedPinNames)
{
    const BoolExpr expr = parse_function("D[0] & !D[1]");
    EXPECT_EQ(expr.variables(), (std::set<std::string>{"D[0]", "D[1]"}));
    EXPECT_TRUE(expr.eval({{"D[0]", true}, {"D[1]", false}}));
    EXPECT_FALSE(expr.eval({{"D[0]", true}, {"D[1]", true}}));
}

TEST(Function, VariablesAndText)
{
    const BoolExpr expr = parse_function("(SCE*SCD)+(!SCE*D)");
    EXPECT_EQ(expr.variables(), (std::set<std::string>{"D", "SCD", "SCE"}));
    EXPECT_EQ(expr.text(), "(SCE*SCD)+(!SCE*D)");
    EXPECT_EQ(expr.to_string(), "((SCE&SCD)|(!SCE&D))");
}

// ---------------------------------------------------------------------------
// Bad input
// ---------------------------------------------------------------------------

TEST(Function, UnbalancedParenthesisFails)
{
    const std::string open = error_of("(A&B");
    EXPECT_NE(open.find("\"(A&B\""), std::string::npos) << open;
    EXPECT_NE(open.find("column 1"), std::string::npos) << open;

    const std::string close = error_of("A&B)");
    EXPECT_NE(close.find("column 4"), std::string::npos) << close;

    error_of("((A)");
    error_of("D[0");
}

TEST(Function, EmptyFails)
{
    error_of("");
    error_of("   ");
    error_of("()");
}

TEST(Function, DanglingOperatorFails)
{
    const std::string message = error_of("A&");
    EXPECT_NE(message.find("column 3"), std::string::npos) << message;
    error_of("A+");
    error_of("&A");
    error_of("A &| B");
    error_of("A^");
    error_of("!");
}

TEST(Function, OtherGarbleFails)
{
    error_of("2");
    error_of("A # B");
    error_of("A=B");
    error_of("'A");
}

TEST(Function, MissingValueIsError)
{
    EXPECT_THROW(parse_function("A&B").eval({{"A", true}}), FunctionError);
}

TEST(Function, TruthTableNeedsEveryVariable)
{
    EXPECT_THROW(table("A&B", {"A"}), FunctionError);
    EXPECT_THROW(table("A", {"A", "A"}), FunctionError);
    EXPECT_EQ(table("A", {"A", "UNUSED"}).size(), 4u);
}

TEST(RowsFewestHigh, ThreePinsInOrderOfPinsHigh)
{
    EXPECT_EQ(rows_fewest_high(3), (std::vector<unsigned>{0, 1, 2, 4, 3, 5, 6, 7}));
    EXPECT_EQ(rows_fewest_high(0), (std::vector<unsigned>{0}));
}

TEST(RowsFewestHigh, TooManyPinsFail)
{
    EXPECT_THROW(rows_fewest_high(25), FunctionError);
}

}  // namespace
}  // namespace tact
