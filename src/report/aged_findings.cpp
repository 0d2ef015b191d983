// Aged findings
#include "report/aged_findings.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <set>
#include <sstream>

#include "ageing/scenario.h"
#include "app/ageing.h"
#include "app/ageing_run.h"
#include "app/config.h"
#include "report/scenario_values.h"
#include "spice/runner.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::report {

namespace {

std::string change_text(const AgedChange& change) {
    return signed_number(change.femtofarads, 3) + " fF (" + signed_number(change.percent, 1) + " %)";
}

std::string pair_title(const AgedRow& row) { return row.library + " at " + row.corner; }

}  // namespace

std::string describe_checkout_outside(const fs::path& folder, const fs::path& reports) {
    spice::ProgramOutput described;
    try {
        described = spice::run_program({"git", "-C", folder.string(), "describe", "--always"});
    } catch (const std::exception&) {
        return "no git checkout";
    }
    const std::string commit = text::trim(described.output);
    if (described.exit_status != 0 || commit.empty() || commit.find_first_of(" \t\n") != std::string::npos)
        return "no git checkout";

    // look for changes outside the report folder
    std::vector<std::string> status = {"git", "-C", folder.string(), "status", "--porcelain", "--untracked-files=no",
                                       "--", "."};
    const fs::path relative = fs::absolute(reports).lexically_normal().lexically_relative(fs::absolute(folder));
    if (!relative.empty() && relative != "." && *relative.begin() != "..") status.push_back(":(exclude)" + relative.generic_string());
    const spice::ProgramOutput changes = spice::run_program(status);
    if (changes.exit_status != 0)
        throw FindingsError("git status in " + folder.string() + " failed: " + text::trim(changes.output));
    return text::trim(changes.output).empty() ? commit : commit + "-dirty";
}

AgedChange aged_change(double fresh, double aged, const Bound& bound) {
    if (!std::isfinite(fresh) || !(fresh > 0))
        throw FindingsError("fresh value " + text::number(fresh, 6) + " fF is not a positive number");
    if (!std::isfinite(aged)) throw FindingsError("aged value " + text::number(aged, 6) + " fF is not finite");
    AgedChange change;
    change.fresh = fresh;
    change.aged = aged;
    change.femtofarads = aged - fresh;
    change.percent = change.femtofarads / fresh * 100.0;
    change.bound = bound_femtofarads(fresh, bound);
    change.within = !over_bound(fresh, aged, bound);
    return change;
}

std::vector<AgedRow> aged_cell_rows(const std::string& library, const std::string& corner, const std::string& cell,
                                    const kit::KitCell& kit_cell, const std::map<std::string, EdgeValues>& fresh,
                                    const std::map<std::string, EdgeValues>& aged, const Bound& bound) {
    const std::string where = library + " " + corner + " " + cell;

    // match written pins
    for (const auto& [pin, values] : fresh)
        if (!aged.count(pin)) throw FindingsError(where + " pin " + pin + ": written fresh but not aged");
    for (const auto& [pin, values] : aged)
        if (!fresh.count(pin)) throw FindingsError(where + " pin " + pin + ": written aged but not fresh");

    // order pins as the kit cell
    std::vector<std::string> pins;
    for (const auto& kit_pin : kit_cell.pins)
        if (fresh.count(kit_pin.name)) pins.push_back(kit_pin.name);
    if (pins.size() != fresh.size()) throw FindingsError(where + ": a written pin is not in the kit cell");

    std::vector<AgedRow> rows;
    for (const auto& pin : pins) {
        for (const bool rising : {true, false}) {
            AgedRow row{library, corner, cell, pin, rising ? "rise" : "fall", {}};
            const double fresh_value = rising ? fresh.at(pin).rise : fresh.at(pin).fall;
            const double aged_value = rising ? aged.at(pin).rise : aged.at(pin).fall;
            try {
                row.change = aged_change(fresh_value, aged_value, bound);
            } catch (const FindingsError& error) {
                throw FindingsError(where + " pin " + pin + " " + row.edge + ": " + error.what());
            }
            rows.push_back(row);
        }
    }
    return rows;
}

std::size_t largest_change(const std::vector<AgedRow>& rows) {
    if (rows.empty()) throw FindingsError("largest change of no rows");
    std::size_t best = 0;
    for (std::size_t index = 1; index < rows.size(); ++index)
        if (std::fabs(rows[index].change.femtofarads) > std::fabs(rows[best].change.femtofarads)) best = index;
    return best;
}

std::size_t largest_relative_change(const std::vector<AgedRow>& rows) {
    if (rows.empty()) throw FindingsError("largest change of no rows");
    std::size_t best = 0;
    for (std::size_t index = 1; index < rows.size(); ++index)
        if (std::fabs(rows[index].change.percent) > std::fabs(rows[best].change.percent)) best = index;
    return best;
}

