// Direct-run check tests
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "app/config.h"
#include "paths.h"
#include "check/compare.h"
#include "check/conditions.h"
#include "check/direct.h"
#include "check/liberty.h"
#include "check/measures.h"
#include "check/report.h"
#include "check/written.h"

using namespace probecap::check;
using probecap::test::source_path;

namespace fs = std::filesystem;

namespace {

const Bound spec_bound{5.0, 0.05};

const liberty::Group& written_library() {
    static const liberty::Group library = liberty::read(source_path("tests/cases/direct/written.lib"));
    return library;
}

const liberty::Group* written_cell(const std::string& name) {
    return written_library().child("cell", "nokit__" + name);
}

CellConditions nand2_conditions() {
    return parse_conditions("[nand2_1]\nA = [{ B = 1 }]\nB = [{ A = 1 }]\n", "nand2.toml").at("nand2_1");
}

std::map<std::string, WrittenPin> read_cell(const std::string& name, const CellConditions& conditions,
                                            std::vector<MissingValue>& missing) {
    return read_written_cell(written_cell(name), name, conditions, 1000.0, missing);
}

// Log lines as ngspice prints them for one instance and edge
std::string edge_log(int index, const std::string& edge, double charge) {
    const std::string prefix = "c" + std::to_string(index) + "_" + edge;
    return prefix + "_t1          =  2.300000e-10\n" + prefix + "_t2          =  3.200000e-10\n" + prefix +
           "_q           =  " + std::to_string(charge) + "e-15 from=  2.30000e-10 to=  3.20000e-10\n";
}

// Deck shape of two conditions, each measured by a rising and a falling instance
DirectDeck two_condition_deck() {
    DirectDeck deck;
    deck.conditions = nand2_conditions().conditions;
    deck.instances = {{0, true, false, 2e-10, 0}, {0, false, true, 0, 2e-10},
                      {1, true, false, 2e-10, 0}, {1, false, true, 0, 2e-10}};
    deck.supply = 1.8;
    deck.rise_levels = {0.36, 1.44};  // 20 % to 80 % of 1.8 V
    deck.fall_levels = {0.54, 1.26};  // 30 % to 70 %
    return deck;
}

// Deck shape of one storage condition with Q probed at both edges
DirectDeck flop_deck(bool high_at_fall) {
    DirectDeck deck;
    Condition condition;
    condition.pin = "CLK";
    condition.side = {{"D", high_at_fall}};
    condition.waves = {{"RESET_B", SideWave::release}};
    condition.outputs = {{"Q", {false, high_at_fall}}};
    deck.conditions = {condition};
    deck.instances = {{0, true, true, 1.5e-9, 5e-9}};
    deck.probes = {{0, "Q", true, false}, {0, "Q", false, high_at_fall}};
    deck.supply = 1.8;
    deck.rise_levels = {0.36, 1.44};
    deck.fall_levels = {0.36, 1.44};
    return deck;
}

}  // namespace

// Bound and comparison

TEST(DirectCompare, PercentBranchJustInsideAndJustPast) {
    std::cout << "direct: 5 % branch at 4 fF" << std::endl;
    EXPECT_TRUE(compare_value(4.199, 4.0, spec_bound).pass);
    EXPECT_FALSE(compare_value(4.201, 4.0, spec_bound).pass);
    EXPECT_TRUE(compare_value(3.801, 4.0, spec_bound).pass);
    EXPECT_FALSE(compare_value(3.799, 4.0, spec_bound).pass);

    const Comparison result = compare_value(4.1, 4.0, spec_bound);
    EXPECT_NEAR(result.error, 0.1, 1e-12);
    EXPECT_NEAR(result.error_percent, 2.5, 1e-9);
    EXPECT_NEAR(result.bound, 0.2, 1e-12);
    EXPECT_NEAR(result.margin, 0.1, 1e-12);
}

TEST(DirectCompare, FemtofaradBranchJustInsideAndJustPast) {
    std::cout << "direct: 0.05 fF branch at 0.5 fF" << std::endl;
    EXPECT_TRUE(compare_value(0.549, 0.5, spec_bound).pass);
    EXPECT_FALSE(compare_value(0.551, 0.5, spec_bound).pass);
    EXPECT_TRUE(compare_value(0.451, 0.5, spec_bound).pass);
    EXPECT_FALSE(compare_value(0.449, 0.5, spec_bound).pass);

    const Comparison result = compare_value(0.56, 0.5, spec_bound);
    EXPECT_NEAR(result.bound, 0.05, 1e-12);
    EXPECT_NEAR(result.margin, -0.01, 1e-12);
    EXPECT_NEAR(result.error_percent, 12.0, 1e-9);
}

