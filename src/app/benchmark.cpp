// probecap benchmark
#include "app/benchmark.h"

#include <sched.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "app/config.h"
#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/netlist.h"
#include "measure/charge.h"
#include "measure/states.h"
#include "measure/waveform.h"
#include "spice/bench.h"
#include "spice/key.h"
#include "spice/runner.h"
#include "util/text.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace probecap::app {

namespace {

using Clock = std::chrono::steady_clock;

// Cores this process may run on, which taskset or a CI runner can restrict
int usable_cores() {
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) != 0) throw std::runtime_error("benchmark: sched_getaffinity failed");
    return CPU_COUNT(&set);
}

double seconds_since(Clock::time_point start) {
    return std::chrono::duration<double>(Clock::now() - start).count();
}

struct ProbecapRun {
    double seconds = 0;
    std::size_t runs = 0;
    WrittenValues written;
};

struct EdgeRun {
    std::string library;  // short name
    std::string cell;
    std::string pin;
    std::size_t case_index = 0;
    bool written = false;
    bool rising = true;
    kit::SlewThresholds slew;
    spice::BenchDeck deck;
};

struct ReferenceRun {
    double seconds = 0;
    std::size_t runs = 0;
    WrittenValues written;
};

spice::ProgramOutput run_probecap(const std::vector<std::string>& arguments) {
    std::vector<std::string> command = {fs::read_symlink("/proc/self/exe").string()};
    command.insert(command.end(), arguments.begin(), arguments.end());
    spice::ProgramOutput run = spice::run_program(command);
    std::cout << run.output;
    if (run.exit_status != 0)
        throw std::runtime_error("benchmark: probecap " + arguments.back() + " exited with status " +
                                 std::to_string(run.exit_status));
    return run;
}

std::size_t count_of(const std::string& output, const std::string& before, const std::string& after) {
    const std::size_t start = output.find(before);
    if (start == std::string::npos) throw std::runtime_error("benchmark: no '" + before + "' in the output");
    const std::size_t end = output.find(after, start + before.size());
    return std::stoul(output.substr(start + before.size(), end - start - before.size()));
}

ProbecapRun time_probecap(const CommonOptions& options, const fs::path& sample_config, const fs::path& build,
                          const BenchmarkOptions& benchmark, const ProjectConfig& config) {
    const std::vector<std::string> common = {"--config", sample_config.string(), "--build", build.string(),
                                             "--ngspice", options.ngspice};
    std::vector<std::string> prepare = common;
    prepare.push_back("prepare");
    run_probecap(prepare);

    std::vector<std::string> characterise = common;
    characterise.push_back("characterise");
    const auto start = Clock::now();
    const spice::ProgramOutput output = run_probecap(characterise);
    ProbecapRun run;
    run.seconds = seconds_since(start);
    run.runs = count_of(output.output, "characterise: ", " ngspice jobs");
    if (count_of(output.output, "jobs, ", " cache hits") != 0)
        throw std::runtime_error("benchmark: the ProbeCap run hit a cache that should be empty");

    // written values from the results
    for (const auto& library : config.libraries)
        for (const auto& cell : benchmark.cells) {
            const fs::path path = build / "results" / "fresh" / pair_name(library.name, benchmark.corner) /
                                  (library.cell_name(cell) + ".json");
            const json result = json::parse(read_file(path));
            for (const auto& [pin, values] : result.at("written").items())
                for (const char* edge : {"rise", "fall"})
                    run.written[library.short_name + " " + cell + " " + pin + " " + edge] =
                        values.at(std::string(edge) + "_ff").get<double>();
        }
    return run;
}