std::vector<std::size_t> beyond_bound_rows(const std::vector<AgedRow>& rows) {
    std::vector<std::size_t> beyond;
    for (std::size_t index = 0; index < rows.size(); ++index)
        if (!rows[index].change.within) beyond.push_back(index);
    return beyond;
}

std::string aged_row_name(const AgedRow& row) {
    return row.library + " " + row.corner + " " + row.cell + " " + row.pin + " " + row.edge;
}

std::string aged_summary(const std::vector<AgedRow>& rows) {
    if (rows.empty()) throw FindingsError("summary of no rows");
    const std::vector<std::size_t> beyond = beyond_bound_rows(rows);
    std::size_t up = 0, rising = 0;
    for (std::size_t index : beyond) {
        up += rows[index].change.femtofarads > 0 ? 1 : 0;
        rising += rows[index].edge == "rise" ? 1 : 0;
    }
    double lowest = rows.front().change.percent, highest = lowest;
    for (const auto& row : rows) {
        lowest = std::min(lowest, row.change.percent);
        highest = std::max(highest, row.change.percent);
    }

    // count the values beyond the bound
    std::ostringstream out;
    if (beyond.empty()) {
        out << "None of the " << rows.size() << " values moved by more than the bound.";
    } else {
        const auto split = [&](std::size_t first, const char* first_name, const char* second_name) {
            if (first == beyond.size()) return std::string("all ") + first_name;
            if (first == 0) return std::string("all ") + second_name;
            return std::to_string(first) + " " + first_name + " and " + std::to_string(beyond.size() - first) + " " +
                   second_name;
        };
        out << beyond.size() << " of the " << rows.size() << " values moved by more than the bound ("
            << split(up, "up", "down") << ", " << split(rising, "on rising edges", "on falling edges") << "), and "
            << rows.size() - beyond.size() << " stayed within it.";
    }

    // name the largest changes
    const AgedRow& largest = rows[largest_change(rows)];
    out << " The largest change is " << change_text(largest.change) << " at " << aged_row_name(largest) << ", from "
        << text::number(largest.change.fresh, 3, 'f') << " to " << text::number(largest.change.aged, 3, 'f')
        << " fF against a bound of " << text::number(largest.change.bound, 3, 'f') << " fF.";
    const AgedRow& relative = rows[largest_relative_change(rows)];
    if (&relative != &largest)
        out << " The largest in percent is " << change_text(relative.change) << " at " << aged_row_name(relative)
            << ".";
    out << " The changes range from " << signed_number(lowest, 1) << " % to " << signed_number(highest, 1) << " %.";
    return out.str();
}

std::string aged_findings_markdown(const AgedRun& aged, const std::vector<AgedRow>& rows, const Bound& bound) {
    const RunInfo& run = aged.run;
    std::ostringstream out;
    out << "This file is generated by `make findings` (`" << generator_command(run.scenario)
        << "`) and must not be edited by hand.\n\n";
    out << "# ProbeCap findings, " << run.scenario << "\n\n";
    const std::string commit = run.commit == "no git checkout" ? "with no git checkout" : "`" + run.commit + "`";
    out << "This report was made by probecap " << commit << " from results of " << run.ngspice
        << ". The SHA-256 over the sorted cache keys of the " << run.result_files
        << " result files, fresh and aged, is `" << run.digest << "`.\n\n";
    for (const auto& line : aged.scenario_lines) out << "- " << line << "\n";
    out << "\nEach row gives the written value of one pin and edge in the fresh library and in the aged library, "
           "read back from `"
        << aged.fresh_folder << "` and `" << run.library_folder
        << "`. The change is the aged value minus the fresh one, in fF and in percent of the fresh value. It lies "
           "within the bound when its size is at most "
        << text::number(bound.percent, 6) << " % of the fresh value or " << text::number(bound.femtofarads, 6)
        << " fF, whichever is larger. This is the bound of the direct-run check, so a change within it is smaller "
           "than the difference that the check allows between a written value and its direct run. The aged "
           "libraries are unlike the kit by design and are not compared with the kit's shipped values.\n\n";

    out << "## Summary\n\n" << aged_summary(rows) << "\n";
    const std::vector<std::size_t> beyond = beyond_bound_rows(rows);
    if (!beyond.empty()) {
        out << "\n| library | corner | cell | pin | edge | fresh (fF) | aged (fF) | change (fF) | change (%) | bound (fF) |\n";
        out << "| --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |\n";
        for (std::size_t index : beyond) {
            const AgedRow& row = rows[index];
            out << "| " << row.library << " | " << row.corner << " | " << row.cell << " | " << row.pin << " | "
                << row.edge << " | " << text::number(row.change.fresh, 3, 'f') << " | "
                << text::number(row.change.aged, 3, 'f') << " | " << signed_number(row.change.femtofarads, 3)
                << " | " << signed_number(row.change.percent, 1) << " | " << text::number(row.change.bound, 3, 'f')
                << " |\n";
        }
    }

    // write one table per library and corner
    std::string section;
    for (const auto& row : rows) {
        if (pair_title(row) != section) {
            section = pair_title(row);
            out << "\n## " << section << "\n\n";
            out << "| cell | pin | edge | fresh (fF) | aged (fF) | change (fF) | change (%) | bound (fF) | within |\n";
            out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |\n";
        }
        out << "| " << row.cell << " | " << row.pin << " | " << row.edge << " | "
            << text::number(row.change.fresh, 3, 'f') << " | " << text::number(row.change.aged, 3, 'f') << " | "
            << signed_number(row.change.femtofarads, 3) << " | " << signed_number(row.change.percent, 1) << " | "
            << text::number(row.change.bound, 3, 'f') << " | " << (row.change.within ? "yes" : "no") << " |\n";
    }
    return out.str();
}

