// Cases of cells with enable or storage states
#include <gtest/gtest.h>

#include <cstdio>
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

spice::BenchSettings settings() { return spice::BenchSettings{0.1, 1.5, 1.0, 0.01, 0.3, 0.5}; }

// hd tt ramp, 0.1224745 ns x 1.0 / 0.6
constexpr double ramp = 0.1224745e-9 / 0.6;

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
    const auto timing = spice::bench_timing(record(), settings(), ramp);
    const auto deck = spice::build_input_charge_deck(read(source_dir / "decks/input_charge.sp.in"), netlist, ebufn(),
                                                     record(), cases, timing,
                                                     (source_dir / "tests/cases/models_small.lib").string());
    EXPECT_NE(deck.body.find("xc0r c0r_a vpwr vgnd vnb vpb vpwr c0r_z sky130_fd_sc_hd__ebufn_4"), std::string::npos)
        << deck.body;
    EXPECT_NE(deck.body.find("xc0f c0f_a vpwr vgnd vnb vpb vpwr c0f_z sky130_fd_sc_hd__ebufn_4"), std::string::npos);
    // Z is driven by its own source with the driver off
    EXPECT_NE(deck.body.find("xc4r vgnd vpwr vgnd vnb vpb vpwr c4r_z"), std::string::npos);
    EXPECT_NE(deck.body.find("xc4f vgnd vpwr vgnd vnb vpb vpwr c4f_z"), std::string::npos);
}

TEST(States, FlopDeckDrivesReleaseAndPulse) {
    const auto table = measure::read_state_table(source_dir / "config/cells.toml");
    const auto cases = measure::cases_for_cell(table, "dfrtp_1", flop());
    kit::Subcircuit netlist{flop().name, {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}, ".subckt x\n.ends\n"};
    // a slower corner's ramp of 0.3 ns stretches every slot of the sequence
    const double slowest = 0.3e-9;
    const auto timing = spice::bench_timing(record(), settings(), slowest);
    const auto deck = spice::build_input_charge_deck(read(source_dir / "decks/input_charge.sp.in"), netlist, flop(),
                                                     record(), cases, timing,
                                                     (source_dir / "tests/cases/models_small.lib").string());
    // a flop keeps one instance per case, rising then falling
    EXPECT_EQ(deck.body.find("xc0r"), std::string::npos);
    EXPECT_NE(deck.body.find("xc0 "), std::string::npos);

    // case 0: D with RESET_B released at 0.3 ns, and the measured rise one settle after it
    EXPECT_NE(deck.body.find("vc0_reset_b c0_reset_b 0 pwl(0 0 3e-10 0 "), std::string::npos) << deck.body;
    EXPECT_NEAR(deck.probes[0].rise.start, 0.3e-9 + slowest + 1.5e-9, 1e-18);

    // case 5: CLK pulse one settle after the rising slot, the fall one settle after the pulse slot
    const double pulse = deck.probes[0].rise.start + slowest + 1.5e-9;
    char expected[64];
    std::snprintf(expected, sizeof expected, "vc5_clk c5_clk 0 pwl(0 0 %.12g 0 ", pulse);
    EXPECT_NE(deck.body.find(expected), std::string::npos) << expected;
    EXPECT_NEAR(deck.probes[5].fall.start, pulse + 2 * slowest + 0.5e-9 + 1.5e-9, 1e-18);
    EXPECT_EQ(deck.probes[5].rise.outputs.at("Q"), "v(c5_q)");
}

