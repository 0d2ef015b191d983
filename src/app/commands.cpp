// probecap subcommands
#include "app/commands.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <nlohmann/json.hpp>

#include "app/config.h"
#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/lef.h"
#include "kit/liberty_reader.h"
#include "kit/netlist.h"
#include "liberty/writer.h"
#include "measure/charge.h"
#include "measure/states.h"
#include "measure/vectors.h"
#include "measure/waveform.h"
#include "spice/bench.h"
#include "spice/cache.h"
#include "spice/key.h"
#include "spice/runner.h"

namespace fs = std::filesystem;

namespace probecap::app {

namespace {

std::string process_code(const std::string& corner) { return corner.substr(0, corner.find('_')); }

std::string pair_name(const std::string& library, const std::string& corner) { return library + "__" + corner; }

bool selected(const std::string& wanted, const std::string& name, const std::string& other_name = "") {
    return wanted.empty() || wanted == name || (!other_name.empty() && wanted == other_name);
}

struct CellJob {
    const LibraryConfig* library = nullptr;
    std::string corner;
    std::string cell;        // short name
    std::string cell_name;   // full kit name
    kit::CornerRecord record;
    kit::KitCell kit_cell;
    std::vector<measure::BenchCase> cases;
    spice::BenchDeck deck;
};

}  // namespace

std::vector<spice::JobResult> run_jobs(const CommonOptions& options, const std::string& command,
                                       const std::vector<spice::Job>& jobs) {
    spice::RunSettings settings;
    settings.ngspice = options.ngspice;
    const spice::ResultCache cache(options.build / "cache");
    spice::JobPool pool(options.build / "run", settings);
    pool.cache = &cache;
    pool.on_done = [](const spice::Job& job, const spice::JobResult& result, std::size_t done, std::size_t total) {
        std::ostringstream line;
        if (!result.cache_note.empty()) line << "warning: " << result.cache_note << "\n";
        line << "[" << done << "/" << total << "] " << job.label << " " << std::fixed << std::setprecision(1)
             << result.seconds << " s " << (result.cache_hit ? "hit" : "miss") << (result.ok ? "" : " FAILED");
        std::cout << line.str() << std::endl;
    };
    const std::vector<spice::JobResult> results = pool.run(jobs);

    std::size_t hits = 0, failed = 0;
    for (const auto& result : results) {
        hits += result.cache_hit ? 1 : 0;
        failed += result.ok ? 0 : 1;
    }
    std::cout << command << ": " << jobs.size() << " ngspice jobs, " << hits << " cache hits, "
              << jobs.size() - hits << " misses, " << failed << " failed" << std::endl;
    return results;
}

std::string read_file(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_file_atomic(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    const fs::path temporary = path.string() + ".tmp";
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) throw std::runtime_error("cannot write " + temporary.string());
        out << text;
        if (!out) throw std::runtime_error("write failed: " + temporary.string());
    }
    fs::rename(temporary, path);
}

fs::path corner_file(const CommonOptions& options, const std::string& library, const std::string& corner) {
    return options.build / "corners" / (pair_name(library, corner) + ".json");
}

fs::path netlist_file(const CommonOptions& options, const std::string& library, const std::string& cell_name) {
    return options.build / "netlists" / library / (cell_name + ".sp");
}

int run_prepare(const CommonOptions& options) {
    const ProjectConfig config = load_config(options.config);

    for (const auto& library : config.libraries) {
        std::set<std::string> cell_names;
        for (const auto& cell : config.cells) cell_names.insert(library.cell_name(cell));

        // netlists
        std::cout << "prepare: " << library.name << " netlists from " << library.netlist << "\n";
        const std::string source = read_file(library.netlist);
        std::vector<kit::Rewrite> rewrites;
        for (const auto& cell_name : cell_names) {
            kit::Subcircuit subckt = library.netlist_format == "spice"
                                         ? kit::extract_spice_subckt(source, cell_name)
                                         : kit::convert_cdl_subckt(source, cell_name, rewrites);
            write_file_atomic(netlist_file(options, library.name, cell_name), subckt.text);
        }
        if (library.netlist_format == "cdl")
            write_file_atomic(options.build / "netlists" / library.name / "REWRITES.md",
                              kit::rewrites_markdown(rewrites));

        // corner records and cell views
        const std::string lef_text = read_file(library.lef);
        for (const auto& corner : config.corners) {
            const std::string liberty_path = library.liberty_for(corner);
            std::cout << "prepare: " << library.name << " " << corner << " header from " << liberty_path << "\n";
            const kit::LibertyGroup kit_library = kit::read_liberty(liberty_path, cell_names);
            const kit::CornerRecord record =
                kit::read_corner_record(kit_library, library.name, corner, library.slew_index);

            nlohmann::json out;
            out["record"] = kit::to_json(record);
            out["cells"] = nlohmann::json::object();
            for (const auto& cell_name : cell_names) {
                kit::KitCell cell = kit::read_kit_cell(kit_library, cell_name);
                cell.area = kit::lef_cell_area(lef_text, cell_name);
                out["cells"][cell_name] = kit::to_json(cell);
            }
            write_file_atomic(corner_file(options, library.name, corner), out.dump(1) + "\n");
        }
    }
    return 0;
}

