// probecap characterise
#include <algorithm>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "app/ageing.h"
#include "app/commands.h"
#include "app/config.h"
#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/netlist.h"
#include "liberty/writer.h"
#include "measure/charge.h"
#include "measure/miller.h"
#include "measure/states.h"
#include "measure/vectors.h"
#include "measure/waveform.h"
#include "spice/bench.h"
#include "spice/cache.h"
#include "spice/key.h"
#include "spice/runner.h"
#include "util/text.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace probecap::app {

namespace {

struct CellJob {
    const LibraryConfig* library = nullptr;
    std::string corner;
    std::string cell;        // short name
    std::string cell_name;   // full kit name
    kit::CornerRecord record;
    kit::KitCell kit_cell;
    std::vector<measure::BenchCase> cases;
    spice::BenchDeck deck;
    spice::Job job;

    std::string where() const { return library->name + " " + corner + " " + cell; }
};

struct MeasuredCase {
    measure::EdgeMeasurement rise;
    measure::EdgeMeasurement fall;
};

bool selected(const std::string& wanted, const std::string& name, const std::string& other_name = "") {
    return wanted.empty() || wanted == name || (!other_name.empty() && wanted == other_name);
}

std::string process_code(const std::string& corner) { return corner.substr(0, corner.find('_')); }

json read_prepared(const CommonOptions& options, const std::string& library, const std::string& corner) {
    return json::parse(read_file(corner_file(options, library, corner)));
}

// Take the slowest ramp over every configured library and corner, so that a cell's deck
// is the same whichever part of the configuration a run selects.
double slowest_ramp_of_run(const CommonOptions& options, const ProjectConfig& config) {
    std::vector<kit::CornerRecord> records;
    for (const auto& library : config.libraries)
        for (const auto& corner : config.corners)
            records.push_back(kit::corner_from_json(read_prepared(options, library.name, corner).at("record")));
    return spice::slowest_ramp(records);
}

CellJob plan_cell(const CommonOptions& options, const ProjectConfig& config, const std::string& scenario,
                  const LibraryConfig& library, const std::string& corner, const std::string& cell, const json& prepared,
                  const measure::StateTable& states, const std::string& template_text, double slowest,
                  const std::string& version_text, const std::string& models) {
    CellJob entry;
    entry.library = &library;
    entry.corner = corner;
    entry.cell = cell;
    entry.cell_name = library.cell_name(cell);
    try {
        entry.record = kit::corner_from_json(prepared.at("record"));
        entry.kit_cell = kit::kit_cell_from_json(prepared.at("cells").at(entry.cell_name));
        entry.cases = measure::cases_for_cell(states, cell, entry.kit_cell);
        const spice::BenchTiming timing = spice::bench_timing(entry.record, config.bench, slowest);
        const fs::path netlist_path =
            characterised_netlist_file(options, config, scenario, library.name, corner, entry.cell_name);
        const kit::Subcircuit netlist = kit::extract_spice_subckt(read_file(netlist_path), entry.cell_name);
        entry.deck = spice::build_input_charge_deck(template_text, netlist, entry.kit_cell, entry.record,
                                                    entry.cases, timing, models);
    } catch (const std::exception& error) {
        throw std::runtime_error(entry.where() + ": " + error.what());
    }

    entry.job.label = library.short_name + " " + process_code(corner) + " " + cell + " bench";
    entry.job.body = entry.deck.body;
    entry.job.key = spice::cache_key(entry.job.body, spice::model_files_of_deck(entry.job.body, fs::current_path()),
                                     version_text);
    entry.job.outputs = {"bench.txt"};
    return entry;
}

// Check the levels that a case relies on as one of its edges begins.
void check_levels(const measure::BenchCase& bench_case, const spice::EdgeProbe& probe,
                  const std::map<std::string, bool>& expected, const measure::Waveform& waveform, double supply,
                  const char* edge) {
    for (const auto& [output, level] : expected) {
        const double volts = measure::sample_at(waveform.time, waveform.column(probe.outputs.at(output)), probe.start);
        if (!measure::level_holds(volts, level, supply))
            throw std::runtime_error("case '" + bench_case.label + "': " + output + " is " + text::number(volts, 4) +
                                     " V as the " + edge + " begins, not " + (level ? "1" : "0"));
    }
}

std::vector<MeasuredCase> measure_cases(const CellJob& entry, const measure::Waveform& waveform) {
    const auto& slew = entry.record.slew;
    const double vdd = entry.deck.supply;
    std::vector<MeasuredCase> measured;
    for (std::size_t index = 0; index < entry.cases.size(); ++index) {
        const auto& bench_case = entry.cases[index];
        const auto& probe = entry.deck.probes[index];
        check_levels(bench_case, probe.rise, bench_case.expect_at_rise, waveform, vdd, "rise");
        check_levels(bench_case, probe.fall, bench_case.expect_at_fall, waveform, vdd, "fall");

        MeasuredCase edges;
        edges.rise = measure::measure_edge(waveform.time, waveform.column(probe.rise.voltage),
                                           waveform.column(probe.rise.current), slew.lower_rise / 100 * vdd,
                                           slew.upper_rise / 100 * vdd, true, probe.rise.start);
        edges.fall = measure::measure_edge(waveform.time, waveform.column(probe.fall.voltage),
                                           waveform.column(probe.fall.current), slew.lower_fall / 100 * vdd,
                                           slew.upper_fall / 100 * vdd, false, probe.fall.start);
        measured.push_back(edges);
    }
    return measured;
}

json case_json(const CellJob& entry, std::size_t index, const MeasuredCase& edges) {
    const auto& bench_case = entry.cases[index];
    json side = bench_case.side;
    for (const auto& [pin, wave] : bench_case.side_waves) side[pin] = wave;
    const char* mode = bench_case.mode == measure::CaseMode::switching ? "switching"
                       : bench_case.mode == measure::CaseMode::held    ? "held"
                                                                       : "state";
    return {{"pin", bench_case.pin},
            {"side", side},
            {"mode", mode},
            {"start", spice::runs_as_sequence(bench_case, entry.kit_cell) ? "sequence" : "dc"},
            {"written", bench_case.written},
            {"label", bench_case.label},
            {"rise_ff", edges.rise.capacitance * 1e15},
            {"fall_ff", edges.fall.capacitance * 1e15},
            {"rise_window_s", {edges.rise.t_start, edges.rise.t_end}},
            {"fall_window_s", {edges.fall.t_start, edges.fall.t_end}}};
}

json edge_miller_json(const measure::EdgeMiller& part) {
    return {{"written", part.written},          {"distance", part.distance},
            {"least_ff", part.least * 1e15},    {"least_held", part.least_held},
            {"greatest_ff", part.greatest * 1e15}, {"greatest_held", part.greatest_held}};
}

// Measure one finished bench, then write its results JSON and, unless the path is empty, its cell group.
void write_cell(const CellJob& entry, const spice::JobResult& result, const std::string& version,
                const fs::path& cell_json, const fs::path& cell_lib, const std::string& scenario) {
    if (!result.ok) {
        std::string joined;
        for (const auto& error : result.errors) joined += (joined.empty() ? "" : "; ") + error;
        throw std::runtime_error("ngspice run failed: " + joined);
    }
    const measure::Waveform waveform = measure::parse_wrdata(result.outputs.at("bench.txt"));
    const std::vector<MeasuredCase> measured = measure_cases(entry, waveform);

    // written value of each edge, the largest of the written cases
    std::vector<measure::EdgeValues> values;
    for (const auto& edges : measured) values.push_back({edges.rise.capacitance, edges.fall.capacitance});
    const auto picks = measure::written_picks(entry.cases, values, entry.kit_cell.measured_pins());
    std::map<std::string, liberty::PinCapacitance> written;
    json written_json = json::object();
    for (const auto& [pin, pick] : picks) {
        written[pin] = {values[pick.rise].rise, values[pick.fall].fall};
        written_json[pin] = {{"rise_ff", values[pick.rise].rise * 1e15},
                             {"fall_ff", values[pick.fall].fall * 1e15},
                             {"rise_case", entry.cases[pick.rise].label},
                             {"fall_case", entry.cases[pick.fall].label}};
    }

    // Miller part, reported and never written into the Liberty
    json miller_json = json::object();
    for (const auto& [pin, part] : measure::miller_parts(entry.cases, values, picks, entry.kit_cell.input_pins())) {
        if (part)
            miller_json[pin] = {{"rise", edge_miller_json(part->rise)}, {"fall", edge_miller_json(part->fall)}};
        else
            miller_json[pin] = "none";
    }

    json cases = json::array();
    for (std::size_t index = 0; index < measured.size(); ++index) cases.push_back(case_json(entry, index, measured[index]));

    const std::string group = liberty::write_cell(entry.kit_cell, entry.record, written);
    const json out = {{"library", entry.library->name},
                      {"corner", entry.corner},
                      {"scenario", scenario},
                      {"cell", entry.cell_name},
                      {"key", entry.job.key},
                      {"ngspice", version},
                      {"ramp_s", {{"rise", entry.deck.timing.rise_ramp}, {"fall", entry.deck.timing.fall_ramp}}},
                      {"cases", cases},
                      {"written", written_json},
                      {"miller", miller_json}};
    write_file_atomic(cell_json, out.dump(1) + "\n");
    if (!cell_lib.empty()) write_file_atomic(cell_lib, group);
}

}  // namespace

