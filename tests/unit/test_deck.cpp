// Deck template tests
#include "spice/deck.h"

#include <gtest/gtest.h>


using probecap::spice::DeckError;
using probecap::spice::expand_template;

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
