// Miller part against the direct check's own runs
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "app/commands.h"
#include "app/config.h"
#include "check/conditions.h"
#include "check/deck.h"
#include "check/header.h"
#include "check/liberty.h"
#include "check/measures.h"
#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/liberty_reader.h"
#include "kit/netlist.h"
#include "measure/charge.h"
#include "measure/miller.h"
#include "measure/vectors.h"
#include "measure/waveform.h"
#include "spice/bench.h"
#include "spice/runner.h"

namespace fs = std::filesystem;
using namespace probecap;

namespace {

const fs::path source_dir = PROBECAP_SOURCE_DIR;
const std::string cell_name = "sky130_fd_sc_hd__nand3_2";
const std::string corner = "tt_025C_1v80";

spice::JobResult run(const std::string& label, const std::string& body, const std::vector<std::string>& outputs) {
    spice::Job job;
    job.label = label;
    job.key = label;
    job.body = body;
    job.outputs = outputs;
    const fs::path folder = fs::temp_directory_path() / (label + "-" + std::to_string(::getpid()));
    auto result = spice::run_job(job, folder, spice::RunSettings{});
    fs::remove_all(folder);
    return result;
}

// Miller part of B from the product's bench: every case of B in one deck
measure::PinMiller product_part(const app::ProjectConfig& config) {
    const app::LibraryConfig& library = config.library("hd");
    const kit::LibertyGroup kit_library = kit::read_liberty(library.liberty_for(corner), {cell_name});
    const kit::CornerRecord record = kit::read_corner_record(kit_library, library.name, corner, library.slew_index);
    const kit::KitCell cell = kit::read_kit_cell(kit_library, cell_name);
    const kit::Subcircuit netlist = kit::extract_spice_subckt(app::read_file(library.netlist), cell_name);
    std::vector<measure::BenchCase> cases;
    for (const auto& bench_case : measure::combinational_cases(cell))
        if (bench_case.pin == "B") cases.push_back(bench_case);

    const double ramp = std::max(record.rise_ramp_seconds(), record.fall_ramp_seconds());
    const auto timing = spice::bench_timing(record, config.bench, ramp);
    const auto deck = spice::build_input_charge_deck(app::read_file(source_dir / "decks/input_charge.sp.in"), netlist,
                                                     cell, record, cases, timing, config.models);
    const auto result = run("probecap-miller-bench", deck.body, {"bench.txt"});
    if (!result.ok) throw std::runtime_error("bench run failed: " + result.log);

    const auto waveform = measure::parse_wrdata(result.outputs.at("bench.txt"));
    const double vdd = deck.supply;
    const auto& slew = record.slew;
    std::vector<measure::EdgeValues> values;
    for (const auto& probe : deck.probes) {
        const auto rise = measure::measure_edge(waveform.time, waveform.column(probe.rise.voltage),
                                                waveform.column(probe.rise.current), slew.lower_rise / 100 * vdd,
                                                slew.upper_rise / 100 * vdd, true, probe.rise.start);
        const auto fall = measure::measure_edge(waveform.time, waveform.column(probe.fall.voltage),
                                                waveform.column(probe.fall.current), slew.lower_fall / 100 * vdd,
                                                slew.upper_fall / 100 * vdd, false, probe.fall.start);
        values.push_back({rise.capacitance * 1e15, fall.capacitance * 1e15});
    }
    const auto picks = measure::written_picks(cases, values, {"B"});
    return *measure::miller_parts(cases, values, picks, cell.input_pins()).at("B");
}

// B switching with A = C = 1 and held by A = 0, C = 1 and by A = 1, C = 0, in the check's own deck
std::vector<check::EdgeValues> direct_values(const app::ProjectConfig& config) {
    const app::LibraryConfig& library = config.library("hd");
    const check::liberty::Group kit_library = check::liberty::read(library.liberty_for(corner), {cell_name});
    const check::KitHeader header = check::read_kit_header(kit_library, library.name, corner,
                                                           check::SlewIndexSource::driver_waveform);
    const auto conditions = check::parse_conditions(
        "[nand3_2]\nA = [{ B = 1, C = 1 }]\nC = [{ A = 1, B = 1 }]\n"
        "B = [{ A = 1, C = 1 }, { A = 0, C = 1 }, { A = 1, C = 0 }]\n",
        "miller.toml").at("nand3_2");
    const check::DirectDeck deck = check::build_direct_deck(
        app::read_file(source_dir / "check/direct_charge.sp.in"), check::spice_netlist(library.netlist, cell_name),
        cell_name, conditions, header, check::model_section_lines(config.models, check::model_section(corner)));
    const auto result = run("probecap-miller-direct", deck.body, {});
    if (!result.ok) throw std::runtime_error("direct run failed: " + result.log);

    // keep the three B conditions in their listed order
    const auto all = check::direct_values(result.log, deck);
    std::vector<check::EdgeValues> b_values;
    for (std::size_t index = 0; index < deck.conditions.size(); ++index)
        if (deck.conditions[index].pin == "B") b_values.push_back(all[index]);
    return b_values;
}

}  // namespace

// hd tt nand3_2 B, both edges, both held references: the product's Miller part against the
// same switching and held cases simulated by the direct check's own deck and measures. The
// rise parts are about 0.39 and 1.23 fF and the fall parts 0.09 and 0.92 fF, so 0.02 fF
// catches a factor of 2, a swapped edge or a swapped reference.
TEST(MillerDirect, Nand3BAgainstTheDirectRuns) {
    const app::ProjectConfig config = app::load_config(source_dir / "tests/cases/config/probecap.toml");
    std::cout << "miller: hd tt nand3_2 through the product bench and the direct deck" << std::endl;
    const measure::PinMiller product = product_part(config);
    const auto direct = direct_values(config);
    ASSERT_EQ(direct.size(), 3u);

    const double rise_least = direct[0].rise - direct[1].rise;
    const double rise_greatest = direct[0].rise - direct[2].rise;
    const double fall_least = direct[0].fall - direct[1].fall;
    const double fall_greatest = direct[0].fall - direct[2].fall;
    std::cout << "rise: product " << product.rise.least << " and " << product.rise.greatest << " fF, direct "
              << rise_least << " and " << rise_greatest << " fF" << std::endl;
    std::cout << "fall: product " << product.fall.least << " and " << product.fall.greatest << " fF, direct "
              << fall_least << " and " << fall_greatest << " fF" << std::endl;

    for (const auto* edge : {&product.rise, &product.fall}) {
        EXPECT_EQ(edge->written, "A=1 C=1");
        EXPECT_EQ(edge->distance, 1u);
        EXPECT_EQ(edge->least_held, "A=0 C=1");
        EXPECT_EQ(edge->greatest_held, "A=1 C=0");
    }
    EXPECT_NEAR(product.rise.least, rise_least, 0.02);
    EXPECT_NEAR(product.rise.greatest, rise_greatest, 0.02);
    EXPECT_NEAR(product.fall.least, fall_least, 0.02);
    EXPECT_NEAR(product.fall.greatest, fall_greatest, 0.02);
}