TEST(DirectCompare, NonFiniteValueThrows) {
    EXPECT_THROW(compare_value(NAN, 1.0, spec_bound), CheckError);
    EXPECT_THROW(compare_value(1.0, INFINITY, spec_bound), CheckError);
}

TEST(DirectCompare, WorstIsLargestErrorOverBoundInBothOrders) {
    std::cout << "direct: worst comparison in both orders" << std::endl;

    // 0.1 fF of a 0.2 fF bound against 0.04 fF of a 0.05 fF bound
    const Comparison larger_error = compare_value(4.1, 4.0, spec_bound);
    const Comparison thinner_margin = compare_value(0.54, 0.5, spec_bound);
    EXPECT_EQ(worst_comparison({larger_error, thinner_margin}), 1u);
    EXPECT_EQ(worst_comparison({thinner_margin, larger_error}), 0u);

    const Comparison small = compare_value(4.01, 4.0, spec_bound);
    const Comparison large = compare_value(3.85, 4.0, spec_bound);
    EXPECT_EQ(worst_comparison({small, large}), 1u);
    EXPECT_EQ(worst_comparison({large, small}), 0u);
}

TEST(DirectCompare, WorstOfNothingThrows) {
    EXPECT_THROW(worst_comparison({}), CheckError);
}

TEST(DirectBound, ReadsTheSpecification) {
    const Bound bound = read_bound(source_path("config/spec.toml"));
    EXPECT_DOUBLE_EQ(bound.percent, 5.0);
    EXPECT_DOUBLE_EQ(bound.femtofarads, 0.05);
}

TEST(DirectBound, MissingOrGarbledKeyThrows) {
    EXPECT_THROW(parse_bound("[capacitance]\ndirect_bound_pct = 5.0\n", "spec.toml"), CheckError);
    EXPECT_THROW(parse_bound("[capacitance]\ndirect_bound_ff = 0.05\n", "spec.toml"), CheckError);
    EXPECT_THROW(parse_bound("[capacitance]\ndirect_bound_pct = \"5\"\ndirect_bound_ff = 0.05\n", "spec.toml"),
                 CheckError);
    EXPECT_THROW(parse_bound("[capacitance]\ndirect_bound_pct = -1.0\ndirect_bound_ff = 0.05\n", "spec.toml"),
                 CheckError);
    EXPECT_THROW(parse_bound("[capacitance\n", "spec.toml"), CheckError);
    EXPECT_THROW(read_bound(source_path("tests/cases/direct/absent.toml")), std::exception);
}

// Conditions

TEST(DirectConditions, ProjectFileParses) {
    std::cout << "direct: check/conditions.toml" << std::endl;
    const auto cells = read_conditions(source_path("check/conditions.toml"));

    // one entry for every cell of the flow
    const auto config = probecap::app::load_config(source_path("config/probecap.toml"));
    ASSERT_EQ(cells.size(), config.cells.size());
    for (const auto& cell : config.cells) EXPECT_EQ(cells.count(cell), 1u) << cell;

    const CellConditions& nand3 = cells.at("nand3_2");
    EXPECT_EQ(nand3.inputs, (std::vector<std::string>{"A", "B", "C"}));
    ASSERT_EQ(nand3.conditions.size(), 3u);
    EXPECT_EQ(nand3.conditions[0].label(), "A B=1 C=1");

    EXPECT_EQ(cells.at("inv_2").conditions.size(), 1u);
    EXPECT_TRUE(cells.at("inv_2").conditions[0].side.empty());

    // Every input where some side value blocks the pin has one entry per sensitising value
    std::size_t b1_count = 0;
    for (const auto& condition : cells.at("a21oi_2").conditions) b1_count += condition.pin == "B1" ? 1 : 0;
    EXPECT_EQ(b1_count, 3u);
    EXPECT_EQ(cells.at("mux2i_1").conditions.size(), 6u);
    EXPECT_EQ(cells.at("xor2_1").conditions.size(), 4u);
    EXPECT_TRUE(cells.at("xor2_1").three_state.empty());

    // Only the flop sets a stored state
    for (const auto& [cell, entry] : cells)
        for (const auto& condition : entry.conditions)
            EXPECT_EQ(condition.sets_state(), cell == "dfrtp_1") << cell << " " << condition.label();
}