// Write one deck per case and edge that reads its models through .lib, as a characteriser
// with a run per case and edge does, on the same cases and timing as the bench.
std::vector<EdgeRun> plan_reference(const ProjectConfig& config, const fs::path& build,
                                    const BenchmarkOptions& benchmark, const fs::path& sample_config) {
    const std::string template_text = read_file("decks/input_charge.sp.in");
    const measure::StateTable states = measure::read_state_table(sample_config.parent_path() / "cells.toml");

    std::vector<kit::CornerRecord> records;
    std::map<std::string, json> prepared;
    for (const auto& library : config.libraries) {
        prepared[library.name] =
            json::parse(read_file(build / "corners" / (pair_name(library.name, benchmark.corner) + ".json")));
        records.push_back(kit::corner_from_json(prepared[library.name].at("record")));
    }
    const double slowest = spice::slowest_ramp(records);

    std::vector<EdgeRun> runs;
    for (const auto& library : config.libraries) {
        const kit::CornerRecord record = kit::corner_from_json(prepared[library.name].at("record"));
        const spice::BenchTiming timing = spice::bench_timing(record, config.bench, slowest);
        for (const auto& cell : benchmark.cells) {
            const std::string cell_name = library.cell_name(cell);
            const kit::KitCell kit_cell = kit::kit_cell_from_json(prepared[library.name].at("cells").at(cell_name));
            const kit::Subcircuit netlist = kit::extract_spice_subckt(
                read_file(build / "netlists" / library.name / (cell_name + ".sp")), cell_name);
            const auto cases = measure::cases_for_cell(states, cell, kit_cell);
            for (std::size_t index = 0; index < cases.size(); ++index)
                for (const bool rising : {true, false}) {
                    EdgeRun run{library.short_name, cell, cases[index].pin, index, cases[index].written, rising,
                                record.slew, {}};
                    run.deck = spice::build_input_charge_deck(
                        template_text, netlist, kit_cell, record, {cases[index]}, timing, config.models,
                        spice::ModelLoading::lib_call, rising ? spice::EdgeSet::rise : spice::EdgeSet::fall);
                    runs.push_back(std::move(run));
                }
        }
    }
    return runs;
}

ReferenceRun time_reference(const CommonOptions& options, const fs::path& build, const std::vector<EdgeRun>& plan) {
    std::vector<spice::Job> jobs;
    for (std::size_t index = 0; index < plan.size(); ++index) {
        spice::Job job;
        job.label = plan[index].library + " " + plan[index].cell + " case " + std::to_string(plan[index].case_index) +
                    (plan[index].rising ? " rise" : " fall");
        job.key = "benchmark-" + std::to_string(index);
        job.body = plan[index].deck.body;
        job.outputs = {"bench.txt"};
        jobs.push_back(job);
    }

    // runs, with no cache
    spice::RunSettings settings;
    settings.ngspice = options.ngspice;
    spice::JobPool pool(build / "run", settings);
    pool.on_done = [](const spice::Job& job, const spice::JobResult& result, std::size_t done, std::size_t total) {
        std::ostringstream line;
        line << "[" << done << "/" << total << "] " << job.label << " " << text::number(result.seconds, 1, 'f')
             << " s" << (result.ok ? "" : " FAILED");
        std::cout << line.str() << std::endl;
    };
    const auto start = Clock::now();
    const std::vector<spice::JobResult> results = pool.run(jobs);
    ReferenceRun run;
    run.seconds = seconds_since(start);
    run.runs = jobs.size();

    // largest written case of each pin and edge
    for (std::size_t index = 0; index < plan.size(); ++index) {
        const EdgeRun& edge = plan[index];
        if (!results[index].ok) throw std::runtime_error("benchmark: " + jobs[index].label + " failed");
        if (!edge.written) continue;

        const measure::Waveform waveform = measure::parse_wrdata(results[index].outputs.at("bench.txt"));
        const spice::EdgeProbe& probe = edge.rising ? edge.deck.probes[0].rise : edge.deck.probes[0].fall;
        const double vdd = edge.deck.supply;
        const double lower = (edge.rising ? edge.slew.lower_rise : edge.slew.lower_fall) / 100 * vdd;
        const double upper = (edge.rising ? edge.slew.upper_rise : edge.slew.upper_fall) / 100 * vdd;
        const auto measured = measure::measure_edge(waveform.time, waveform.column(probe.voltage),
                                                    waveform.column(probe.current), lower, upper, edge.rising,
                                                    probe.start);
        const std::string key = edge.library + " " + edge.cell + " " + edge.pin + " " + (edge.rising ? "rise" : "fall");
        const double femtofarads = measured.capacitance * 1e15;
        if (!std::isfinite(femtofarads))
            throw std::runtime_error("benchmark: " + jobs[index].label + " measured a charge that is not a number");
        const auto [entry, first] = run.written.emplace(key, femtofarads);
        if (!first) entry->second = std::max(entry->second, femtofarads);
    }
    return run;
}

