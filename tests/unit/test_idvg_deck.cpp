// Id-Vg decks, geometries and corner conditions
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "ageing/idvg.h"
#include "app/ageing.h"
#include "app/commands.h"
#include "paths.h"

using namespace probecap;
using ageing::AgeState;
using ageing::Bias;
using ageing::Geometry;
using ageing::Polarity;

namespace {

const ageing::CornerConditions tt{"tt_025C_1v80", "tt", 1.8, 25};
const ageing::SweepSettings settings{0.005, 0.05};

std::string template_text() { return app::read_file(test::source_path("decks/idvg.sp.in")); }

kit::CornerRecord record(const std::string& library, const std::string& corner, const std::string& section,
                         double voltage, double temperature) {
    kit::CornerRecord out;
    out.library = library;
    out.corner = corner;
    out.model_section = section;
    out.voltage = voltage;
    out.temperature = temperature;
    return out;
}

}  // namespace

TEST(IdvgGeometry, SizesEqualWithinRounding) {
    EXPECT_TRUE((Geometry{0.65, 0.15} == Geometry{0.65000000001, 0.15}));
    EXPECT_FALSE((Geometry{0.65, 0.15} == Geometry{0.65, 0.18}));
    EXPECT_TRUE((Geometry{0.42, 0.18} < Geometry{0.65, 0.15}));
    EXPECT_EQ(ageing::geometry_label({0.65, 0.15}), "0.65/0.15");
}

TEST(IdvgGeometry, UsageAddsMultipliers) {
    ageing::DeviceUsage usage;
    ageing::add_usage(usage, {{"X0", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1},
                              {"X1", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, 2},
                              {"X2", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 1}});
    EXPECT_DOUBLE_EQ((usage.at("sky130_fd_pr__nfet_01v8").at(Geometry{0.65, 0.15})), 3.0);
    EXPECT_EQ(usage.at("sky130_fd_pr__pfet_01v8_hvt").size(), 1u);
}

// The most used geometry wins in either key order; ties go to the wider, then the shorter
TEST(IdvgGeometry, ReferenceIsMostUsedInEitherOrder) {
    EXPECT_TRUE((ageing::reference_geometry({{{0.42, 0.15}, 16}, {{0.65, 0.15}, 74}}) == Geometry{0.65, 0.15}));
    EXPECT_TRUE((ageing::reference_geometry({{{0.42, 0.15}, 74}, {{0.65, 0.15}, 16}}) == Geometry{0.42, 0.15}));
    EXPECT_TRUE((ageing::reference_geometry({{{0.94, 0.15}, 33}, {{1.0, 0.15}, 33}}) == Geometry{1.0, 0.15}));
    EXPECT_TRUE((ageing::reference_geometry({{{1.0, 0.15}, 33}, {{1.0, 0.18}, 33}}) == Geometry{1.0, 0.15}));
    EXPECT_THROW(ageing::reference_geometry({}), std::invalid_argument);
}

TEST(IdvgCorner, LibrariesAtOneCornerMustAgree) {
    const auto hd = record("sky130_fd_sc_hd", "tt_025C_1v80", "tt", 1.8, 25);
    const auto conditions = ageing::corner_conditions("tt_025C_1v80", {hd, record("sky130_fd_sc_hdll", "tt_025C_1v80", "tt", 1.8, 25)});
    EXPECT_EQ(conditions.section, "tt");
    EXPECT_DOUBLE_EQ(conditions.vdd, 1.8);

    // another voltage, temperature, section or corner name fails, as does no record
    EXPECT_THROW(ageing::corner_conditions("tt_025C_1v80", {hd, record("nokit", "tt_025C_1v80", "tt", 1.81, 25)}),
                 std::invalid_argument);
    EXPECT_THROW(ageing::corner_conditions("tt_025C_1v80", {hd, record("nokit", "tt_025C_1v80", "tt", 1.8, 27)}),
                 std::invalid_argument);
    EXPECT_THROW(ageing::corner_conditions("tt_025C_1v80", {hd, record("nokit", "tt_025C_1v80", "ff", 1.8, 25)}),
                 std::invalid_argument);
    EXPECT_THROW(ageing::corner_conditions("tt_025C_1v80", {hd, record("nokit", "ff_100C_1v95", "tt", 1.8, 25)}),
                 std::invalid_argument);
    EXPECT_THROW(ageing::corner_conditions("tt_025C_1v80", {}), std::invalid_argument);
}