TEST(DirectConditions, ThreeStateOutputAndSideWaveforms) {
    std::cout << "direct: ebufn_4 and dfrtp_1 conditions" << std::endl;
    const auto cells = read_conditions(source_path("check/conditions.toml"));

    // Z comes after the inputs and gives both of them
    const CellConditions& ebufn = cells.at("ebufn_4");
    EXPECT_EQ(ebufn.inputs, (std::vector<std::string>{"A", "TE_B"}));
    EXPECT_EQ(ebufn.three_state, (std::vector<std::string>{"Z"}));
    std::vector<std::string> labels;
    for (const auto& condition : ebufn.conditions) labels.push_back(condition.label());
    EXPECT_EQ(labels, (std::vector<std::string>{"A TE_B=1", "TE_B A=0", "TE_B A=1", "Z A=0 TE_B=1", "Z A=1 TE_B=1"}));

    const CellConditions& flop = cells.at("dfrtp_1");
    EXPECT_EQ(flop.inputs, (std::vector<std::string>{"CLK", "D", "RESET_B"}));
    EXPECT_TRUE(flop.three_state.empty());
    labels.clear();
    for (const auto& condition : flop.conditions) labels.push_back(condition.label());
    EXPECT_EQ(labels, (std::vector<std::string>{"CLK D=0 RESET_B=release", "CLK D=1 RESET_B=release",
                                                "D CLK=0 RESET_B=release", "D CLK=1 RESET_B=release",
                                                "RESET_B CLK=0 D=0", "RESET_B CLK=pulse D=1"}));
    EXPECT_EQ(flop.conditions[5].waves.at("CLK"), SideWave::pulse);
    EXPECT_TRUE(flop.conditions[5].side.at("D"));
    EXPECT_EQ(flop.conditions[0].waves.at("RESET_B"), SideWave::release);
}

TEST(DirectConditions, StoredLevelsOfTheFlop) {
    std::cout << "direct: expected Q of each dfrtp_1 edge" << std::endl;
    const auto flop = read_conditions(source_path("check/conditions.toml")).at("dfrtp_1");
    ASSERT_EQ(flop.conditions.size(), 6u);

    // Q is 0 after the release, and 1 only where a clock edge or pulse loads D = 1
    const std::vector<std::pair<bool, bool>> expected = {{false, false}, {false, true},  {false, false},
                                                         {false, false}, {false, false}, {false, true}};
    for (std::size_t index = 0; index < expected.size(); ++index) {
        const Condition& condition = flop.conditions[index];
        ASSERT_EQ(condition.outputs.count("Q"), 1u) << condition.label();
        EXPECT_EQ(condition.outputs.at("Q").at_rise, expected[index].first) << condition.label();
        EXPECT_EQ(condition.outputs.at("Q").at_fall, expected[index].second) << condition.label();
    }
}

