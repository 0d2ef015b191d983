// Input-charge bench
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <unistd.h>

#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/netlist.h"
#include "measure/charge.h"
#include "measure/vectors.h"
#include "measure/waveform.h"
#include "spice/bench.h"
#include "spice/runner.h"
#include "fixtures.h"

namespace fs = std::filesystem;
using namespace probecap;
using test::hd_tt_record;

namespace {

std::string read(const fs::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

kit::KitCell shaped_cell(const std::string& name, const std::vector<std::string>& inputs,
                         const std::string& function) {
    kit::KitCell cell;
    cell.name = name;
    cell.area = 1.0;
    cell.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"},
                    {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};
    for (const auto& input : inputs) {
        kit::KitPin pin;
        pin.name = input;
        pin.direction = "input";
        pin.related_power_pin = "VPWR";
        pin.related_ground_pin = "VGND";
        cell.pins.push_back(pin);
    }
    kit::KitPin output;
    output.name = "Y";
    output.direction = "output";
    output.function = function;
    cell.pins.push_back(output);
    return cell;
}

spice::BenchSettings settings() { return spice::BenchSettings{0.1, 1.5, 1.0, 0.01, 0.3, 0.5}; }

// hd tt ramp, 0.1224745 ns x 1.0 / 0.6
constexpr double hd_ramp = 0.1224745e-9 / 0.6;

std::size_t count(const std::string& text, const std::string& what) {
    std::size_t found = 0;
    for (auto at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++found;
    return found;
}

}  // namespace

TEST(BenchTiming, RampFromReferenceSlewAndDerate) {
    auto record = hd_tt_record();
    auto timing = spice::bench_timing(record, settings(), hd_ramp);
    // 0.1224745 ns x 1.0 / 0.6
    EXPECT_NEAR(timing.rise_ramp, 0.2041242e-9, 1e-15);
    EXPECT_NEAR(timing.fall_ramp, 0.2041242e-9, 1e-15);

    // hdll: derate 0.75 at 0.122474 ns, laid out in slots of the slower hd ramp
    record.slew_derate = 0.75;
    record.reference_slew = 0.122474;
    timing = spice::bench_timing(record, settings(), hd_ramp);
    EXPECT_NEAR(timing.rise_ramp, 0.1530925e-9, 1e-15);
    EXPECT_NEAR(timing.rise_start(), 0.3e-9 + hd_ramp + 1.5e-9, 1e-18);
    EXPECT_NEAR(timing.fall_start(), timing.rise_start() + hd_ramp + 1.5e-9 + 2 * hd_ramp + 0.5e-9 + 1.5e-9, 1e-18);
    EXPECT_NEAR(timing.single_stop(), 0.1e-9 + hd_ramp + 1e-9, 1e-18);
    EXPECT_NEAR(timing.max_step, 0.01 * 0.1530925e-9, 1e-18);
}

TEST(BenchTiming, SlowestRampOfTheRunInBothOrders) {
    auto hd = hd_tt_record();
    auto slow = hd_tt_record();
    slow.reference_slew = 0.2236068;  // the ss index entry
    slow.slew.upper_fall = 70;         // a fall window of 50 % makes the fall the slowest edge
    const double expected = 0.2236068e-9 / 0.5;
    EXPECT_NEAR(spice::slowest_ramp({hd, slow}), expected, 1e-18);
    EXPECT_NEAR(spice::slowest_ramp({slow, hd}), expected, 1e-18);
    EXPECT_THROW(spice::slowest_ramp({}), std::invalid_argument);
}

TEST(BenchTiming, SlowestBelowOwnRampOrStepOutsideRangeFails) {
    EXPECT_THROW(spice::bench_timing(hd_tt_record(), settings(), 0.99 * hd_ramp), std::invalid_argument);
    auto bad = settings();
    bad.max_step_per_ramp = 0;
    EXPECT_THROW(spice::bench_timing(hd_tt_record(), bad, hd_ramp), std::invalid_argument);
    bad.max_step_per_ramp = 1;
    EXPECT_THROW(spice::bench_timing(hd_tt_record(), bad, hd_ramp), std::invalid_argument);
}

TEST(BenchDeck, Nand3EdgesStartFromTheirOwnDcPoints) {
    const auto cell = shaped_cell("sky130_fd_sc_hd__nand3_2", {"A", "B", "C"}, "!((A&B)&C)");
    kit::Subcircuit netlist;
    netlist.name = cell.name;
    netlist.ports = {"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"};
    netlist.text = ".subckt sky130_fd_sc_hd__nand3_2 A B C VGND VNB VPB VPWR Y\n.ends\n";
    const auto cases = measure::combinational_cases(cell);
    ASSERT_EQ(cases.size(), 12u);

    const std::string templ = read(fs::path(PROBECAP_SOURCE_DIR) / "decks/input_charge.sp.in");
    const auto timing = spice::bench_timing(hd_tt_record(), settings(), hd_ramp);
    const std::string models = (fs::path(PROBECAP_SOURCE_DIR) / "tests/cases/models_small.lib").string();
    const auto deck = spice::build_input_charge_deck(templ, netlist, cell, hd_tt_record(), cases, timing, models);

    // two instances a case, one for each edge
    EXPECT_EQ(deck.probes.size(), 12u);
    EXPECT_EQ(count(deck.body, " sky130_fd_sc_hd__nand3_2\n"), 24u);
    EXPECT_NE(deck.body.find(".param probecap_section = 1"), std::string::npos);
    EXPECT_EQ(deck.body.find("probecap_other"), std::string::npos);
    EXPECT_NE(deck.body.find("/tests/cases/devices_small.spice\""), std::string::npos);
    EXPECT_NE(deck.body.find(".temp 25"), std::string::npos);

    // A switching with B = C = 1 is the last A case: both side pins on vpwr in both instances
    std::size_t switching = 0;
    for (std::size_t k = 0; k < cases.size(); ++k)
        if (cases[k].pin == "A" && cases[k].mode == measure::CaseMode::switching) switching = k;
    for (const char* edge : {"r", "f"}) {
        const std::string prefix = "c" + std::to_string(switching) + edge;
        const std::string line = "x" + prefix + " " + prefix + "_a vpwr vpwr vgnd vnb vpb vpwr " + prefix + "_y";
        EXPECT_NE(deck.body.find(line), std::string::npos) << line;
    }

    // the rising source starts at 0 and the falling one at VDD, both leaving the rail at the lead
    EXPECT_NE(deck.body.find("vc0r c0r_a 0 pwl(0 0 1e-10 0 3.0412416"), std::string::npos) << deck.body;
    EXPECT_NE(deck.body.find("vc0f c0f_a 0 pwl(0 1.8 1e-10 1.8 3.0412416"), std::string::npos);
    EXPECT_EQ(deck.probes[0].rise.voltage, "v(c0r_a)");
    EXPECT_EQ(deck.probes[0].fall.current, "i(vc0f)");
    EXPECT_DOUBLE_EQ(deck.probes[0].rise.start, 1e-10);
    EXPECT_DOUBLE_EQ(deck.probes[0].fall.start, 1e-10);
    // with no sequence the transient stops one tail after the slowest ramp
    EXPECT_NE(deck.body.find("tran " + std::string("2.04124166667e-12 1.30412416667e-09")), std::string::npos)
        << deck.body.substr(deck.body.find("tran"), 60);
}

TEST(BenchDeck, UntiedInputFails) {
    const auto cell = shaped_cell("cell_x", {"A", "B"}, "A&B");
    kit::Subcircuit netlist{"cell_x", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}, ".subckt cell_x\n.ends\n"};
    measure::BenchCase lonely;
    lonely.pin = "A";
    lonely.label = "A alone";
    const std::string templ = read(fs::path(PROBECAP_SOURCE_DIR) / "decks/input_charge.sp.in");
    const auto timing = spice::bench_timing(hd_tt_record(), settings(), hd_ramp);
    EXPECT_THROW(spice::build_input_charge_deck(templ, netlist, cell, hd_tt_record(), {lonely}, timing, "m"),
                 std::runtime_error);
}

// A linear 5 fF capacitor on the bench's own source, through ngspice and the
// measurement code: Q = C x 0.6 x VDD on each edge, so C must come back as 5 fF.
TEST(BenchDeck, LinearCapacitorGivesFiveFemtofarad) {
    const char* pdk = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk, nullptr) << "PDK_ROOT is not set";
    const auto cell = shaped_cell("nokit__cap5f", {"A"}, "A");
    const std::string netlist_text = read(fs::path(PROBECAP_SOURCE_DIR) / "tests/cases/cap_5f.sp");
    const auto netlist = kit::extract_spice_subckt(netlist_text, "nokit__cap5f");
    const auto record = hd_tt_record();
    const auto cases = measure::combinational_cases(cell);
    ASSERT_EQ(cases.size(), 1u);