// The old fixed layout failed once a release started later than 0.796 ns before a 1 ns
// prelude, or a pulse outgrew the settle time. The derived layout places each event after
// the one before, so only a value that is not positive can fail, naming its key.
TEST(States, LateReleaseAndWidePulseStayInOrder) {
    auto late = settings();
    late.release_ns = 0.797;
    late.pulse_width_ns = 5.0;
    const auto timing = spice::bench_timing(record(), late, ramp);
    EXPECT_GT(timing.rise_start(), timing.release + timing.rise_ramp);
    EXPECT_GT(timing.pulse_start(), timing.rise_start() + timing.rise_ramp);
    EXPECT_GT(timing.fall_start(), timing.pulse_start() + timing.rise_ramp + 5e-9 + timing.fall_ramp);
    EXPECT_NE(spice::side_waveform("release", timing, 1.8).find("pwl(0 0 7.97e-10 0 "), std::string::npos);
    EXPECT_THROW(spice::side_waveform("glitch", timing, 1.8), std::runtime_error);

    const std::pair<const char*, double spice::BenchSettings::*> keys[] = {
        {"lead_ns", &spice::BenchSettings::lead_ns},       {"settle_ns", &spice::BenchSettings::settle_ns},
        {"tail_ns", &spice::BenchSettings::tail_ns},       {"release_ns", &spice::BenchSettings::release_ns},
        {"pulse_width_ns", &spice::BenchSettings::pulse_width_ns}};
    for (const auto& [key, field] : keys) {
        auto bad = settings();
        bad.*field = 0.001;
        EXPECT_NO_THROW(spice::bench_timing(record(), bad, ramp)) << key;
        bad.*field = 0;
        try {
            spice::bench_timing(record(), bad, ramp);
            ADD_FAILURE() << key << " = 0 was accepted";
        } catch (const std::invalid_argument& error) {
            EXPECT_NE(std::string(error.what()).find(std::string("bench.") + key), std::string::npos) << error.what();
        }
    }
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

TEST(States, LevelGuardJustInsideAndJustPast) {
    // 0.1 x 1.8 V = 0.18 V from either rail
    EXPECT_TRUE(measure::level_holds(0.1799, false, 1.8));
    EXPECT_FALSE(measure::level_holds(0.1801, false, 1.8));
    EXPECT_TRUE(measure::level_holds(1.6201, true, 1.8));
    EXPECT_FALSE(measure::level_holds(1.6199, true, 1.8));
    EXPECT_TRUE(measure::level_holds(-0.1799, false, 1.8));
    EXPECT_FALSE(measure::level_holds(1.9801, true, 1.8));
    // a level at the wrong rail
    EXPECT_FALSE(measure::level_holds(1.8, false, 1.8));
    EXPECT_FALSE(measure::level_holds(0.0, true, 1.8));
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

namespace {

struct ScratchRun {
    int status = 0;
    std::string output;
    bool written = false;  // the cell group was written
};

// Prepare a scratch project from the two edited configuration files, then characterise one
// hd tt cell.
ScratchRun characterise_in_scratch(const std::string& name, const std::string& config,
                                                    const std::string& cells, const std::string& cell) {
    const fs::path scratch = fs::temp_directory_path() / ("probecap-" + name + "-" + std::to_string(::getpid()));
    fs::remove_all(scratch);
    fs::create_directories(scratch / "config");
    std::ofstream(scratch / "config/probecap.toml") << config;
    std::ofstream(scratch / "config/cells.toml") << cells;

    const std::string base = "cd '" + source_dir.string() + "' && '" + std::string(PROBECAP_BINARY) +
                             "' --config '" + (scratch / "config/probecap.toml").string() + "' --build '" +
                             (scratch / "build").string() + "' ";
    const std::string log = (scratch / "log.txt").string();
    ScratchRun run;
    run.status = std::system((base + "prepare > '" + log + "' 2>&1").c_str());
    if (run.status == 0)
        run.status = std::system((base + "characterise --library hd --corner tt_025C_1v80 --cell " + cell + " > '" +
                                  log + "' 2>&1").c_str());
    run.output = read(log);
    run.written = fs::exists(scratch / "build/cells/fresh/sky130_fd_sc_hd__tt_025C_1v80" /
                             ("sky130_fd_sc_hd__" + cell + ".lib"));
    fs::remove_all(scratch);
    return run;
}

}  // namespace

// A case whose stored state is not what it claims fails its cell: CLK with D = 1
// stores Q = 1 at the rising edge, so an expected Q = 0 at the fall must stop the run.
TEST(States, WrongExpectedLevelFailsTheCell) {
    std::string cells = read(source_dir / "config/cells.toml");
    const std::string right = "label = \"CLK D=1 Q=0 RESET_B=1\"\nexpect_rise = { Q = 0 }\nexpect_fall = { Q = 1 }";
    ASSERT_NE(cells.find(right), std::string::npos);
    cells.replace(cells.find(right), right.size(),
                  "label = \"CLK D=1 Q=0 RESET_B=1\"\nexpect_rise = { Q = 0 }\nexpect_fall = { Q = 0 }");

    const ScratchRun run = characterise_in_scratch("expect", read(source_dir / "tests/cases/config/probecap.toml"), cells, "dfrtp_1");
    std::cout << run.output << std::endl;
    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.output.find("Q is 1."), std::string::npos);
    EXPECT_NE(run.output.find("as the fall begins, not 0"), std::string::npos);
    EXPECT_FALSE(run.written);
}

// A bench timing value that can't be laid out stops the run, naming library, corner, cell and key.
TEST(States, TimingErrorNamesLibraryCornerCellAndKey) {
    std::string config = read(source_dir / "tests/cases/config/probecap.toml");
    const std::string settle = "settle_ns = 1.5";
    ASSERT_NE(config.find(settle), std::string::npos);
    config.replace(config.find(settle), settle.size(), "settle_ns = 0");

    const ScratchRun run = characterise_in_scratch("timing", config, read(source_dir / "config/cells.toml"), "inv_2");
    std::cout << run.output << std::endl;
    EXPECT_NE(run.status, 0);
    EXPECT_NE(run.output.find("sky130_fd_sc_hd tt_025C_1v80 inv_2: bench.settle_ns is 0"), std::string::npos);
    EXPECT_FALSE(run.written);
}