TEST(DirectConditions, GarbledWaveformOrThreeStateThrows) {
    std::cout << "direct: garbled waveforms, stored levels and three-state tables" << std::endl;
    const std::string stored = ", Q = { rise = 0, fall = 0 }";
    const std::string flop_tail = "D = [{ CLK = 0, R = 1 }]\nR = [{ CLK = 0, D = 0 }]\n";
    const std::vector<std::string> garbled = {
        "[dff]\nCLK = [{ D = 0, R = \"relase\"" + stored + " }]\n" + flop_tail,   // misspelt
        "[dff]\nCLK = [{ D = 0, R = \"Release\"" + stored + " }]\n" + flop_tail,  // case
        "[dff]\nCLK = [{ D = 0, R = \"\"" + stored + " }]\n" + flop_tail,         // empty
        "[dff]\nCLK = [{ D = 0, R = { wave = \"pulse\" }" + stored + " }]\n" + flop_tail,  // table
        "[dff]\nCLK = [{ D = 0, R = 0.5" + stored + " }]\n" + flop_tail,           // float level
        "[dff]\nCLK = [{ D = 0, R = \"pulse\"" + stored + " }, { D = 0, R = \"pulse\"" + stored + " }]\n" +
            flop_tail,                                                               // repeated
        "[dff]\nCLK = [{ D = 0, R = \"release\" }]\n" + flop_tail,                   // no stored level
        "[dff]\nCLK = [{ D = 0, R = \"release\", Q = { rise = 0 } }]\n" + flop_tail,             // no fall
        "[dff]\nCLK = [{ D = 0, R = \"release\", Q = { rise = 0, fall = 2 } }]\n" + flop_tail,   // level
        "[dff]\nCLK = [{ D = 0, R = \"release\", Q = { rise = 0, fall = 0, hold = 1 } }]\n" + flop_tail,
        "[dff]\nCLK = [{ D = 0, R = \"release\", CLK = { rise = 0, fall = 0 } }]\n" + flop_tail,  // the pin
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\nthree_state = 1\n",                       // not a table
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\n",                   // empty
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\nY = [{ E = 1 }]\n",  // A left open
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\nY = [{ A = 0, E = 1, Y = 1 }]\n",  // itself
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\nY = []\n",       // no condition
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\nA = [{ E = 1 }]\n",  // also an input
        "[buf.three_state]\nY = [{}]\n",                                                    // no input
    };
    for (const auto& text : garbled) EXPECT_THROW(parse_conditions(text, "garbled.toml"), CheckError) << text;

    // The same file with the waveform spelt right and the stored level given
    const auto cells =
        parse_conditions("[dff]\nCLK = [{ D = 0, R = \"release\"" + stored + " }]\n" + flop_tail, "dff.toml");
    EXPECT_TRUE(cells.at("dff").conditions[0].sets_state());
    EXPECT_FALSE(cells.at("dff").conditions[1].sets_state());
}

TEST(DirectConditions, GarbledFileThrows) {
    std::cout << "direct: garbled conditions" << std::endl;
    const std::vector<std::string> garbled = {
        "[nand2_1\nA = [{ B = 1 }]\n",                       // TOML syntax
        "[nand2_1]\nA = [{ B = 2 }]\nB = [{ A = 1 }]\n",      // level
        "[nand2_1]\nA = [{ B = \"1\" }]\nB = [{ A = 1 }]\n",  // string level
        "[nand2_1]\nA = [{ C = 1 }]\nB = [{ A = 1 }]\n",      // unknown side pin
        "[nand2_1]\nA = [{ A = 1 }]\nB = [{ A = 1 }]\n",      // the pin itself
        "[nand2_1]\nA = [{}]\nB = [{ A = 1 }]\n",             // side pin left open
        "[nand2_1]\nA = []\nB = [{ A = 1 }]\n",               // no condition
        "[nand2_1]\nA = [1]\nB = [{ A = 1 }]\n",              // not a table
        "[nand2_1]\nA = [{ B = 1 }, { B = 1 }]\nB = [{ A = 1 }]\n",  // repeated
        "nand2_1 = 1\n",                                     // not a table of pins
        "# nothing\n",                                       // no cell
    };
    for (const auto& text : garbled) EXPECT_THROW(parse_conditions(text, "garbled.toml"), CheckError) << text;
    EXPECT_THROW(read_conditions(source_path("tests/cases/direct/absent.toml")), std::exception);
}

// Written values

TEST(DirectWritten, ReadsInputPinsInFemtofarads) {
    EXPECT_DOUBLE_EQ(load_unit_femtofarads(written_library()), 1000.0);
    std::vector<MissingValue> missing;
    const auto pins = read_cell("nand2_1", nand2_conditions(), missing);
    EXPECT_TRUE(missing.empty());
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_NEAR(*pins.at("A").rise, 2.1, 1e-12);
    EXPECT_NEAR(*pins.at("A").fall, 1.9, 1e-12);
    EXPECT_NEAR(*pins.at("B").rise, 2.6, 1e-12);
    EXPECT_FALSE(pins.count("Y"));

    EXPECT_DOUBLE_EQ(load_unit_femtofarads(liberty::read(source_path("tests/cases/direct/ff_unit.lib"))), 1.0);
}