std::size_t characterise_cells(const CommonOptions& options, const ProjectConfig& config, const std::string& scenario,
                               const Selection& selection, const BenchTarget& target) {
    const std::string template_text = read_file("decks/input_charge.sp.in");
    const measure::StateTable states = measure::read_state_table(options.config.parent_path() / "cells.toml");
    const std::string version_text = spice::ngspice_version_text(options.ngspice);
    const std::string version = spice::ngspice_version_token(version_text);
    const double slowest = slowest_ramp_of_run(options, config);
    for (const auto& corner : target.corners)
        if (std::find(config.corners.begin(), config.corners.end(), corner) == config.corners.end())
            throw std::runtime_error(target.command + ": " + corner + " is not a corner of " + options.config.string());

    // decks
    std::vector<CellJob> cell_jobs;
    std::set<std::string> pairs;
    for (const auto& library : config.libraries) {
        if (!selected(selection.library, library.name, library.short_name)) continue;
        for (const auto& corner : config.corners) {
            if (!selected(selection.corner, corner) || !written_in(config, scenario, corner)) continue;
            if (!target.corners.empty() &&
                std::find(target.corners.begin(), target.corners.end(), corner) == target.corners.end())
                continue;
            const json prepared = read_prepared(options, library.name, corner);
            pairs.insert(pair_name(library.name, corner));
            for (const auto& cell : config.cells) {
                if (!selected(selection.cell, cell, library.cell_name(cell))) continue;
                if (!written_in(config, scenario, corner, library.cell_name(cell))) continue;
                cell_jobs.push_back(plan_cell(options, config, scenario, library, corner, cell, prepared, states,
                                              template_text, slowest, version_text, target.models));
            }
        }
    }
    if (cell_jobs.empty()) throw std::runtime_error(target.command + ": the selection matches no cell");

    // runs
    std::vector<spice::Job> jobs;
    for (const auto& entry : cell_jobs) jobs.push_back(entry.job);
    const std::vector<spice::JobResult> results = run_jobs(options, target.command, jobs);

    // Clear whole pairs first, so that a cell taken out of the configuration leaves no
    // group behind for the merge rule to pick up.
    if (selection.cell.empty()) {
        for (const auto& pair : pairs) {
            if (!target.cells.empty()) fs::remove_all(target.cells / pair);
            fs::remove_all(target.results / pair);
        }
    }

    // measurement and cell groups
    std::vector<std::string> failures;
    for (std::size_t index = 0; index < cell_jobs.size(); ++index) {
        const CellJob& entry = cell_jobs[index];
        const std::string pair = pair_name(entry.library->name, entry.corner);
        const fs::path cell_lib = target.cells.empty() ? fs::path() : target.cells / pair / (entry.cell_name + ".lib");
        const fs::path cell_json = target.results / pair / (entry.cell_name + ".json");
        if (!cell_lib.empty()) fs::remove(cell_lib);
        fs::remove(cell_json);
        try {
            write_cell(entry, results[index], version, cell_json, cell_lib, scenario);
        } catch (const std::exception& error) {
            failures.push_back(entry.job.label + ": " + error.what());
        }
    }

    std::cout << target.command << ": " << jobs.size() - failures.size() << " of " << jobs.size()
              << " cells written\n";
    if (!failures.empty()) {
        std::cerr << target.command << ": " << failures.size() << " cells failed and are left out:\n";
        for (const auto& failure : failures) std::cerr << "  " << failure << "\n";
    }
    return failures.size();
}

int run_characterise(const CommonOptions& options, const std::string& scenario, const Selection& selection) {
    const ProjectConfig config = load_config(options.config);
    if (std::find(config.scenarios.begin(), config.scenarios.end(), scenario) == config.scenarios.end())
        throw std::runtime_error("scenario " + scenario + " is not in scenarios of " + options.config.string());

    BenchTarget target;
    target.models = config.models;
    target.results = options.build / "results" / scenario;
    target.cells = options.build / "cells" / scenario;
    return characterise_cells(options, config, scenario, selection, target) == 0 ? 0 : 1;
}

}  // namespace probecap::app