int run_aged_findings(const app::CommonOptions& options, const FindingsOptions& findings) {
    const std::string& scenario = findings.scenario;
    if (scenario == "fresh") throw FindingsError("aged findings of the fresh scenario");
    const app::ProjectConfig config = app::load_config(options.config);
    const fs::path spec = options.config.parent_path() / "spec.toml";
    const Limits limits = read_limits(spec);
    std::cout << "findings: scenario " << scenario << " against fresh, bound " << text::number(limits.direct.percent, 6)
              << " % or " << text::number(limits.direct.femtofarads, 6) << " fF, no kit-median gate" << std::endl;

    // read both written libraries of every pair
    const fs::path fresh_folder = options.build / "lib" / "fresh";
    const fs::path aged_folder = options.build / "lib" / scenario;
    const ScenarioValues values = read_scenario_values(options, config, "fresh", scenario);
    std::vector<AgedRow> rows;
    std::vector<std::string> failures;
    for (const auto& cell : values.cells) {
        try {
            const auto cell_rows = aged_cell_rows(cell.library, cell.corner, cell.cell, cell.kit, cell.base,
                                                  cell.other, limits.direct);
            rows.insert(rows.end(), cell_rows.begin(), cell_rows.end());
        } catch (const std::exception& error) {
            failures.push_back(error.what());
        }
    }
    if (!failures.empty()) {
        std::string message = "findings: " + std::to_string(failures.size()) + " inputs failed";
        for (const auto& failure : failures) message += "\n  " + failure;
        throw FindingsError(message);
    }
    std::cout << "findings: " << rows.size() << " rows" << std::endl;

    // describe the scenario
    AgedRun aged;
    try {
        const ageing::AgeingLimits ageing_limits = ageing::read_ageing_limits(spec);
        const ageing::Scenario loaded = ageing::load_scenario(app::scenario_file(options, scenario), ageing_limits);
        const std::vector<std::string> notes =
            ageing::extrapolation_notes(loaded, values.temperatures, ageing_limits);
        std::istringstream lines(app::ageing_run::scenario_lines(loaded, notes, ""));
        for (std::string line; std::getline(lines, line);) aged.scenario_lines.push_back(line);
    } catch (const std::exception& error) {
        throw FindingsError(std::string("findings: ") + error.what());
    }

    // write the report
    aged.run.scenario = scenario;
    aged.run.commit = describe_checkout_outside(fs::current_path(), findings.output_dir);
    aged.run.ngspice = values.ngspice;
    aged.run.digest = keys_digest(values.keys);
    aged.run.result_files = values.keys.size();
    aged.run.library_folder = aged_folder.string();
    aged.fresh_folder = fresh_folder.string();
    const fs::path report = findings.output_dir / ("findings_" + scenario + ".md");
    app::write_file_atomic(report, aged_findings_markdown(aged, rows, limits.direct));
    std::cout << "findings: report " << report.string() << std::endl;

    // print the summary
    const std::vector<std::size_t> beyond = beyond_bound_rows(rows);
    const AgedRow& largest = rows[largest_change(rows)];
    std::cout << "findings: " << beyond.size() << " of " << rows.size() << " values beyond the bound" << std::endl;
    for (std::size_t index : beyond)
        std::cout << "findings: beyond the bound " << aged_row_name(rows[index]) << " "
                  << change_text(rows[index].change) << std::endl;
    std::cout << "findings: largest change " << change_text(largest.change) << " at " << aged_row_name(largest)
              << std::endl;
    return 0;
}

}  // namespace probecap::report