TEST(DirectWritten, LibraryWithoutOneCellFailsByName) {
    std::cout << "direct: written library without inv_1" << std::endl;
    const auto conditions = parse_conditions(
        "[nand2_1]\nA = [{ B = 1 }]\nB = [{ A = 1 }]\n[inv_1]\nA = [{}]\n", "two_cells.toml");
    const WrittenLibrary written =
        read_written_library(written_library(), "nokit", {"nand2_1", "inv_1"}, conditions);

    // four values of nand2_1 found, both edges of inv_1 A missing by name
    EXPECT_EQ(written.expected, 6u);
    EXPECT_EQ(written.found, 4u);
    ASSERT_EQ(written.missing.size(), 2u);
    const MissingRow row{"nokit", "tt_025C_1v80", written.missing[0]};
    EXPECT_EQ(describe(row), "nokit tt_025C_1v80 inv_1 A rise: cell not in the written library");
    EXPECT_EQ(written.missing[1].edge, "fall");

    // the check fails on a missing value even when every compared value passes
    CheckResults results;
    results.rows.push_back({"nokit", "tt_025C_1v80", "nand2_1", "A", "rise", compare_value(2.1, 2.1, spec_bound)});
    EXPECT_TRUE(results.passed());
    results.missing.push_back(row);
    EXPECT_FALSE(results.passed());

    // a cell without conditions is refused
    EXPECT_THROW(read_written_library(written_library(), "nokit", {"nand2_1", "xor2_1"}, conditions), CheckError);
}

TEST(DirectWritten, MissingPinOrEdgeFailsByName) {
    std::cout << "direct: written cell without pin B or a fall value" << std::endl;
    std::vector<MissingValue> missing;
    const auto pins = read_cell("missing_pin", nand2_conditions(), missing);
    EXPECT_EQ(pins.size(), 1u);
    ASSERT_EQ(missing.size(), 2u);
    EXPECT_EQ(missing[0].pin, "B");
    EXPECT_EQ(missing[0].edge, "rise");
    EXPECT_EQ(missing[1].edge, "fall");

    missing.clear();
    const CellConditions inverter = parse_conditions("[inv_1]\nA = [{}]\n", "inv.toml").at("inv_1");
    const auto no_fall = read_cell("no_fall", inverter, missing);
    ASSERT_EQ(missing.size(), 1u);
    EXPECT_EQ(missing[0].edge, "fall");
    EXPECT_EQ(missing[0].reason, "no fall_capacitance");
    EXPECT_TRUE(no_fall.at("A").rise.has_value());
}

TEST(DirectWritten, WrittenPinWithoutConditionFails) {
    std::vector<MissingValue> missing;
    const CellConditions inverter = parse_conditions("[inv_1]\nA = [{}]\n", "inv.toml").at("inv_1");
    EXPECT_THROW(read_cell("nand2_1", inverter, missing), CheckError);
}

TEST(DirectWritten, ThreeStateOutputIsReadAndNeedsConditions) {
    std::cout << "direct: written three-state output" << std::endl;
    const std::string inputs_only = "[ebufn_1]\nA = [{ TE_B = 1 }]\nTE_B = [{ A = 0 }]\n";
    const std::string with_output = inputs_only + "[ebufn_1.three_state]\nZ = [{ A = 0, TE_B = 1 }]\n";
    std::vector<MissingValue> missing;
    const auto pins = read_cell("ebufn_1", parse_conditions(with_output, "ebufn.toml").at("ebufn_1"), missing);
    EXPECT_TRUE(missing.empty());
    ASSERT_EQ(pins.size(), 3u);
    EXPECT_NEAR(*pins.at("Z").rise, 4.1, 1e-12);
    EXPECT_NEAR(*pins.at("Z").fall, 4.4, 1e-12);
    EXPECT_THROW(read_cell("ebufn_1", parse_conditions(inputs_only, "ebufn.toml").at("ebufn_1"), missing),
                 CheckError);

    // Y of nand2_1 is a plain output, so conditions for it as a three-state pin find nothing
    const std::string nand2_output =
        "[nand2_1]\nA = [{ B = 1 }]\nB = [{ A = 1 }]\n[nand2_1.three_state]\nY = [{ A = 1, B = 1 }]\n";
    missing.clear();
    read_cell("nand2_1", parse_conditions(nand2_output, "nand2.toml").at("nand2_1"), missing);
    ASSERT_EQ(missing.size(), 2u);
    EXPECT_EQ(missing[0].pin, "Y");
    EXPECT_EQ(missing[0].reason, "pin is not an input or three-state output");

    missing.clear();
    const std::string short_output = "[three_state_no_rise]\nA = [{}]\n[three_state_no_rise.three_state]\nZ = [{ A = 0 }]\n";
    read_cell("three_state_no_rise", parse_conditions(short_output, "z.toml").at("three_state_no_rise"), missing);
    ASSERT_EQ(missing.size(), 1u);
    EXPECT_EQ(missing[0].pin, "Z");
    EXPECT_EQ(missing[0].edge, "rise");
}

