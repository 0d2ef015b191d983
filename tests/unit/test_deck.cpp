// Deck template tests
#include "spice/deck.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <limits>
#include <random>

using probecap::spice::DeckError;
using probecap::spice::expand_template;
using probecap::spice::spice_number;

namespace {

// Expect a DeckError whose message contains every given word
template <typename Call>
void expect_deck_error(Call call, std::initializer_list<const char*> words) {
    try {
        call();
        ADD_FAILURE() << "no DeckError thrown";
    } catch (const DeckError& error) {
        std::string message = error.what();
        for (const char* word : words) EXPECT_NE(message.find(word), std::string::npos) << message;
    }
}

}  // namespace

TEST(Deck, ExpandsEveryPlaceholder) {
    std::string text = "vdd vdd 0 {{VDD}}\nvin in 0 pwl(0 0 {{T_RISE}} {{VDD}})\n";
    std::string deck = expand_template(text, {{"VDD", "1.8"}, {"T_RISE", "1e-10"}});
    EXPECT_EQ(deck, "vdd vdd 0 1.8\nvin in 0 pwl(0 0 1e-10 1.8)\n");
}

TEST(Deck, LeavesPlainTextAlone) {
    std::string text = "* no placeholders, only {param} braces\nr1 a b {rval}\n";
    EXPECT_EQ(expand_template(text, {}), text);
}

TEST(Deck, DoesNotRescanValues) {
    EXPECT_EQ(expand_template("x {{A}} y", {{"A", "{{B}}"}}), "x {{B}} y");
}

TEST(Deck, PlaceholderWithoutValueThrows) {
    expect_deck_error([] { expand_template("v1 a 0 {{VDD}} {{VSS}}", {{"VDD", "1.8"}}); }, {"VSS"});
}

TEST(Deck, UnusedValueThrows) {
    expect_deck_error([] { expand_template("v1 a 0 {{VDD}}", {{"VDD", "1.8"}, {"TEMP", "25"}}); }, {"TEMP"});
}

TEST(Deck, MalformedPlaceholderThrows) {
    expect_deck_error([] { expand_template("v1 a 0 {{vdd}}", {}); }, {"{{vdd"});
    expect_deck_error([] { expand_template("v1 a 0 {{VDD}", {{"VDD", "1"}}); }, {"{{VDD"});
    expect_deck_error([] { expand_template("v1 a 0 {{}}", {}); }, {"placeholder"});
}

TEST(Deck, NumbersUseShortestRoundTripForm) {
    EXPECT_EQ(spice_number(1.8), "1.8");
    EXPECT_EQ(spice_number(2.0412415e-10), "2.0412415e-10");
    EXPECT_EQ(spice_number(0.1 + 0.2), "0.30000000000000004");
    EXPECT_EQ(spice_number(-3.3), "-3.3");
    EXPECT_EQ(spice_number(25), "25");
    EXPECT_EQ(spice_number(0), "0");
    EXPECT_EQ(spice_number(1e-15), "1e-15");
}

TEST(Deck, NumbersReadBackExactly) {
    std::mt19937_64 generator(7);
    std::uniform_real_distribution<double> mantissa(-10.0, 10.0);
    std::uniform_int_distribution<int> exponent(-18, 6);
    for (int i = 0; i < 2000; ++i) {
        double value = mantissa(generator) * std::pow(10.0, exponent(generator));
        std::string text = spice_number(value);
        EXPECT_EQ(std::strtod(text.c_str(), nullptr), value) << text;
        EXPECT_EQ(text.find_first_of(", "), std::string::npos) << text;
    }
}

TEST(Deck, NonFiniteNumberThrows) {
    expect_deck_error([] { spice_number(std::numeric_limits<double>::quiet_NaN()); }, {"finite"});
    expect_deck_error([] { spice_number(std::numeric_limits<double>::infinity()); }, {"finite"});
}
