// Direct-run capacitance check
#include "check/direct.h"

#include <algorithm>
#include <iostream>
#include <map>
#include <set>

#include "app/ageing.h"
#include "app/config.h"
#include "check/conditions.h"
#include "check/deck.h"
#include "check/header.h"
#include "check/liberty.h"
#include "check/measures.h"
#include "check/report.h"
#include "check/written.h"
#include "spice/key.h"
#include "spice/runner.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::check {

namespace {

struct CellRun {
    std::string library;
    std::string corner;
    std::string cell;
    std::map<std::string, WrittenPin> written;
    DirectDeck deck;
};

void say(const std::string& line) {
    std::cout << "check-direct: " << line << std::endl;
}

SlewIndexSource index_source(const app::LibraryConfig& library) {
    return library.slew_index == kit::SlewIndexSource::delay_table ? SlewIndexSource::delay_table
                                                                  : SlewIndexSource::driver_waveform;
}

// Compare each written edge with the largest direct value of its pin
void compare_run(const CellRun& run, const spice::JobResult& result, const Bound& bound, CheckResults& results) {
    if (!result.ok) {
        std::string joined;
        for (const auto& error : result.errors) joined += (joined.empty() ? "" : "; ") + error;
        throw CheckError("ngspice run failed: " + joined);
    }

    // Stored states first, because values measured from a wrong state mean nothing
    bool states_pass = true;
    for (const StateReading& reading : stored_states(result.log, run.deck)) {
        const StateRow row{run.library, run.corner, run.cell, reading};
        results.states.push_back(row);
        if (reading.pass) continue;
        states_pass = false;
        say("STATE " + describe(row));
    }
    if (!states_pass) throw CheckError("a stored state was missed, so the cell's values are not compared");

    const auto direct = largest_per_pin(run.deck.conditions, direct_values(result.log, run.deck));
    for (const auto& [pin, written] : run.written) {
        const EdgeValues& reference = direct.at(pin);
        if (written.rise)
            results.rows.push_back(
                {run.library, run.corner, run.cell, pin, "rise", compare_value(*written.rise, reference.rise, bound)});
        if (written.fall)
            results.rows.push_back(
                {run.library, run.corner, run.cell, pin, "fall", compare_value(*written.fall, reference.fall, bound)});
    }
}

}  // namespace

CellNetlist direct_netlist(const app::CommonOptions& options, const app::LibraryConfig& library,
                           app::ScenarioKind kind, const std::string& scenario, const std::string& corner,
                           const std::string& cell_name) {
    if (kind == app::ScenarioKind::aged)
        return aged_netlist(app::aged_netlist_file(options, scenario, library.name, corner, cell_name), cell_name);
    if (kind == app::ScenarioKind::extracted)
        return extracted_netlist(app::extracted_netlist_file(options, library.name, cell_name), cell_name);
    if (library.netlist_format == "cdl") return cdl_netlist("check/hdll_cdl.awk", library.netlist, cell_name);
    return spice_netlist(library.netlist, cell_name);
}

