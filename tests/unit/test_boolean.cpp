// Boolean evaluator tests
#include <gtest/gtest.h>

#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "measure/boolean.h"

using probecap::measure::BooleanError;
using probecap::measure::BooleanExpression;

namespace {

using Reference = std::function<bool(const std::map<std::string, bool>&)>;

// Compare an expression with a reference over every assignment of its variables
void expect_truth_table(const std::string& text, const std::vector<std::string>& names,
                        const Reference& reference) {
    BooleanExpression expression = BooleanExpression::parse(text);
    for (unsigned code = 0; code < (1U << names.size()); ++code) {
        std::map<std::string, bool> values;
        for (std::size_t k = 0; k < names.size(); ++k)
            values[names[k]] = (code >> k) & 1U;
        EXPECT_EQ(expression.evaluate(values), reference(values)) << text << " code " << code;
    }
}

void expect_rejected(const std::string& text) {
    EXPECT_THROW(BooleanExpression::parse(text), BooleanError) << "\"" << text << "\"";
}

}  // namespace

TEST(Boolean, KitFunctions) {
    expect_truth_table("(!A)", {"A"}, [](auto& v) { return !v.at("A"); });
    expect_truth_table("!((A&B)&C)", {"A", "B", "C"},
                       [](auto& v) { return !(v.at("A") && v.at("B") && v.at("C")); });
    expect_truth_table("(!A) | (!B) | (!C)", {"A", "B", "C"},
                       [](auto& v) { return !(v.at("A") && v.at("B") && v.at("C")); });
    expect_truth_table("(!A1&!B1) | (!A2&!B1)", {"A1", "A2", "B1"},
                       [](auto& v) { return !v.at("B1") && !(v.at("A1") && v.at("A2")); });
    expect_truth_table("(A&!S)|(B&S)", {"A", "B", "S"},
                       [](auto& v) { return v.at("S") ? v.at("B") : v.at("A"); });
    expect_truth_table("(A&!B) | (!A&B)", {"A", "B"},
                       [](auto& v) { return v.at("A") != v.at("B"); });
    expect_truth_table("(CLK*M0)", {"CLK", "M0"},
                       [](auto& v) { return v.at("CLK") && v.at("M0"); });
    expect_truth_table("!VPWR + VGND", {"VPWR", "VGND"},
                       [](auto& v) { return !v.at("VPWR") || v.at("VGND"); });
}

TEST(Boolean, PostfixNot) {
    expect_truth_table("A'", {"A"}, [](auto& v) { return !v.at("A"); });
    expect_truth_table("A''", {"A"}, [](auto& v) { return v.at("A"); });
    expect_truth_table("(A&B)'", {"A", "B"}, [](auto& v) { return !(v.at("A") && v.at("B")); });
    expect_truth_table("A'B", {"A", "B"}, [](auto& v) { return !v.at("A") && v.at("B"); });
}

TEST(Boolean, JuxtapositionIsAnd) {
    expect_truth_table("A B", {"A", "B"}, [](auto& v) { return v.at("A") && v.at("B"); });
    expect_truth_table("A (B+C)", {"A", "B", "C"},
                       [](auto& v) { return v.at("A") && (v.at("B") || v.at("C")); });
    expect_truth_table("A !B", {"A", "B"}, [](auto& v) { return v.at("A") && !v.at("B"); });
}

TEST(Boolean, Precedence) {
    expect_truth_table("A|B&C", {"A", "B", "C"},
                       [](auto& v) { return v.at("A") || (v.at("B") && v.at("C")); });
    expect_truth_table("A&B|C", {"A", "B", "C"},
                       [](auto& v) { return (v.at("A") && v.at("B")) || v.at("C"); });
    expect_truth_table("A^B&C", {"A", "B", "C"},
                       [](auto& v) { return v.at("A") != (v.at("B") && v.at("C")); });
    expect_truth_table("A|B^C", {"A", "B", "C"},
                       [](auto& v) { return v.at("A") || (v.at("B") != v.at("C")); });
    expect_truth_table("A^B|C", {"A", "B", "C"},
                       [](auto& v) { return (v.at("A") != v.at("B")) || v.at("C"); });
    expect_truth_table("!A&B", {"A", "B"}, [](auto& v) { return !v.at("A") && v.at("B"); });
    expect_truth_table("!A|B", {"A", "B"}, [](auto& v) { return !v.at("A") || v.at("B"); });
}

TEST(Boolean, Constants) {
    EXPECT_TRUE(BooleanExpression::parse("1").evaluate({}));
    EXPECT_FALSE(BooleanExpression::parse("0").evaluate({}));
    EXPECT_FALSE(BooleanExpression::parse("!1").evaluate({}));
    expect_truth_table("A&1", {"A"}, [](auto& v) { return v.at("A"); });
    expect_truth_table("A|0", {"A"}, [](auto& v) { return v.at("A"); });
    expect_truth_table("A|1", {"A"}, [](auto&) { return true; });
}

TEST(Boolean, VariablesAndText) {
    BooleanExpression expression = BooleanExpression::parse("(A1&!B1_N) | (A2&!B1_N)");
    EXPECT_EQ(expression.variables(), (std::set<std::string>{"A1", "A2", "B1_N"}));
    EXPECT_EQ(expression.text(), "(A1&!B1_N) | (A2&!B1_N)");
    EXPECT_TRUE(BooleanExpression::parse("1").variables().empty());
}

TEST(Boolean, MalformedTextThrows) {
    expect_rejected("");
    expect_rejected("   ");
    expect_rejected("(A");
    expect_rejected("((A&B)");
    expect_rejected("A)");
    expect_rejected("()");
    expect_rejected("A&");
    expect_rejected("&A");
    expect_rejected("A||B");
    expect_rejected("A^");
    expect_rejected("!");
    expect_rejected("'A");
    expect_rejected("A&(B|)");
    expect_rejected("A#B");
    expect_rejected("A-B");
    expect_rejected("2");
    expect_rejected("10");
    expect_rejected("1A");
}

TEST(Boolean, ErrorNamesTheCharacter) {
    try {
        BooleanExpression::parse("A$B");
        FAIL() << "A$B was accepted";
    } catch (const BooleanError& error) {
        EXPECT_NE(std::string(error.what()).find("'$'"), std::string::npos) << error.what();
    }
}

TEST(Boolean, UnboundVariableThrows) {
    BooleanExpression expression = BooleanExpression::parse("A&B");
    EXPECT_THROW(expression.evaluate({{"A", true}}), BooleanError);

    // A=0 decides the result, and B must still be reported
    EXPECT_THROW(expression.evaluate({{"A", false}}), BooleanError);
    EXPECT_THROW(BooleanExpression::parse("A|B").evaluate({{"A", true}}), BooleanError);

    // Names are case-sensitive
    EXPECT_THROW(expression.evaluate({{"a", true}, {"b", true}}), BooleanError);
}

TEST(Boolean, UnparsedExpressionThrows) {
    BooleanExpression expression;
    EXPECT_THROW(expression.evaluate({}), BooleanError);
}