TEST(DirectWritten, GarbledValueOrDirectionFails) {
    std::cout << "direct: garbled written values" << std::endl;
    const CellConditions inverter = parse_conditions("[inv_1]\nA = [{}]\n", "inv.toml").at("inv_1");
    std::vector<MissingValue> missing;
    EXPECT_THROW(read_cell("garbled", inverter, missing), CheckError);
    EXPECT_THROW(read_cell("no_direction", inverter, missing), CheckError);
}

TEST(DirectWritten, MissingOrGarbledLoadUnitFails) {
    std::cout << "direct: capacitive_load_unit absent or garbled" << std::endl;
    EXPECT_THROW(load_unit_femtofarads(liberty::read(source_path("tests/cases/direct/no_unit.lib"))), CheckError);
    EXPECT_THROW(load_unit_femtofarads(liberty::read(source_path("tests/cases/direct/garbled_unit.lib"))),
                 CheckError);
}

// Measures

TEST(DirectMeasures, CapacitanceFromTheLogOfSeparateEdges) {
    std::cout << "direct: capacitance from meas lines" << std::endl;

    // Rise window 20 % to 80 % of 1.8 V (1.08 V), fall window 70 % to 30 % (0.72 V)
    const std::string log = "Circuit: * probecap key\nNo. of Data Rows : 2310\n" + edge_log(0, "rise", -5.4) +
                            edge_log(1, "fall", 2.88) + edge_log(2, "rise", -2.16) + edge_log(3, "fall", 3.6) +
                            "ngspice-45 done\n";
    const auto values = direct_values(log, two_condition_deck());
    ASSERT_EQ(values.size(), 2u);
    EXPECT_NEAR(values[0].rise, 5.0, 1e-9);
    EXPECT_NEAR(values[0].fall, 4.0, 1e-9);
    EXPECT_NEAR(values[1].rise, 2.0, 1e-9);
    EXPECT_NEAR(values[1].fall, 5.0, 1e-9);
}

TEST(DirectMeasures, MissingRepeatedOrGarbledResultFails) {
    std::cout << "direct: missing direct result" << std::endl;
    const std::string complete =
        edge_log(0, "rise", -5.4) + edge_log(1, "fall", 2.88) + edge_log(2, "rise", -2.16) + edge_log(3, "fall", 3.6);
    EXPECT_NO_THROW(direct_values(complete, two_condition_deck()));

    // Drop the last fall charge
    EXPECT_THROW(direct_values(complete.substr(0, complete.find("c3_fall_q")), two_condition_deck()), CheckError);
    EXPECT_THROW(direct_values(complete + complete, two_condition_deck()), CheckError);
    EXPECT_THROW(measure_value("c0_rise_q = 1.2x-15\n", "c0_rise_q"), CheckError);
    EXPECT_THROW(measure_value("c0_rise_q =\n", "c0_rise_q"), CheckError);
    EXPECT_DOUBLE_EQ(measure_value("  c0_rise_q   =  -5.4e-15 from= 1 to= 2\n", "c0_rise_q"), -5.4e-15);

    // Reversed window
    std::string reversed = complete;
    reversed.replace(reversed.find("3.200000e-10"), 12, "2.000000e-10");
    EXPECT_THROW(direct_values(reversed, two_condition_deck()), CheckError);

    // A condition whose fall no instance measures
    DirectDeck no_fall = two_condition_deck();
    no_fall.instances.pop_back();
    EXPECT_THROW(direct_values(complete, no_fall), CheckError);
}