TEST(IdvgProbes, ProofAndAgedStates) {
    const std::vector<Geometry> geometries = {{0.42, 0.15}, {0.65, 0.15}};
    const auto proof = ageing::proof_probes(geometries, {{{0.42, 0.15}, 0.038}, {{0.65, 0.15}, 0.0375}}, 0.65);
    ASSERT_EQ(proof.size(), 8u);
    EXPECT_EQ(proof[0].state, AgeState::threshold_only);
    EXPECT_DOUBLE_EQ(proof[0].parameters.dvth, 0.038);
    EXPECT_DOUBLE_EQ(proof[0].parameters.u0_ratio, 1.0);
    EXPECT_EQ(proof[1].state, AgeState::mobility_only);
    EXPECT_DOUBLE_EQ(proof[1].parameters.dvth, 0.0);
    EXPECT_DOUBLE_EQ(proof[1].parameters.u0_ratio, 0.65);
    EXPECT_EQ(proof[2].bias, Bias::linear);

    const auto aged = ageing::aged_probes(geometries, {{{0.42, 0.15}, {0.038, 0.65}}, {{0.65, 0.15}, {0.0375, 0.65}}});
    ASSERT_EQ(aged.size(), 4u);
    EXPECT_DOUBLE_EQ(aged[3].parameters.dvth, 0.0375);

    // a geometry without its parameters fails
    EXPECT_THROW(ageing::proof_probes(geometries, {{{0.42, 0.15}, 0.038}}, 0.65), std::invalid_argument);
    EXPECT_THROW(ageing::aged_probes(geometries, {{{0.65, 0.15}, {0.0375, 0.65}}}), std::invalid_argument);
}

