// Direct-run check tests
#include <gtest/gtest.h>

#include "app/config.h"

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "check/direct.h"
#include "kit/corner.h"
#include "kit/liberty_reader.h"

using namespace probecap::check;
using probecap::kit::CornerRecord;
using probecap::kit::LibertyGroup;
using probecap::kit::read_liberty;

namespace fs = std::filesystem;

namespace {

const Bound spec_bound{5.0, 0.05};

fs::path source_path(const std::string& relative) {
    return fs::path(PROBECAP_SOURCE_DIR) / relative;
}

fs::path kit_path(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set, cannot read " + relative);
    return fs::path(root) / relative;
}

const LibertyGroup& written_library() {
    static const LibertyGroup library = read_liberty(source_path("tests/cases/direct/written.lib"));
    return library;
}

const LibertyGroup& written_cell(const std::string& name) {
    const LibertyGroup* cell = written_library().child("cell", "probecap_cases__" + name);
    if (!cell) throw std::runtime_error("test case has no cell " + name);
    return *cell;
}

CornerRecord tt_record() {
    CornerRecord record;
    record.library = "probecap_cases";
    record.corner = "tt_025C_1v80";
    record.model_section = "tt";
    record.temperature = 25;
    record.time_unit = "1ns";
    record.slew = {20, 80, 30, 70};
    record.slew_derate = 0.75;
    record.reference_slew = 0.12;
    record.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}, {"VPB", 1.8}, {"VNB", 0}};
    return record;
}

CellConditions nand2_conditions() {
    return parse_conditions("[nand2_1]\nA = [{ B = 1 }]\nB = [{ A = 1 }]\n", "nand2.toml").at("nand2_1");
}