TEST(DirectMeasures, LargestPerPinInBothOrders) {
    std::vector<Condition> conditions(3);
    conditions[0].pin = "A";
    conditions[0].side = {{"B", false}};
    conditions[1].pin = "A";
    conditions[1].side = {{"B", true}};
    conditions[2].pin = "B";
    conditions[2].side = {{"A", true}};
    const auto forward = largest_per_pin(conditions, {{2.0, 3.0}, {2.5, 1.0}, {4.0, 4.5}});
    EXPECT_DOUBLE_EQ(forward.at("A").rise, 2.5);
    EXPECT_DOUBLE_EQ(forward.at("A").fall, 3.0);
    const auto backward = largest_per_pin(conditions, {{2.5, 1.0}, {2.0, 3.0}, {4.0, 4.5}});
    EXPECT_DOUBLE_EQ(backward.at("A").rise, 2.5);
    EXPECT_DOUBLE_EQ(backward.at("A").fall, 3.0);
    EXPECT_DOUBLE_EQ(backward.at("B").fall, 4.5);
    EXPECT_THROW(largest_per_pin(conditions, {{1.0, 1.0}}), CheckError);
}

TEST(DirectStates, GuardJustInsideAndJustPastTenthOfVdd) {
    std::cout << "direct: stored Q within 0.1 x VDD of its rail" << std::endl;

    // 0.1 x 1.8 V = 0.18 V on either rail
    auto reading = [](double at_rise, double at_fall) {
        const std::string log = "c0_rise_level = " + std::to_string(at_rise) + "\nc0_fall_level = " +
                                std::to_string(at_fall) + "\n";
        return stored_states(log, flop_deck(true));
    };
    const auto inside = reading(0.179, 1.621);
    ASSERT_EQ(inside.size(), 2u);
    EXPECT_TRUE(inside[0].pass);
    EXPECT_TRUE(inside[1].pass);
    EXPECT_DOUBLE_EQ(inside[1].expected, 1.8);
    EXPECT_NEAR(inside[1].limit, 0.18, 1e-12);

    const auto past = reading(0.181, 1.619);
    EXPECT_FALSE(past[0].pass);
    EXPECT_FALSE(past[1].pass);

    // a level beyond the rail is as far from it
    EXPECT_TRUE(reading(-0.179, 1.979)[0].pass);
    EXPECT_FALSE(reading(0.0, 1.981)[1].pass);

    // Q = 0 expected at the fall, as with D = 0
    const std::string low_log = "c0_rise_level = 0.0\nc0_fall_level = 1.8\n";
    EXPECT_FALSE(stored_states(low_log, flop_deck(false))[1].pass);

    // A failing state fails the check
    CheckResults results;
    results.rows.push_back({"nokit", "tt_025C_1v80", "dfrtp_1", "CLK", "rise", compare_value(1.0, 1.0, spec_bound)});
    results.states.push_back({"nokit", "tt_025C_1v80", "dfrtp_1", past[1]});
    EXPECT_FALSE(results.passed());
    EXPECT_EQ(describe(results.states.back()),
              "nokit tt_025C_1v80 dfrtp_1 CLK D=1 RESET_B=release fall: Q 1.619 V as the edge begins, expected 1.800 V "
              "within 0.180 V");
}

TEST(DirectStates, MissingLevelInTheLogFails) {
    std::cout << "direct: stored Q missing from the log" << std::endl;
    EXPECT_THROW(stored_states("c0_rise_level = 0.0\n", flop_deck(true)), CheckError);
    EXPECT_THROW(stored_states("c0_rise_level = 0.0\nc0_fall_level = high\n", flop_deck(true)), CheckError);
    EXPECT_THROW(stored_states("", flop_deck(true)), CheckError);
}

// Report

TEST(DirectReport, HeaderLineShowsBothValues) {
    const HeaderRow row{"sky130_fd_sc_hd", "tt_025C_1v80", {"slew_derate_from_library", "0.5", "1"}};
    EXPECT_EQ(describe(row), "sky130_fd_sc_hd tt_025C_1v80 slew_derate_from_library written 0.5, kit 1");

    CheckResults results;
    results.rows.push_back({"nokit", "tt_025C_1v80", "inv_1", "A", "rise", compare_value(2.0, 2.0, spec_bound)});
    results.headers.push_back(row);
    EXPECT_FALSE(results.passed());
    const std::string report = report_markdown("fresh", probecap::app::ScenarioKind::fresh, spec_bound, results);
    EXPECT_NE(report.find("## Header mismatches"), std::string::npos);
    EXPECT_NE(report.find("The check failed."), std::string::npos);

    // nothing compared is a failure
    EXPECT_FALSE(CheckResults{}.passed());
}

TEST(DirectRun, UnlistedScenarioThrows) {
    EXPECT_THROW(run_check_direct(probecap::app::CommonOptions{}, "aged"), CheckError);
}
