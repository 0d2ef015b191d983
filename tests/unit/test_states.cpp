// Cases of cells with enable or storage states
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
#include "measure/states.h"
#include "spice/bench.h"

namespace fs = std::filesystem;
using namespace probecap;

namespace {

const fs::path source_dir = PROBECAP_SOURCE_DIR;

kit::KitPin pin(const std::string& name, const std::string& direction, const std::string& function = "",
                const std::string& three_state = "") {
    kit::KitPin out;
    out.name = name;
    out.direction = direction;
    out.function = function;
    out.three_state = three_state;
    return out;
}

kit::KitCell ebufn() {
    kit::KitCell cell;
    cell.name = "sky130_fd_sc_hd__ebufn_4";
    cell.pg_pins = {{"VGND", "primary_ground", "VGND"}, {"VNB", "pwell", "VNB"},
                    {"VPB", "nwell", "VPB"}, {"VPWR", "primary_power", "VPWR"}};
    cell.pins = {pin("A", "input"), pin("TE_B", "input"), pin("Z", "output", "(A)", "(TE_B)")};
    return cell;
}

kit::KitCell flop() {
    kit::KitCell cell;
    cell.name = "sky130_fd_sc_hd__dfrtp_1";
    cell.pg_pins = ebufn().pg_pins;
    cell.pins = {pin("CLK", "input"), pin("D", "input"), pin("Q", "output", "IQ"), pin("RESET_B", "input")};
    cell.pins[0].clock = true;
    return cell;
}

kit::CornerRecord record() {
    kit::CornerRecord out;
    out.model_section = "tt";
    out.temperature = 25;
    out.time_unit = "1ns";
    out.voltage_unit = "1V";
    out.capacitive_load_scale = 1;
    out.capacitive_load_name = "pf";
    out.slew = {20, 80, 20, 80};
    out.slew_derate = 1;
    out.reference_slew = 0.1224745;
    out.voltage_map = {{"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};
    return out;
}

spice::BenchSettings settings() { return spice::BenchSettings{0.1, 1.5, 1.0, 0.01, 1.0, 0.3, 0.3, 0.5}; }

std::string read(const fs::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

TEST(States, ProjectTableReads) {
    const auto table = measure::read_state_table(source_dir / "config/cells.toml");
    ASSERT_EQ(table.count("ebufn_4"), 1u);
    ASSERT_EQ(table.count("dfrtp_1"), 1u);
    EXPECT_EQ(table.at("ebufn_4").size(), 6u);
    EXPECT_EQ(table.at("dfrtp_1").size(), 6u);
}

// Design review R6: the written A value is taken with the driver off (TE_B = 1), and
// the driver-on case is measured only.
TEST(States, EbufnDataPinIsWrittenWithDriverOff) {
    const auto table = measure::read_state_table(source_dir / "config/cells.toml");
    const auto cases = measure::cases_for_cell(table, "ebufn_4", ebufn());
    int written_a = 0;
    for (const auto& bench_case : cases) {
        if (bench_case.pin != "A") continue;
        if (bench_case.written) {
            ++written_a;
            EXPECT_TRUE(bench_case.side.at("TE_B"));
        } else {
            EXPECT_FALSE(bench_case.side.at("TE_B"));
        }
    }
    EXPECT_EQ(written_a, 1);

    // the generated deck ties TE_B of the written A instance to VPWR
    kit::Subcircuit netlist{ebufn().name, {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"}, ".subckt x\n.ends\n"};
    const auto timing = spice::bench_timing(record(), settings(), false);
    const auto deck = spice::build_input_charge_deck(read(source_dir / "decks/input_charge.sp.in"), netlist, ebufn(),
                                                     record(), cases, timing, settings(),
                                                     (source_dir / "tests/cases/models_small.lib").string());
    EXPECT_NE(deck.body.find("xc0 c0_a vpwr vgnd vnb vpb vpwr c0_z sky130_fd_sc_hd__ebufn_4"), std::string::npos)
        << deck.body;
    // Z is driven by its own source with the driver off
    EXPECT_NE(deck.body.find("xc4 vgnd vpwr vgnd vnb vpb vpwr c4_z"), std::string::npos);
}

TEST(States, FlopDeckDrivesReleaseAndPulse) {
    const auto table = measure::read_state_table(source_dir / "config/cells.toml");
    const auto cases = measure::cases_for_cell(table, "dfrtp_1", flop());
    kit::Subcircuit netlist{flop().name, {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}, ".subckt x\n.ends\n"};
    const auto timing = spice::bench_timing(record(), settings(), true);
    EXPECT_DOUBLE_EQ(timing.lead, 1e-9);
    const auto deck = spice::build_input_charge_deck(read(source_dir / "decks/input_charge.sp.in"), netlist, flop(),
                                                     record(), cases, timing, settings(),
                                                     (source_dir / "tests/cases/models_small.lib").string());
    // case 0: D with RESET_B released at 0.3 ns
    EXPECT_NE(deck.body.find("vc0_reset_b c0_reset_b 0 pwl(0 0 3e-10 0 "), std::string::npos) << deck.body;
    // case 5: CLK pulse 0.3 ns after the rising edge ends
    const double start = 1e-9 + timing.rise_ramp + 0.3e-9;
    char expected[64];
    std::snprintf(expected, sizeof expected, "vc5_clk c5_clk 0 pwl(0 0 %.12g 0 ", start);
    EXPECT_NE(deck.body.find(expected), std::string::npos) << expected;
}

TEST(States, PulseJustPastTheFallingEdgeFails) {
    auto tight = settings();
    const auto timing = spice::bench_timing(record(), tight, true);
    // room left between the rising edge and the falling edge for the pulse and its ramps
    const double room = tight.settle_ns - tight.pulse_delay_ns - 1e9 * (timing.rise_ramp + timing.fall_ramp);
    tight.pulse_width_ns = room - 0.001;
    EXPECT_NO_THROW(spice::side_waveform("pulse", timing, tight, 1.8));
    tight.pulse_width_ns = room + 0.001;
    EXPECT_THROW(spice::side_waveform("pulse", timing, tight, 1.8), std::runtime_error);
    EXPECT_THROW(spice::side_waveform("glitch", timing, settings(), 1.8), std::runtime_error);

    // a release that would end after the measured edge
    auto late = settings();
    late.release_ns = 1.0;
    EXPECT_THROW(spice::side_waveform("release", timing, late, 1.8), std::runtime_error);
}

TEST(States, GarbledTablesFail) {
    const fs::path cases = source_dir / "tests/cases/states";
    EXPECT_THROW(measure::read_state_table(cases / "unknown_key.toml"), std::runtime_error);
    EXPECT_THROW(measure::read_state_table(cases / "level_two.toml"), std::runtime_error);
    EXPECT_THROW(measure::read_state_table(cases / "unknown_wave.toml"), std::runtime_error);
    EXPECT_THROW(measure::read_state_table(cases / "garbled.toml"), std::runtime_error);
    EXPECT_THROW(measure::read_state_table(cases / "missing.toml"), std::runtime_error);
}

TEST(States, UntiedInputOrUnwrittenPinFails) {
    measure::StateTable table;
    measure::BenchCase only_a;
    only_a.pin = "A";
    only_a.mode = measure::CaseMode::state;
    only_a.label = "A alone";
    table["ebufn_4"] = {only_a};
    EXPECT_THROW(measure::cases_for_cell(table, "ebufn_4", ebufn()), std::runtime_error);

    // every input tied, but TE_B and Z have no written case
    table["ebufn_4"][0].side["TE_B"] = true;
    EXPECT_THROW(measure::cases_for_cell(table, "ebufn_4", ebufn()), std::runtime_error);

    // a cell the table does not list takes its Boolean cases
    kit::KitCell inverter = ebufn();
    inverter.pins = {pin("A", "input"), pin("Y", "output", "(!A)")};
    EXPECT_EQ(measure::cases_for_cell(table, "inv_2", inverter).size(), 1u);
}

TEST(States, MillerPartUsesFirstHeldCase) {
    // nand3 A: switching 4.4/4.1 fF, held cases 3.0/2.9 then 3.1/3.0
    std::vector<measure::BenchCase> cases(3);
    cases[0].pin = cases[1].pin = cases[2].pin = "A";
    cases[0].mode = measure::CaseMode::held;
    cases[1].mode = measure::CaseMode::held;
    cases[2].mode = measure::CaseMode::switching;
    const std::vector<measure::EdgeValues> values = {{3.0, 2.9}, {3.1, 3.0}, {4.4, 4.1}};
    const auto parts = measure::miller_parts(cases, values, {{"A", {4.4, 4.1}}, {"B", {4.0, 3.9}}});
    ASSERT_TRUE(parts.at("A").has_value());
    EXPECT_NEAR(parts.at("A")->rise, 1.4, 1e-12);
    EXPECT_NEAR(parts.at("A")->fall, 1.2, 1e-12);
    EXPECT_FALSE(parts.at("B").has_value());

    // the other order of the held cases gives the other held value
    std::swap(cases[0], cases[1]);
    const std::vector<measure::EdgeValues> swapped = {{3.1, 3.0}, {3.0, 2.9}, {4.4, 4.1}};
    const auto other = measure::miller_parts(cases, swapped, {{"A", {4.4, 4.1}}});
    EXPECT_NEAR(other.at("A")->rise, 1.3, 1e-12);

    EXPECT_THROW(measure::miller_parts(cases, {{1, 1}}, {{"A", {1, 1}}}), std::invalid_argument);
}

TEST(States, ExpectedLevelsRead) {
    const auto table = measure::read_state_table(source_dir / "config/cells.toml");
    int with_q_one = 0;
    for (const auto& bench_case : table.at("dfrtp_1")) {
        EXPECT_EQ(bench_case.expect_at_rise.at("Q"), false) << bench_case.label;
        with_q_one += bench_case.expect_at_fall.at("Q") ? 1 : 0;
    }
    // CLK with D = 1, and RESET_B asserted after the clock pulse
    EXPECT_EQ(with_q_one, 2);
    EXPECT_THROW(measure::read_state_table(source_dir / "tests/cases/states/expect_two.toml"), std::runtime_error);

    // an expected level on a pin that is not an output
    measure::StateTable wrong;
    measure::BenchCase bench_case;
    bench_case.pin = "CLK";
    bench_case.mode = measure::CaseMode::state;
    bench_case.side = {{"D", true}};
    bench_case.side_waves = {{"RESET_B", "release"}};
    bench_case.expect_at_fall = {{"D", true}};
    wrong["dfrtp_1"] = {bench_case};
    EXPECT_THROW(measure::cases_for_cell(wrong, "dfrtp_1", flop()), std::runtime_error);
}

// A case whose stored state is not what it claims fails its cell: CLK with D = 1
// stores Q = 1 at the rising edge, so an expected Q = 0 at the fall must stop the run.
TEST(States, WrongExpectedLevelFailsTheCell) {
    const fs::path scratch = fs::temp_directory_path() / ("probecap-expect-" + std::to_string(::getpid()));
    fs::remove_all(scratch);
    fs::create_directories(scratch / "config");
    fs::copy_file(source_dir / "config/probecap.toml", scratch / "config/probecap.toml");
    std::string cells = read(source_dir / "config/cells.toml");
    const std::string right = "label = \"CLK D=1 Q=0 RESET_B=1\"\nexpect_rise = { Q = 0 }\nexpect_fall = { Q = 1 }";
    ASSERT_NE(cells.find(right), std::string::npos);
    cells.replace(cells.find(right), right.size(),
                  "label = \"CLK D=1 Q=0 RESET_B=1\"\nexpect_rise = { Q = 0 }\nexpect_fall = { Q = 0 }");
    std::ofstream(scratch / "config/cells.toml") << cells;

    const std::string base = "cd '" + source_dir.string() + "' && '" + std::string(PROBECAP_BINARY) +
                             "' --config '" + (scratch / "config/probecap.toml").string() + "' --build '" +
                             (scratch / "build").string() + "' ";
    const std::string log = (scratch / "log.txt").string();
    ASSERT_EQ(std::system((base + "prepare > '" + log + "' 2>&1").c_str()), 0);
    const int status = std::system(
        (base + "characterise --library hd --corner tt_025C_1v80 --cell dfrtp_1 > '" + log + "' 2>&1").c_str());
    const std::string output = read(log);
    std::cout << output.substr(output.find("characterise:")) << std::endl;
    EXPECT_NE(status, 0);
    EXPECT_NE(output.find("Q is 1."), std::string::npos);
    EXPECT_NE(output.find("as the fall begins, not 0"), std::string::npos);
    EXPECT_FALSE(fs::exists(scratch / "build/cells/fresh/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__dfrtp_1.lib"));
    fs::remove_all(scratch);
}