// Log lines as ngspice prints them for one instance
std::string instance_log(int index, double rise_charge, double fall_charge) {
    const std::string prefix = "c" + std::to_string(index);
    return prefix + "_rise_t1          =  2.300000e-10\n" + prefix + "_rise_t2          =  3.200000e-10\n" + prefix +
           "_rise_q           =  " + std::to_string(rise_charge) + "e-15 from=  2.30000e-10 to=  3.20000e-10\n" +
           prefix + "_fall_t1          =  2.380000e-09\n" + prefix + "_fall_t2          =  2.470000e-09\n" + prefix +
           "_fall_q           =  " + std::to_string(fall_charge) + "e-15 from=  2.38000e-09 to=  2.47000e-09\n";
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

TEST(DirectConditions, GarbledWaveformOrThreeStateThrows) {
    std::cout << "direct: garbled waveforms and three-state tables" << std::endl;
    const std::string flop_tail = "D = [{ CLK = 0, R = 1 }]\nR = [{ CLK = 0, D = 0 }]\n";
    const std::vector<std::string> garbled = {
        "[dff]\nCLK = [{ D = 0, R = \"relase\" }]\n" + flop_tail,     // misspelt
        "[dff]\nCLK = [{ D = 0, R = \"Release\" }]\n" + flop_tail,    // case
        "[dff]\nCLK = [{ D = 0, R = \"\" }]\n" + flop_tail,           // empty
        "[dff]\nCLK = [{ D = 0, R = { wave = \"pulse\" } }]\n" + flop_tail,  // table
        "[dff]\nCLK = [{ D = 0, R = 0.5 }]\n" + flop_tail,             // float level
        "[dff]\nCLK = [{ D = 0, R = \"pulse\" }, { D = 0, R = \"pulse\" }]\n" + flop_tail,  // repeated
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\nthree_state = 1\n",                       // not a table
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\n",                   // empty
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\nY = [{ E = 1 }]\n",  // A left open
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\nY = [{ A = 0, E = 1, Y = 1 }]\n",  // itself
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\nY = []\n",       // no condition
        "[buf]\nA = [{ E = 1 }]\nE = [{ A = 0 }]\n[buf.three_state]\nA = [{ E = 1 }]\n",  // also an input
        "[buf.three_state]\nY = [{}]\n",                                                    // no input
    };
    for (const auto& text : garbled) EXPECT_THROW(parse_conditions(text, "garbled.toml"), CheckError) << text;

    // The same file with the waveform spelt right
    EXPECT_NO_THROW(parse_conditions("[dff]\nCLK = [{ D = 0, R = \"release\" }]\n" + flop_tail, "dff.toml"));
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
    const auto inputs = written_inputs(written_cell("nand2_1"), 1000.0);
    ASSERT_EQ(inputs.size(), 2u);
    EXPECT_NEAR(inputs.at("A").rise, 2.1, 1e-12);
    EXPECT_NEAR(inputs.at("A").fall, 1.9, 1e-12);
    EXPECT_NEAR(inputs.at("B").rise, 2.6, 1e-12);
    EXPECT_FALSE(inputs.count("Y"));
    EXPECT_NO_THROW(match_pins("nand2_1", inputs, nand2_conditions()));

    const LibertyGroup femtofarads = read_liberty(source_path("tests/cases/direct/ff_unit.lib"));
    EXPECT_DOUBLE_EQ(load_unit_femtofarads(femtofarads), 1.0);
}

TEST(DirectWritten, MissingPinFails) {
    std::cout << "direct: written cell without pin B" << std::endl;
    const auto inputs = written_inputs(written_cell("missing_pin"), 1000.0);
    EXPECT_THROW(match_pins("missing_pin", inputs, nand2_conditions()), CheckError);
}

TEST(DirectWritten, WrittenPinWithoutConditionFails) {
    const auto inputs = written_inputs(written_cell("nand2_1"), 1000.0);
    const CellConditions inverter = parse_conditions("[inv_1]\nA = [{}]\n", "inv.toml").at("inv_1");
    EXPECT_THROW(match_pins("nand2_1", inputs, inverter), CheckError);
}

TEST(DirectWritten, ThreeStateOutputIsReadAndNeedsConditions) {
    std::cout << "direct: written three-state output" << std::endl;
    const auto pins = written_inputs(written_cell("ebufn_1"), 1000.0);
    ASSERT_EQ(pins.size(), 3u);
    EXPECT_NEAR(pins.at("Z").rise, 4.1, 1e-12);
    EXPECT_NEAR(pins.at("Z").fall, 4.4, 1e-12);

    const std::string inputs_only = "[ebufn_1]\nA = [{ TE_B = 1 }]\nTE_B = [{ A = 0 }]\n";
    const std::string with_output = inputs_only + "[ebufn_1.three_state]\nZ = [{ A = 0, TE_B = 1 }]\n";
    EXPECT_NO_THROW(match_pins("ebufn_1", pins, parse_conditions(with_output, "ebufn.toml").at("ebufn_1")));
    EXPECT_THROW(match_pins("ebufn_1", pins, parse_conditions(inputs_only, "ebufn.toml").at("ebufn_1")),
                 CheckError);

    // Y of nand2_1 is a plain output, so conditions for it as a three-state pin fail
    const auto nand2 = written_inputs(written_cell("nand2_1"), 1000.0);
    const std::string nand2_output =
        "[nand2_1]\nA = [{ B = 1 }]\nB = [{ A = 1 }]\n[nand2_1.three_state]\nY = [{ A = 1, B = 1 }]\n";
    EXPECT_THROW(match_pins("nand2_1", nand2, parse_conditions(nand2_output, "nand2.toml").at("nand2_1")),
                 CheckError);

    EXPECT_THROW(written_inputs(written_cell("three_state_no_rise"), 1000.0), CheckError);
}

TEST(DirectWritten, GarbledOrMissingValueFails) {
    std::cout << "direct: garbled and missing written values" << std::endl;
    EXPECT_THROW(written_inputs(written_cell("garbled"), 1000.0), CheckError);
    EXPECT_THROW(written_inputs(written_cell("no_fall"), 1000.0), CheckError);
    EXPECT_THROW(written_inputs(written_cell("no_direction"), 1000.0), CheckError);
}

TEST(DirectWritten, MissingOrGarbledLoadUnitFails) {
    std::cout << "direct: capacitive_load_unit absent or garbled" << std::endl;
    EXPECT_THROW(load_unit_femtofarads(read_liberty(source_path("tests/cases/direct/no_unit.lib"))), CheckError);
    EXPECT_THROW(load_unit_femtofarads(read_liberty(source_path("tests/cases/direct/garbled_unit.lib"))),
                 CheckError);
}

// Measures

TEST(DirectMeasures, CapacitanceFromTheLog) {
    std::cout << "direct: capacitance from meas lines" << std::endl;
    const CornerRecord record = tt_record();

    // Rise window 20 % to 80 % of 1.8 V (1.08 V), fall window 70 % to 30 % (0.72 V)
    const std::string log = "Circuit: * probecap key\nNo. of Data Rows : 2310\n" + instance_log(0, -5.4, 2.88) +
                            instance_log(1, -2.16, 3.6) + "ngspice-45 done\n";
    const auto values = direct_values(log, 2, record);
    ASSERT_EQ(values.size(), 2u);
    EXPECT_NEAR(values[0].rise, 5.0, 1e-9);
    EXPECT_NEAR(values[0].fall, 4.0, 1e-9);
    EXPECT_NEAR(values[1].rise, 2.0, 1e-9);
    EXPECT_NEAR(values[1].fall, 5.0, 1e-9);
}

TEST(DirectMeasures, MissingRepeatedOrGarbledResultFails) {
    std::cout << "direct: missing direct result" << std::endl;
    const CornerRecord record = tt_record();
    const std::string complete = instance_log(0, -5.4, 2.88);

    // Drop the fall charge
    const std::string missing = complete.substr(0, complete.find("c0_fall_q"));
    EXPECT_THROW(direct_values(missing, 1, record), CheckError);
    EXPECT_THROW(direct_values(complete, 2, record), CheckError);
    EXPECT_THROW(direct_values(complete + complete, 1, record), CheckError);
    EXPECT_THROW(measure_value("c0_rise_q = 1.2x-15\n", "c0_rise_q"), CheckError);
    EXPECT_THROW(measure_value("c0_rise_q =\n", "c0_rise_q"), CheckError);
    EXPECT_DOUBLE_EQ(measure_value("  c0_rise_q   =  -5.4e-15 from= 1 to= 2\n", "c0_rise_q"), -5.4e-15);

    // Reversed window
    std::string reversed = complete;
    reversed.replace(reversed.find("3.200000e-10"), 12, "2.000000e-10");
    EXPECT_THROW(direct_values(reversed, 1, record), CheckError);
}

TEST(DirectMeasures, LargestPerPinInBothOrders) {
    const std::vector<Condition> conditions = {
        {"A", {{"B", false}}, {}}, {"A", {{"B", true}}, {}}, {"B", {{"A", true}}, {}}};
    const auto forward = largest_per_pin(conditions, {{2.0, 3.0}, {2.5, 1.0}, {4.0, 4.5}});
    EXPECT_DOUBLE_EQ(forward.at("A").rise, 2.5);
    EXPECT_DOUBLE_EQ(forward.at("A").fall, 3.0);
    const auto backward = largest_per_pin(conditions, {{2.5, 1.0}, {2.0, 3.0}, {4.0, 4.5}});
    EXPECT_DOUBLE_EQ(backward.at("A").rise, 2.5);
    EXPECT_DOUBLE_EQ(backward.at("A").fall, 3.0);
    EXPECT_DOUBLE_EQ(backward.at("B").fall, 4.5);
    EXPECT_THROW(largest_per_pin(conditions, {{1.0, 1.0}}), CheckError);
}

// Deck

TEST(DirectDeck, RampFromTheRecord) {
    const CornerRecord record = tt_record();
    EXPECT_NEAR(full_swing_ramp(record, true), 0.12e-9 * 0.75 / 0.6, 1e-18);
    EXPECT_NEAR(full_swing_ramp(record, false), 0.12e-9 * 0.75 / 0.4, 1e-18);

    CornerRecord picoseconds = record;
    picoseconds.time_unit = "1ps";
    picoseconds.reference_slew = 120;
    EXPECT_NEAR(full_swing_ramp(picoseconds, true), 0.12e-9 * 0.75 / 0.6, 1e-18);

    CornerRecord garbled = record;
    garbled.time_unit = "1nx";
    EXPECT_THROW(full_swing_ramp(garbled, true), CheckError);
    garbled = record;
    garbled.slew.upper_rise = 10;
    EXPECT_THROW(full_swing_ramp(garbled, true), CheckError);
}

TEST(DirectDeck, InstancesSourcesAndMeasures) {
    std::cout << "direct: nand2 deck" << std::endl;
    const CornerRecord record = tt_record();
    const std::string template_text = probecap::app::read_file(source_path("check/direct_charge.sp.in"));
    const CellNetlist netlist{".subckt probecap_nand2 A B VGND VNB VPB VPWR Y\n.ends\n",
                              {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}};
    const std::string models = source_path("tests/cases/models_small.lib").string();
    const DirectDeck deck =
        build_direct_deck(template_text, netlist, "probecap_nand2", nand2_conditions(), record, models);

    EXPECT_EQ(deck.conditions.size(), 2u);
    EXPECT_DOUBLE_EQ(deck.supply, 1.8);
    EXPECT_NE(deck.body.find("xc0 c0_a vpwr vgnd vnb vpb vpwr c0_y probecap_nand2\n"), std::string::npos);
    EXPECT_NE(deck.body.find("xc1 vpwr c1_b vgnd vnb vpb vpwr c1_y probecap_nand2\n"), std::string::npos);
    EXPECT_NE(deck.body.find("vc0 c0_a 0 pwl(0 0 2e-10 0 3.5e-10 1.8 2.35e-09 1.8 2.575e-09 0 3.575e-09 0)"),
              std::string::npos);
    EXPECT_NE(deck.body.find("meas tran c0_rise_t1 when v(c0_a)=0.36 rise=1\n"), std::string::npos);
    EXPECT_NE(deck.body.find("meas tran c1_fall_t1 when v(c1_b)=1.26 fall=1 td=2.35e-09\n"), std::string::npos);
    EXPECT_NE(deck.body.find("meas tran c1_fall_q integ i(vc1) from=$&c1_fall_t1 to=$&c1_fall_t2\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("tran 1.5e-12 3.575e-09 0 1.5e-12\n"), std::string::npos);
    EXPECT_NE(deck.body.find(".option scale=1e-6\n"), std::string::npos);

    // A port of the conditions that the netlist lacks
    const CellNetlist short_ports{"", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}};
    EXPECT_THROW(build_direct_deck(template_text, short_ports, "probecap_nand2", nand2_conditions(), record, models),
                 CheckError);
}

TEST(DirectDeck, FlopReleaseAndClockPulse) {
    std::cout << "direct: dfrtp_1 deck with release and pulse" << std::endl;
    const CornerRecord record = tt_record();
    const std::string template_text = probecap::app::read_file(source_path("check/direct_charge.sp.in"));
    const CellNetlist netlist{"", {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}};
    const std::string models = source_path("tests/cases/models_small.lib").string();
    const auto cells = read_conditions(source_path("check/conditions.toml"));
    const DirectDeck deck =
        build_direct_deck(template_text, netlist, "sky130_fd_sc_hd__dfrtp_1", cells.at("dfrtp_1"), record, models);
    ASSERT_EQ(deck.conditions.size(), 6u);

    // Ramps of 0.15 ns and 0.225 ns: measured rise at 1.5 ns, pulse from 2.65 ns to
    // 4.025 ns, measured fall at 5.025 ns, release of a side pin at 0.2 ns
    EXPECT_NE(deck.body.find("vc4 c4_reset_b 0 pwl(0 0 1.5e-09 0 1.65e-09 1.8 5.025e-09 1.8 5.25e-09 0 6.25e-09 0)\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("vc5_clk c5_clk 0 pwl(0 0 2.65e-09 0 2.8e-09 1.8 3.8e-09 1.8 4.025e-09 0 6.25e-09 0)\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("xc5 c5_clk vpwr c5_reset_b vgnd vnb vpb vpwr c5_q sky130_fd_sc_hd__dfrtp_1\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("vc0_reset_b c0_reset_b 0 pwl(0 0 2e-10 0 3.5e-10 1.8 6.25e-09 1.8)\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("xc0 c0_clk vgnd c0_reset_b vgnd vnb vpb vpwr c0_q sky130_fd_sc_hd__dfrtp_1\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("xc3 vpwr c3_d c3_reset_b vgnd vnb vpb vpwr c3_q sky130_fd_sc_hd__dfrtp_1\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("meas tran c5_fall_t1 when v(c5_reset_b)=1.26 fall=1 td=5.025e-09\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("tran 1.5e-12 6.25e-09 0 1.5e-12\n"), std::string::npos);

    // Tied side pins get no source
    EXPECT_EQ(deck.body.find("vc3_clk"), std::string::npos);
}

TEST(DirectDeck, ThreeStateOutputDrivenWithTheDriverOff) {
    std::cout << "direct: ebufn_4 deck with Z driven" << std::endl;
    const CornerRecord record = tt_record();
    const std::string template_text = probecap::app::read_file(source_path("check/direct_charge.sp.in"));
    const CellNetlist netlist{"", {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"}};
    const std::string models = source_path("tests/cases/models_small.lib").string();
    const auto cells = read_conditions(source_path("check/conditions.toml"));
    const DirectDeck deck =
        build_direct_deck(template_text, netlist, "sky130_fd_sc_hd__ebufn_4", cells.at("ebufn_4"), record, models);
    ASSERT_EQ(deck.conditions.size(), 5u);

    // Z is driven with TE_B at VPWR, on the timing of a deck without side waveforms
    EXPECT_NE(deck.body.find("xc3 vgnd vpwr vgnd vnb vpb vpwr c3_z sky130_fd_sc_hd__ebufn_4\n"), std::string::npos);
    EXPECT_NE(deck.body.find("xc4 vpwr vpwr vgnd vnb vpb vpwr c4_z sky130_fd_sc_hd__ebufn_4\n"), std::string::npos);
    EXPECT_NE(deck.body.find("vc3 c3_z 0 pwl(0 0 2e-10 0 3.5e-10 1.8 2.35e-09 1.8 2.575e-09 0 3.575e-09 0)\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("meas tran c4_rise_q integ i(vc4) from=$&c4_rise_t1 to=$&c4_rise_t2\n"),
              std::string::npos);
    EXPECT_NE(deck.body.find("xc0 c0_a vpwr vgnd vnb vpb vpwr c0_z sky130_fd_sc_hd__ebufn_4\n"), std::string::npos);

    // A netlist without the three-state port
    const CellNetlist no_output{"", {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR"}};
    EXPECT_THROW(
        build_direct_deck(template_text, no_output, "sky130_fd_sc_hd__ebufn_4", cells.at("ebufn_4"), record, models),
        CheckError);
}

// Netlists

TEST(DirectNetlist, HdPortsFromTheKitFile) {
    const fs::path spice = kit_path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    const CellNetlist netlist = spice_netlist(spice, "sky130_fd_sc_hd__inv_2");
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(netlist.text, ".include \"" + spice.string() + "\"\n");
    EXPECT_THROW(spice_netlist(spice, "sky130_fd_sc_hd__nokit_1"), CheckError);
}

TEST(DirectNetlist, AwkRewriteOfHdllInverter) {
    std::cout << "direct: awk rewrite of hdll inv_2" << std::endl;
    const fs::path cdl = kit_path("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl");
    const CellNetlist netlist =
        cdl_netlist(source_path("check/hdll_cdl.awk"), cdl, "sky130_fd_sc_hdll__inv_2");
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(netlist.text,
              ".SUBCKT sky130_fd_sc_hdll__inv_2 A VGND VNB VPB VPWR Y\n"
              "XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\n"
              "XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=2\n"
              ".ENDS sky130_fd_sc_hdll__inv_2\n");
    EXPECT_EQ(netlist.text.find("sa="), std::string::npos);
}

TEST(DirectNetlist, AwkMovesNarrowNfetsAndRejectsGarbledLines) {
    const fs::path awk = source_path("check/hdll_cdl.awk");
    const fs::path cases = source_path("tests/cases/direct/narrow.cdl");
    const CellNetlist netlist = cdl_netlist(awk, cases, "probecap_narrow");
    EXPECT_NE(netlist.text.find("XMN1 Y A n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 m=1\n"),
              std::string::npos);
    EXPECT_NE(netlist.text.find("XMN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1\n"),
              std::string::npos);
    EXPECT_NE(netlist.text.find("XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.36 l=0.18\n"),
              std::string::npos);

    EXPECT_THROW(cdl_netlist(awk, cases, "probecap_garbled"), CheckError);
    EXPECT_THROW(cdl_netlist(awk, cases, "nokit_inv_1"), CheckError);
}

TEST(DirectRun, UnbuiltScenarioThrows) {
    EXPECT_THROW(run_check_direct(probecap::app::CommonOptions{}, "aged"), CheckError);
}