// A PMOS sits on the inverted gate with negative drain voltages, an aged probe calls the variant
TEST(IdvgDeck, PolarityAndStateReachTheDeck) {
    const std::vector<ageing::Probe> probes = {{{1.0, 0.15}, Bias::half_supply, AgeState::fresh, {}},
                                               {{1.0, 0.15}, Bias::linear, AgeState::aged, {-0.008, 0.65}}};
    const std::string deck = ageing::idvg_deck(template_text(), tt, "MODELS", "* model lines\n",
                                               "sky130_fd_pr__pfet_01v8_hvt", Polarity::pmos, "* variant\n", probes,
                                               settings);
    EXPECT_NE(deck.find("vd0 d0 0 -0.9\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("vd1 d1 0 -0.05\n"), std::string::npos);
    EXPECT_NE(deck.find("x0 d0 gn 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"), std::string::npos);
    EXPECT_NE(deck.find("x1 d1 gn 0 0 sky130_fd_pr__pfet_01v8_hvt_aged w=1 l=0.15 dvth=-0.008 u0_ratio=0.65\n"),
              std::string::npos);
    EXPECT_NE(deck.find("dc vg 0 1.8 0.005"), std::string::npos);
    EXPECT_NE(deck.find("wrdata idvg.txt i(vd0) i(vd1)"), std::string::npos);
    EXPECT_NE(deck.find(".temp 25"), std::string::npos);

    // an NMOS sits on g with positive drains
    const std::string nmos = ageing::idvg_deck(template_text(), tt, "MODELS", "", "sky130_fd_pr__nfet_01v8",
                                               Polarity::nmos, "", {probes[0]}, settings);
    EXPECT_NE(nmos.find("vd0 d0 0 0.9\n"), std::string::npos);
    EXPECT_NE(nmos.find("x0 d0 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"), std::string::npos);
}

TEST(IdvgDeck, InconsistentInputsFail) {
    const ageing::Probe fresh{{0.65, 0.15}, Bias::half_supply, AgeState::fresh, {}};
    const ageing::Probe aged{{0.65, 0.15}, Bias::half_supply, AgeState::aged, {0.03, 0.65}};
    const std::string device = "sky130_fd_pr__nfet_01v8";
    EXPECT_THROW(ageing::idvg_deck(template_text(), tt, "M", "", device, Polarity::nmos, "", {}, settings),
                 std::invalid_argument);
    EXPECT_THROW(ageing::idvg_deck(template_text(), tt, "M", "", device, Polarity::nmos, "", {aged}, settings),
                 std::invalid_argument);
    EXPECT_THROW(ageing::idvg_deck(template_text(), tt, "M", "", device, Polarity::nmos, "* variant\n", {fresh}, settings),
                 std::invalid_argument);
    EXPECT_THROW(ageing::idvg_deck(template_text(), tt, "M", "", device, Polarity::nmos, "", {fresh}, {0, 0.05}),
                 std::invalid_argument);
}

TEST(IdvgDeck, ProbeSweepTakesAbsoluteValues) {
    const ageing::Table table =
        ageing::parse_wrdata(" v-sweep i(vd0) i(vd1)\n 0 -1e-12 2e-12\n -0.005 -2e-12 3e-12\n", "table");
    const ageing::Sweep sweep = ageing::probe_sweep(table, 0, "probe 0");
    EXPECT_DOUBLE_EQ(sweep.gate[1], 0.005);
    EXPECT_DOUBLE_EQ(sweep.current[1], 2e-12);
    EXPECT_THROW(ageing::probe_sweep(table, 2, "probe 2"), ageing::IdvgError);
}

TEST(IdvgThreshold, TargetScalesWithWOverL) {
    ageing::AgeingLimits limits;
    limits.vth_current_per_square = 100e-9;

    // exponential curve, a decade per 100 mV, 1e-7 A at 0.5 V
    ageing::Sweep sweep;
    for (int step = 0; step <= 200; ++step) {
        const double volts = step * 0.005;
        sweep.gate.push_back(volts);
        sweep.current.push_back(1e-7 * std::pow(10.0, (volts - 0.5) / 0.1));
    }
    EXPECT_NEAR(ageing::constant_current_threshold(sweep, {0.15, 0.15}, limits, "square"), 0.5, 1e-9);
    EXPECT_NEAR(ageing::constant_current_threshold(sweep, {1.5, 0.15}, limits, "wide"), 0.6, 1e-9);
    EXPECT_NEAR(ageing::constant_current_threshold(sweep, {0.15, 1.5}, limits, "long"), 0.4, 1e-9);
    EXPECT_THROW(ageing::constant_current_threshold(sweep, {0, 0.15}, limits, "no width"), ageing::IdvgError);
}

TEST(IdvgSign, SignedThresholdAndAgedParameters) {
    EXPECT_DOUBLE_EQ(ageing::signed_threshold(Polarity::nmos, 0.6), 0.6);
    EXPECT_DOUBLE_EQ(ageing::signed_threshold(Polarity::pmos, 0.8), -0.8);

    // unequal shifts, so that a polarity given the other's shows
    ageing::Scenario scenario;
    scenario.nmos.vth_shift_rel = 0.06;
    scenario.nmos.mobility_rel = -0.35;
    scenario.pmos.vth_shift_rel = 0.01;
    scenario.pmos.mobility_rel = -0.1;
    const auto nmos = ageing::aged_parameters(scenario, Polarity::nmos, 0.6);
    EXPECT_NEAR(nmos.dvth, 0.036, 1e-12);
    EXPECT_NEAR(nmos.u0_ratio, 0.65, 1e-12);
    const auto pmos = ageing::aged_parameters(scenario, Polarity::pmos, 0.8);
    EXPECT_NEAR(pmos.dvth, -0.008, 1e-12);
    EXPECT_NEAR(pmos.u0_ratio, 0.9, 1e-12);

    // half and double the shifts scale the rise and the mobility change
    const auto half = ageing::aged_parameters(scenario, Polarity::nmos, 0.6, 0.5);
    EXPECT_NEAR(half.dvth, 0.018, 1e-12);
    EXPECT_NEAR(half.u0_ratio, 0.825, 1e-12);
    const auto twice = ageing::aged_parameters(scenario, Polarity::pmos, 0.8, 2.0);
    EXPECT_NEAR(twice.dvth, -0.016, 1e-12);
    EXPECT_NEAR(twice.u0_ratio, 0.8, 1e-12);
    EXPECT_THROW(ageing::aged_parameters(scenario, Polarity::nmos, 0.6, 0), std::invalid_argument);
}

TEST(IdvgReport, WorstMissOfTheTwoBiasesInEitherOrder) {
    std::cout << "[ idvg ] worst-miss column, larger miss at each bias in turn" << std::endl;
    const auto checks = [](double half, double linear) {
        return std::map<Bias, ageing::ShiftCheck>{{Bias::half_supply, {0.030, 0.030 + half, half, true}},
                                                  {Bias::linear, {0.030, 0.030 - linear, linear, true}}};
    };
    EXPECT_DOUBLE_EQ(app::worst_bias_miss(checks(0.0012, 0.0031)), 0.0031);
    EXPECT_DOUBLE_EQ(app::worst_bias_miss(checks(0.0031, 0.0012)), 0.0031);

    // a missing bias or a miss that is not a number
    auto half_only = checks(0.0012, 0.0031);
    half_only.erase(Bias::linear);
    EXPECT_THROW(app::worst_bias_miss(half_only), std::runtime_error);
    EXPECT_THROW(app::worst_bias_miss(checks(std::nan(""), 0.0012)), std::runtime_error);
    EXPECT_THROW(app::worst_bias_miss(checks(0.0012, std::nan(""))), std::runtime_error);
}

TEST(AgedNetlistFile, VariantsNestInsideTheCell) {
    const std::string cell = ".subckt cell A Y\n+ VPWR VGND\nX0 Y A VGND VGND dev_aged w=1 l=0.15\n.ends cell\n";
    const std::string nested = app::nest_variants(cell, ".subckt dev_aged d g s b\n.ends dev_aged\n");
    EXPECT_EQ(nested, ".subckt cell A Y\n+ VPWR VGND\n.subckt dev_aged d g s b\n.ends dev_aged\nX0 Y A VGND VGND "
                      "dev_aged w=1 l=0.15\n.ends cell\n");
    EXPECT_THROW(app::nest_variants("X0 Y A VGND VGND dev w=1 l=1\n", ""), std::invalid_argument);
    EXPECT_THROW(app::nest_variants("", ""), std::invalid_argument);
}