    const std::string templ = read(fs::path(PROBECAP_SOURCE_DIR) / "decks/input_charge.sp.in");
    const auto timing = spice::bench_timing(record, settings(), hd_ramp);
    const std::string models = std::string(pdk) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    const auto deck = spice::build_input_charge_deck(templ, netlist, cell, record, cases, timing, models);

    spice::Job job;
    job.label = "linear 5 fF";
    job.key = "cap5f";
    job.body = deck.body;
    job.outputs = {"bench.txt"};
    const fs::path folder = fs::temp_directory_path() / ("probecap-cap5f-" + std::to_string(::getpid()));
    const auto result = spice::run_job(job, folder, spice::RunSettings{});
    fs::remove_all(folder);
    ASSERT_TRUE(result.ok) << (result.errors.empty() ? result.log : result.errors.front());

    const auto waveform = measure::parse_wrdata(result.outputs.at("bench.txt"));
    const auto& probe = deck.probes[0];
    const auto rise = measure::measure_edge(waveform.time, waveform.column(probe.rise.voltage),
                                            waveform.column(probe.rise.current), 0.36, 1.44, true, probe.rise.start);
    const auto fall = measure::measure_edge(waveform.time, waveform.column(probe.fall.voltage),
                                            waveform.column(probe.fall.current), 0.36, 1.44, false, probe.fall.start);
    std::cout << "5 fF load: rise " << rise.capacitance * 1e15 << " fF, fall " << fall.capacitance * 1e15 << " fF\n";

    EXPECT_NEAR(rise.capacitance, 5e-15, 0.005 * 5e-15);
    EXPECT_NEAR(fall.capacitance, 5e-15, 0.005 * 5e-15);
    // the charge of each edge is C x 0.6 x VDD = 5.4 fC, delivered in on the rise and out on the fall
    EXPECT_NEAR(rise.charge, 5.4e-15, 0.005 * 5.4e-15);
    EXPECT_NEAR(fall.charge, -5.4e-15, 0.005 * 5.4e-15);
    // the windows lie on the ramps
    EXPECT_NEAR(rise.t_start, timing.edge_start() + 0.2 * timing.rise_ramp, 1e-13);
    EXPECT_NEAR(fall.t_start, timing.edge_start() + 0.2 * timing.fall_ramp, 1e-13);
}