int run_characterise(const CommonOptions& options, const std::string& scenario, const Selection& selection) {
    const ProjectConfig config = load_config(options.config);
    if (scenario != "fresh")
        throw std::runtime_error("scenario '" + scenario + "' is not built in this release");

    const std::string template_text = read_file("decks/input_charge.sp.in");
    const measure::StateTable states = measure::read_state_table(options.config.parent_path() / "cells.toml");
    const std::string version_text = spice::ngspice_version_text(options.ngspice);
    const std::string version = spice::ngspice_version_token(version_text);

    // decks
    std::vector<CellJob> cell_jobs;
    std::vector<spice::Job> jobs;
    std::set<std::string> pairs;
    for (const auto& library : config.libraries) {
        if (!selected(selection.library, library.name, library.short_name)) continue;
        for (const auto& corner : config.corners) {
            if (!selected(selection.corner, corner)) continue;
            const nlohmann::json prepared = nlohmann::json::parse(read_file(corner_file(options, library.name, corner)));
            const kit::CornerRecord record = kit::corner_from_json(prepared.at("record"));
            pairs.insert(pair_name(library.name, corner));

            for (const auto& cell : config.cells) {
                if (!selected(selection.cell, cell, library.cell_name(cell))) continue;
                CellJob entry;
                entry.library = &library;
                entry.corner = corner;
                entry.cell = cell;
                entry.cell_name = library.cell_name(cell);
                entry.record = record;
                entry.kit_cell = kit::kit_cell_from_json(prepared.at("cells").at(entry.cell_name));
                entry.cases = measure::cases_for_cell(states, cell, entry.kit_cell);
                bool waves = false;
                for (const auto& bench_case : entry.cases) waves = waves || !bench_case.side_waves.empty();
                const spice::BenchTiming timing = spice::bench_timing(record, config.bench, waves);
                const kit::Subcircuit netlist = kit::extract_spice_subckt(
                    read_file(netlist_file(options, library.name, entry.cell_name)), entry.cell_name);
                entry.deck = spice::build_input_charge_deck(template_text, netlist, entry.kit_cell, record,
                                                            entry.cases, timing, config.bench, config.models);

                spice::Job job;
                job.label = library.short_name + " " + process_code(corner) + " " + cell + " bench";
                job.body = entry.deck.body;
                job.key = spice::cache_key(job.body, spice::model_files_of_deck(job.body, fs::current_path()),
                                           version_text);
                job.outputs = {"bench.txt"};
                jobs.push_back(job);
                cell_jobs.push_back(std::move(entry));
            }
        }
    }
    if (jobs.empty()) throw std::runtime_error("characterise: the selection matches no cell");

    // runs
    const std::vector<spice::JobResult> results = run_jobs(options, "characterise", jobs);

    // Clear whole pairs first, so that a cell taken out of the configuration leaves no
    // group behind for the merge rule to pick up.
    if (selection.cell.empty()) {
        for (const auto& pair : pairs) {
            fs::remove_all(options.build / "cells" / scenario / pair);
            fs::remove_all(options.build / "results" / scenario / pair);
        }
    }

    // measurement and cell groups
    std::vector<std::string> failures;
    for (std::size_t index = 0; index < jobs.size(); ++index) {
        const CellJob& entry = cell_jobs[index];
        const spice::JobResult& result = results[index];
        const fs::path cell_lib = options.build / "cells" / scenario / pair_name(entry.library->name, entry.corner) /
                                  (entry.cell_name + ".lib");
        const fs::path cell_json = options.build / "results" / scenario /
                                   pair_name(entry.library->name, entry.corner) / (entry.cell_name + ".json");
        fs::remove(cell_lib);
        fs::remove(cell_json);
        try {
            if (!result.ok) {
                std::string joined;
                for (const auto& error : result.errors) joined += (joined.empty() ? "" : "; ") + error;
                throw std::runtime_error("ngspice run failed: " + joined);
            }
            const measure::Waveform waveform = measure::parse_wrdata(result.outputs.at("bench.txt"));
            const kit::CornerRecord& record = entry.record;
            const double vdd = entry.deck.supply;
            const auto& timing = entry.deck.timing;

            nlohmann::json cases = nlohmann::json::array();
            std::map<std::string, std::vector<measure::EdgePair>> written_cases;
            std::vector<measure::EdgeValues> values;
            for (std::size_t k = 0; k < entry.cases.size(); ++k) {
                const auto& bench_case = entry.cases[k];
                const auto& probe = entry.deck.probes[k];
                const auto& voltage = waveform.column(probe.voltage);
                const auto& current = waveform.column(probe.current);
                const auto rise = measure::measure_edge(waveform.time, voltage, current,
                                                        record.slew.lower_rise / 100 * vdd,
                                                        record.slew.upper_rise / 100 * vdd, true, 0.0);
                const auto fall = measure::measure_edge(waveform.time, voltage, current,
                                                        record.slew.lower_fall / 100 * vdd,
                                                        record.slew.upper_fall / 100 * vdd, false,
                                                        timing.fall_start());
                // the state that the case relies on, as each measured edge begins
                for (const auto& [expected, at, edge] :
                     {std::tuple{&bench_case.expect_at_rise, timing.rise_start(), "rise"},
                      std::tuple{&bench_case.expect_at_fall, timing.fall_start(), "fall"}}) {
                    for (const auto& [output, level] : *expected) {
                        const double volts = measure::sample_at(waveform.time, waveform.column(probe.outputs.at(output)), at);
                        if (std::abs(volts - (level ? vdd : 0.0)) > 0.1 * vdd)
                            throw std::runtime_error("case '" + bench_case.label + "': " + output + " is " +
                                                     std::to_string(volts) + " V as the " + edge +
                                                     " begins, not " + (level ? "1" : "0"));
                    }
                }
                values.push_back({rise.capacitance, fall.capacitance});
                if (bench_case.written) written_cases[bench_case.pin].push_back({rise.capacitance, fall.capacitance});

                nlohmann::json side = bench_case.side;
                for (const auto& [pin, wave] : bench_case.side_waves) side[pin] = wave;
                const char* mode = bench_case.mode == measure::CaseMode::switching ? "switching"
                                   : bench_case.mode == measure::CaseMode::held    ? "held"
                                                                                   : "state";
                cases.push_back({{"pin", bench_case.pin},
                                 {"side", side},
                                 {"mode", mode},
                                 {"written", bench_case.written},
                                 {"label", bench_case.label},
                                 {"rise_ff", rise.capacitance * 1e15},
                                 {"fall_ff", fall.capacitance * 1e15},
                                 {"rise_window_s", {rise.t_start, rise.t_end}},
                                 {"fall_window_s", {fall.t_start, fall.t_end}}});
            }

            // written value: largest of each edge over the written cases
            std::map<std::string, liberty::PinCapacitance> written;
            std::map<std::string, measure::EdgeValues> written_values;
            nlohmann::json written_json = nlohmann::json::object();
            for (const auto& pin : entry.kit_cell.pins) {
                if (pin.direction != "input" && pin.three_state.empty()) continue;
                auto found = written_cases.find(pin.name);
                if (found == written_cases.end())
                    throw std::runtime_error("pin " + pin.name + " has no written case");
                const measure::EdgePair largest = measure::largest_per_edge(found->second);
                written[pin.name] = {largest.rise, largest.fall};
                written_values[pin.name] = {largest.rise, largest.fall};
                written_json[pin.name] = {{"rise_ff", largest.rise * 1e15}, {"fall_ff", largest.fall * 1e15}};
            }

            // Miller part, reported and never written into the Liberty
            nlohmann::json miller_json = nlohmann::json::object();
            for (const auto& [pin, part] : measure::miller_parts(entry.cases, values, written_values)) {
                if (part) miller_json[pin] = {{"rise_ff", part->rise * 1e15}, {"fall_ff", part->fall * 1e15}};
                else miller_json[pin] = "none";
            }

            const std::string group = liberty::write_cell(entry.kit_cell, record, written);
            nlohmann::json out = {{"library", entry.library->name},
                                  {"corner", entry.corner},
                                  {"scenario", scenario},
                                  {"cell", entry.cell_name},
                                  {"key", jobs[index].key},
                                  {"ngspice", version},
                                  {"ramp_s", {{"rise", timing.rise_ramp}, {"fall", timing.fall_ramp}}},
                                  {"cases", cases},
                                  {"written", written_json},
                                  {"miller", miller_json}};
            write_file_atomic(cell_json, out.dump(1) + "\n");
            write_file_atomic(cell_lib, group);
        } catch (const std::exception& error) {
            failures.push_back(jobs[index].label + ": " + error.what());
        }
    }

    std::cout << "characterise: " << jobs.size() - failures.size() << " of " << jobs.size() << " cells written\n";
    if (!failures.empty()) {
        std::cerr << "characterise: " << failures.size() << " cells failed and are left out:\n";
        for (const auto& failure : failures) std::cerr << "  " << failure << "\n";
        return 1;
    }
    return 0;
}

int run_header(const CommonOptions& options, const std::string& scenario, const std::string& library,
               const std::string& corner, const fs::path& output) {
    const ProjectConfig config = load_config(options.config);
    const LibraryConfig& entry = config.library(library);
    const nlohmann::json prepared = nlohmann::json::parse(read_file(corner_file(options, entry.name, corner)));
    const kit::CornerRecord record = kit::corner_from_json(prepared.at("record"));
    const std::string version = spice::ngspice_version_token(spice::ngspice_version_text(options.ngspice));

    const std::string note = "Generated by make (probecap header and probecap characterise --scenario " + scenario +
                             ", merged by the Makefile). Header values are read from the kit's " +
                             record.kit_library_name + "; every capacitance is measured by ProbeCap in " +
                             version + ".";
    const std::string text = liberty::write_header(record, scenario, note);
    if (output.empty()) {
        std::cout << text;
    } else {
        write_file_atomic(output, text);
    }
    return 0;
}

}  // namespace probecap::app