int run_check_direct(const app::CommonOptions& options, const std::string& scenario) {
    const app::ProjectConfig config = app::load_config(options.config);
    if (std::find(config.scenarios.begin(), config.scenarios.end(), scenario) == config.scenarios.end())
        throw CheckError("scenario " + scenario + " is not in scenarios of " + options.config.string());
    const app::ScenarioKind kind = app::scenario_kind(config, scenario);
    const auto conditions = read_conditions("check/conditions.toml");
    const Bound bound = read_bound(options.config.parent_path() / "spec.toml");
    const std::string template_text = app::read_file("check/direct_charge.sp.in");
    const std::string version_text = spice::ngspice_version_text(options.ngspice);
    say("bound " + text::number(bound.percent, 2, 'f') + " % or " + text::number(bound.femtofarads, 3, 'f') +
        " fF, whichever is larger");

    // Cells without conditions
    CheckResults results;
    std::vector<std::string> cells;
    for (const auto& cell : config.cells) {
        if (conditions.count(cell))
            cells.push_back(cell);
        else
            results.failures.push_back("no conditions for " + cell + " in check/conditions.toml");
    }

    // Headers, written values and decks
    std::map<std::string, ModelSection> sections;
    std::vector<CellRun> runs;
    std::vector<spice::Job> jobs;
    for (const auto& library : config.libraries) {
        std::set<std::string> cell_names;
        for (const auto& cell : cells) cell_names.insert(library.cell_name(cell));

        for (const auto& corner : config.corners) {
            if (!app::written_in(config, scenario, corner)) {
                say("left out: " + library.name + " " + corner + " is not written in " + scenario);
                continue;
            }
            std::vector<std::string> written_cells;
            for (const auto& cell : cells) {
                if (app::written_in(config, scenario, corner, library.cell_name(cell))) written_cells.push_back(cell);
                else say("left out: " + library.cell_name(cell) + " is not written in " + scenario);
            }
            try {
                // Kit header
                const fs::path kit_path = library.liberty_for(corner);
                say("reading kit header " + kit_path.string());
                const KitHeader header = read_kit_header(liberty::read(kit_path, cell_names), library.name, corner,
                                                         index_source(library));
                if (!sections.count(header.model_section))
                    sections.emplace(header.model_section, model_section_lines(config.models, header.model_section));

                PairSummary pair{library.name, corner, header.model_section, header.temperature,
                                 header.supply("VPWR"), header.reference_slew * header.time_unit, header.slew_derate,
                                 header.ramp(true), header.ramp(false)};
                say(describe(pair));

                // Written header and values
                const fs::path written_path = options.build / "lib" / scenario / (library.name + "__" + corner + ".lib");
                say("reading " + written_path.string());
                const liberty::Group written = liberty::read(written_path);
                for (const HeaderMismatch& mismatch : compare_header(written, header.entries)) {
                    results.headers.push_back({library.name, corner, mismatch});
                    say("HEADER " + describe(results.headers.back()));
                }
                const WrittenLibrary values = read_written_library(written, library.name, written_cells, conditions);
                pair.expected = values.expected;
                pair.found = values.found;
                results.pairs.push_back(pair);
                for (const MissingValue& value : values.missing) {
                    results.missing.push_back({library.name, corner, value});
                    say("MISSING " + describe(results.missing.back()));
                }

                for (const auto& cell : written_cells) {
                    const std::string label = library.short_name + " " + corner + " " + cell;
                    try {
                        if (!written.child("cell", library.cell_name(cell))) continue;

                        CellRun run{library.name, corner, cell, values.cells.at(cell), {}};
                        const CellNetlist netlist =
                            direct_netlist(options, library, kind, scenario, corner, library.cell_name(cell));
                        run.deck = build_direct_deck(template_text, netlist, library.cell_name(cell),
                                                     conditions.at(cell), header, sections.at(header.model_section));

                        spice::Job job;
                        job.label = label + " direct";
                        job.body = run.deck.body;
                        job.key = spice::cache_key(job.body, spice::model_files_of_deck(job.body, fs::current_path()),
                                                   version_text);
                        jobs.push_back(job);
                        runs.push_back(std::move(run));
                    } catch (const std::exception& error) {
                        results.failures.push_back(label + ": " + error.what());
                    }
                }
            } catch (const std::exception& error) {
                results.failures.push_back(library.name + " " + corner + ": " + error.what());
            }
        }
    }

    // Runs
    std::vector<spice::JobResult> outcomes;
    if (!jobs.empty()) outcomes = app::run_jobs(options, "check-direct", jobs);

    // Comparisons
    for (std::size_t index = 0; index < jobs.size(); ++index) {
        try {
            compare_run(runs[index], outcomes[index], bound, results);
        } catch (const std::exception& error) {
            results.failures.push_back(jobs[index].label + ": " + error.what());
        }
    }

    // Summary per library and corner
    for (const auto& pair : results.pairs) {
        std::size_t compared = 0, misses = 0;
        for (const auto& row : results.rows) {
            if (row.library != pair.library || row.corner != pair.corner) continue;
            ++compared;
            if (row.comparison.pass) continue;
            ++misses;
            say("MISS " + describe(row));
        }
        say(pair.library + " " + pair.corner + ": " + std::to_string(pair.found) + " of " +
            std::to_string(pair.expected) + " values written, " + std::to_string(compared) + " compared, " +
            std::to_string(compared - misses) + " pass, " + std::to_string(misses) + " miss");
    }
    if (results.rows.empty()) results.failures.push_back("no value was compared");

    std::vector<Comparison> comparisons;
    for (const auto& row : results.rows) comparisons.push_back(row.comparison);
    if (!results.rows.empty()) say("worst " + describe(results.rows[worst_comparison(comparisons)]));
    say(std::to_string(results.rows.size()) + " values compared, " + std::to_string(results.misses()) + " miss, " +
        std::to_string(results.headers.size()) + " header mismatches, " + std::to_string(results.missing.size()) +
        " missing values, " + std::to_string(results.failures.size()) + " failures");
    for (const auto& failure : results.failures) std::cerr << "check-direct: FAILED " << failure << "\n";

    const fs::path report = options.build / "reports" / ("direct_" + scenario + ".md");
    app::write_file_atomic(report, report_markdown(scenario, kind, bound, results));
    say("report " + report.string());

    const bool passed = results.passed();
    say(passed ? "PASS" : "FAIL");
    return passed ? 0 : 1;
}

}  // namespace probecap::check
