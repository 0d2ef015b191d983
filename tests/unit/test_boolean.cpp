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

// Compare an expression with a truth table written as a string of 0 and 1, one
// character per row, the first name being the most significant bit of the row number
void expect_table(const std::string& text, const std::vector<std::string>& names,
                  const std::string& table) {
    ASSERT_EQ(table.size(), std::size_t{1} << names.size()) << text;
    BooleanExpression expression = BooleanExpression::parse(text);
    for (std::size_t row = 0; row < table.size(); ++row) {
        std::map<std::string, bool> values;
        for (std::size_t k = 0; k < names.size(); ++k)
            values[names[k]] = (row >> (names.size() - 1 - k)) & 1U;
        EXPECT_EQ(expression.evaluate(values), table[row] == '1') << text << " row " << row;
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

// Rows run ABC = 000, 001, ... 111. Each table was worked out by hand from the
// grouping named beside it.
TEST(Boolean, BinaryOperatorPairs) {
    const std::vector<std::string> abc = {"A", "B", "C"};

    // or with explicit and
    expect_table("A|B&C", abc, "00011111");  // A|(B&C)
    expect_table("A&B|C", abc, "01010111");  // (A&B)|C
    expect_table("A+B*C", abc, "00011111");
    expect_table("A*B+C", abc, "01010111");
    expect_table("A|B*C", abc, "00011111");
    expect_table("A&B+C", abc, "01010111");

    // or with xor
    expect_table("A|B^C", abc, "01101111");  // A|(B^C)
    expect_table("A^B|C", abc, "01111101");  // (A^B)|C
    expect_table("A+B^C", abc, "01101111");
    expect_table("A^B+C", abc, "01111101");

    // or with implicit and
    expect_table("A|B C", abc, "00011111");  // A|(B C)
    expect_table("A B|C", abc, "01010111");  // (A B)|C
    expect_table("A+B C", abc, "00011111");
    expect_table("A B+C", abc, "01010111");

    // explicit and with xor
    expect_table("A^B&C", abc, "00010100");  // (A^B)&C
    expect_table("A&B^C", abc, "00000110");  // A&(B^C)
    expect_table("A^B*C", abc, "00010100");
    expect_table("A*B^C", abc, "00000110");

    // xor with implicit and
    expect_table("A B^C", abc, "01010110");  // (A B)^C
    expect_table("A^B C", abc, "00011110");  // A^(B C)
    expect_table("A ^ B C", abc, "00011110");
    expect_table("A B ^ C", abc, "01010110");
    expect_table("A!B^C", abc, "01011001");  // (A !B)^C

    // explicit with implicit and
    expect_table("A&B C", abc, "00000001");
    expect_table("A B&C", abc, "00000001");
    expect_table("A*B C", abc, "00000001");
    expect_table("A B*C", abc, "00000001");

    // operators of one level
    expect_table("A|B+C", abc, "01111111");
    expect_table("A&B*C", abc, "00000001");
    expect_table("A^B^C", abc, "01101001");
    expect_table("A B C", abc, "00000001");
}

// Rows run AB = 00, 01, 10, 11
TEST(Boolean, NotWithEachOperator) {
    const std::vector<std::string> ab = {"A", "B"};
    expect_table("!A&B", ab, "0100");  // (!A)&B
    expect_table("A&!B", ab, "0010");
    expect_table("!A|B", ab, "1101");  // (!A)|B
    expect_table("A|!B", ab, "1011");
    expect_table("!A^B", ab, "1001");
    expect_table("A^!B", ab, "1001");
    expect_table("!A B", ab, "0100");
    expect_table("A !B", ab, "0010");
    expect_table("A'&B", ab, "0100");
    expect_table("A&B'", ab, "0010");
    expect_table("A'|B", ab, "1101");
    expect_table("A|B'", ab, "1011");
    expect_table("A'^B", ab, "1001");
    expect_table("A^B'", ab, "1001");
    expect_table("A' B", ab, "0100");
    expect_table("A B'", ab, "0010");
}

// Rows run ABCD = 0000 ... 1111
TEST(Boolean, MixedChains) {
    const std::vector<std::string> abcd = {"A", "B", "C", "D"};
    expect_table("A|B&C^D", abcd, "0000011011111111");    // A|(B&(C^D))
    expect_table("A^B&C|D", abcd, "0101011101110101");    // ((A^B)&C)|D
    expect_table("A^B C|D", abcd, "0101011111111101");    // (A^(B C))|D
    expect_table("A B^C&D", abcd, "0001000100010100");    // ((A B)^C)&D
}

TEST(Boolean, ParenthesesOverride) {
    const std::vector<std::string> abc = {"A", "B", "C"};
    expect_table("(A|B)&C", abc, "00010101");
    expect_table("A&(B|C)", abc, "00000111");
    expect_table("A^(B&C)", abc, "00011110");
    expect_table("(A&B)^C", abc, "01010110");
    expect_table("A (B^C)", abc, "00000110");
    expect_table("(A^B) C", abc, "00010100");
}

// Output functions of sky130_fd_sc_hd__xor3_1 and __a2bb2o_1 (tt_025C_1v80 Liberty)
// and of sg13g2_xnor2_1 (ihp-sg13g2 typ_1p20V_25C Liberty), with hand-written tables.
// No kit Liberty on this machine mixes ^ with an AND.
TEST(Boolean, KitFunctionTables) {
    expect_table("(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)", {"A", "B", "C"}, "01101001");
    expect_table("(B1&B2) | (!A1_N&!A2_N)", {"A1_N", "A2_N", "B1", "B2"}, "1111000100010001");
    expect_table("!(A^B)", {"A", "B"}, "1001");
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