std::string report_markdown(const ProbecapRun& probecap, const ReferenceRun& reference,
                            const BenchmarkOptions& benchmark, const std::string& commit, const std::string& version,
                            const ValueComparison& comparison, double tolerance_ff) {
    std::ostringstream out;
    out << "Generated by `make benchmark` (probecap benchmark).\n\n";
    out << "# Benchmark\n\n";
    out << "ProbeCap measures every case of a cell in one ngspice run, with the model section written out line by "
           "line. The reference method runs ngspice once for each case and edge and loads the models through "
           "`.lib`, as characterisers with a run per arc do. Both start from an empty cache and use two ngspice "
           "runs at a time, each on one thread.\n\n";
    out << "The sample is";
    for (std::size_t index = 0; index < benchmark.cells.size(); ++index)
        out << (index ? " and " : " ") << benchmark.cells[index];
    out << " of both libraries at " << benchmark.corner << ". This run was made by probecap `" << commit
        << "` with " << version << " on " << usable_cores() << " of the machine's " << std::thread::hardware_concurrency()
        << " cores.\n\n";
    out << "| method | ngspice runs | wall time (s) |\n";
    out << "| --- | ---: | ---: |\n";
    out << "| ProbeCap, one run per cell | " << probecap.runs << " | " << text::number(probecap.seconds, 1, 'f')
        << " |\n";
    out << "| one run per case and edge, models through .lib | " << reference.runs << " | "
        << text::number(reference.seconds, 1, 'f') << " |\n";
    out << "| ratio, reference over ProbeCap | " << text::number(double(reference.runs) / probecap.runs, 1, 'f')
        << " | " << text::number(reference.seconds / probecap.seconds, 1, 'f') << " |\n\n";
    out << agreement_text(comparison, tolerance_ff) << "\n\n";

    // every value of both methods
    out << "| library, cell, pin and edge | ProbeCap (fF) | one run per case and edge (fF) | difference (fF) |\n";
    out << "| --- | ---: | ---: | ---: |\n";
    for (const auto& [key, value] : probecap.written) {
        const double other = reference.written.at(key);
        out << "| " << key << " | " << text::number(value, 7) << " | " << text::number(other, 7) << " | "
            << text::number(other - value, 2) << " |\n";
    }
    return out.str();
}

}  // namespace

void write_sample_config(const fs::path& config, const fs::path& folder, const BenchmarkOptions& benchmark) {
    toml::table root = toml::parse_file(config.string());
    toml::array cells;
    for (const auto& cell : benchmark.cells) cells.push_back(cell);
    root.insert_or_assign("cells", cells);
    root.insert_or_assign("corners", toml::array{benchmark.corner});

    // Drop the tables of other scenarios, because they name cells and corners left out here.
    root.insert_or_assign("scenarios", toml::array{"fresh"});
    for (const char* table : {"ageing", "vinv", "extract", "extracted"}) root.erase(table);

    fs::create_directories(folder);
    std::ostringstream text;
    text << root << "\n";
    write_file_atomic(folder / "probecap.toml", text.str());
    fs::copy_file(config.parent_path() / "cells.toml", folder / "cells.toml", fs::copy_options::overwrite_existing);
}

ValueComparison compare_values(const WrittenValues& probecap, const WrittenValues& reference, double tolerance_ff) {
    if (!(tolerance_ff > 0) || !std::isfinite(tolerance_ff))
        throw std::invalid_argument("benchmark: the tolerance must be a positive number");
    for (const auto* values : {&probecap, &reference})
        for (const auto& [key, value] : *values)
            if (!std::isfinite(value))
                throw std::runtime_error("benchmark: " + std::string(values == &probecap ? "ProbeCap" : "the reference") +
                                         " value of " + key + " is not a finite number");
    for (const auto& [key, value] : reference)
        if (!probecap.count(key)) throw std::runtime_error("benchmark: ProbeCap wrote no value for " + key);

    ValueComparison comparison;
    for (const auto& [key, value] : probecap) {
        const auto other = reference.find(key);
        if (other == reference.end()) throw std::runtime_error("benchmark: the reference wrote no value for " + key);
        const double difference = std::fabs(other->second - value);
        if (comparison.values == 0 || difference > comparison.largest_ff) {
            comparison.largest_ff = difference;
            comparison.largest_at = key;
        }
        if (difference > tolerance_ff) comparison.beyond.push_back(key);
        ++comparison.values;
    }
    if (comparison.values == 0) throw std::runtime_error("benchmark: neither method wrote a value");
    return comparison;
}

std::string agreement_text(const ValueComparison& comparison, double tolerance_ff) {
    std::ostringstream out;
    const std::string tolerance =
        text::number(tolerance_ff, 6) + " fF (`max_difference_ff` of `[benchmark]` in `config/probecap.toml`)";
    out << "Both methods wrote a value for each of the same " << comparison.values << " pins and edges. ";
    if (comparison.beyond.empty()) {
        out << "Every pair agrees within the tolerance of " << tolerance << ".";
    } else {
        out << comparison.beyond.size() << " of them differ by more than the tolerance of " << tolerance << ":";
        for (std::size_t index = 0; index < comparison.beyond.size(); ++index)
            out << (index ? ", " : " ") << comparison.beyond[index];
        out << ".";
    }
    out << " The largest difference is " << text::number(comparison.largest_ff, 2) << " fF, at "
        << comparison.largest_at << ".";
    return out.str();
}

int run_benchmark(const CommonOptions& options, const BenchmarkOptions& benchmark) {
    const ProjectConfig config = load_config(options.config);
    const double tolerance = benchmark_settings(config).max_difference_ff;
    const fs::path folder = options.build / "benchmark";
    fs::remove_all(folder);
    const fs::path sample_config = folder / "config" / "probecap.toml";
    const fs::path build = folder / "build";
    write_sample_config(options.config, sample_config.parent_path(), benchmark);
    const std::string version = spice::ngspice_version_token(spice::ngspice_version_text(options.ngspice));

    std::cout << "benchmark: ProbeCap on the sample, empty cache" << std::endl;
    const ProbecapRun probecap = time_probecap(options, sample_config, build, benchmark, config);

    std::cout << "benchmark: one run per case and edge, models through .lib" << std::endl;
    const std::vector<EdgeRun> plan = plan_reference(config, build, benchmark, sample_config);
    const ReferenceRun reference = time_reference(options, build, plan);

    // Compare every written value of the two methods.
    const ValueComparison comparison = compare_values(probecap.written, reference.written, tolerance);

    const std::string commit = spice::run_program({"git", "describe", "--always", "--dirty"}).output;
    const std::string report =
        report_markdown(probecap, reference, benchmark, text::trim(commit), version, comparison, tolerance);
    write_file_atomic(benchmark.output, report);
    std::cout << report;
    std::cout << "benchmark: ProbeCap " << probecap.runs << " runs in " << text::number(probecap.seconds, 1, 'f')
              << " s, reference " << reference.runs << " runs in " << text::number(reference.seconds, 1, 'f')
              << " s, wall-time ratio " << text::number(reference.seconds / probecap.seconds, 1, 'f')
              << ", run ratio " << text::number(double(reference.runs) / probecap.runs, 1, 'f') << std::endl;
    if (!comparison.beyond.empty()) {
        std::cerr << "benchmark: FAIL, " << comparison.beyond.size() << " of " << comparison.values
                  << " values differ by more than " << text::number(tolerance, 6) << " fF" << std::endl;
        return 1;
    }
    std::cout << "benchmark: PASS, every value within " << text::number(tolerance, 6) << " fF" << std::endl;
    return 0;
}

}  // namespace probecap::app
