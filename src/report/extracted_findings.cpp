// Extracted findings
#include "report/extracted_findings.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <sstream>

#include "app/config.h"
#include "report/aged_findings.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::report {

namespace {

std::string pair_title(const std::string& library, const std::string& corner) { return library + " at " + corner; }

std::string kit_text(const KitReference& kit) {
    return text::number(kit.femtofarads, 3, 'f') + (kit.from_capacitance ? " (capacitance)" : "");
}

// "-44.1 (dfrtp_1 D rise)"
std::string worst_text(const ExtractedRow& row, bool extracted) {
    return signed_number(extracted ? row.extracted_error : row.plain_error, 1) + " (" + row.cell + " " + row.pin +
           " " + row.edge + ")";
}

}  // namespace

std::vector<ExtractedRow> extracted_cell_rows(const CellValues& values) {
    const std::string where = values.library + " " + values.corner + " " + values.cell;

    // match written pins
    for (const auto& [pin, edges] : values.base)
        if (!values.other.count(pin)) throw FindingsError(where + " pin " + pin + ": written plain but not extracted");
    for (const auto& [pin, edges] : values.other)
        if (!values.base.count(pin)) throw FindingsError(where + " pin " + pin + ": written extracted but not plain");

    std::vector<ExtractedRow> rows;
    std::size_t pins = 0;
    for (const auto& kit_pin : values.kit.pins) {
        if (!values.base.count(kit_pin.name)) continue;
        ++pins;
        for (const bool rising : {true, false}) {
            ExtractedRow row{values.library, values.corner, values.cell, kit_pin.name, rising ? "rise" : "fall",
                             {}, 0, 0, 0, 0, 0};
            const EdgeValues& plain = values.base.at(kit_pin.name);
            const EdgeValues& extracted = values.other.at(kit_pin.name);
            row.plain = rising ? plain.rise : plain.fall;
            row.extracted = rising ? extracted.rise : extracted.fall;
            try {
                row.kit = kit_reference(kit_pin, rising, values.unit_femtofarads);
                row.plain_error = error_percent(row.plain, row.kit.femtofarads);
                row.extracted_error = error_percent(row.extracted, row.kit.femtofarads);
            } catch (const FindingsError& error) {
                throw FindingsError(where + " pin " + kit_pin.name + " " + row.edge + ": " + error.what());
            }
            row.change = row.extracted - row.plain;
            rows.push_back(row);
        }
    }
    if (pins != values.base.size()) throw FindingsError(where + ": a written pin is not in the kit cell");
    return rows;
}

std::string extracted_row_name(const ExtractedRow& row) {
    return row.library + " " + row.corner + " " + row.cell + " " + row.pin + " " + row.edge;
}

std::size_t worst_error_row(const std::vector<ExtractedRow>& rows, bool extracted) {
    if (rows.empty()) throw FindingsError("worst error of no rows");
    const auto size = [extracted](const ExtractedRow& row) {
        return std::fabs(extracted ? row.extracted_error : row.plain_error);
    };
    std::size_t worst = 0;
    for (std::size_t index = 1; index < rows.size(); ++index)
        if (size(rows[index]) > size(rows[worst])) worst = index;
    return worst;
}

std::vector<std::size_t> largest_moves(const std::vector<ExtractedRow>& rows, std::size_t count) {
    std::vector<std::size_t> order(rows.size());
    for (std::size_t index = 0; index < order.size(); ++index) order[index] = index;
    std::stable_sort(order.begin(), order.end(), [&rows](std::size_t left, std::size_t right) {
        return std::fabs(rows[left].change) > std::fabs(rows[right].change);
    });
    if (order.size() > count) order.resize(count);
    return order;
}

std::vector<PairFigures> pair_figures(const std::vector<ExtractedRow>& rows, double limit_percent) {
    if (rows.empty()) throw FindingsError("figures of no rows");

    // group the rows by library and corner
    std::vector<std::pair<std::string, std::string>> pairs;
    std::map<std::pair<std::string, std::string>, std::vector<std::size_t>> members;
    for (std::size_t index = 0; index < rows.size(); ++index) {
        const auto key = std::make_pair(rows[index].library, rows[index].corner);
        if (!members.count(key)) pairs.push_back(key);
        members[key].push_back(index);
    }

    std::vector<PairFigures> figures;
    for (const auto& key : pairs) {
        std::vector<ExtractedRow> group;
        std::vector<double> plain, extracted;
        for (std::size_t index : members.at(key)) {
            group.push_back(rows[index]);
            plain.push_back(std::fabs(rows[index].plain_error));
            extracted.push_back(std::fabs(rows[index].extracted_error));
        }
        PairFigures pair;
        pair.library = key.first;
        pair.corner = key.second;
        pair.rows = group.size();
        pair.plain_median = median(plain);
        pair.extracted_median = median(extracted);
        pair.plain_worst = members.at(key)[worst_error_row(group, false)];
        pair.extracted_worst = members.at(key)[worst_error_row(group, true)];
        pair.pass = median_passes(pair.extracted_median, limit_percent);
        figures.push_back(pair);
    }
    return figures;
}

std::vector<CornerValues> extracted_corner_values(const std::vector<ExtractedRow>& rows) {
    std::vector<CornerValues> values;
    for (const auto& row : rows)
        values.push_back({row.library, row.corner, row.cell, row.pin, row.edge,
                          {row.plain, row.extracted, row.kit.femtofarads}});
    return values;
}

std::string extracted_ratio_section(const CornerPair& pair, const std::vector<ExtractedRow>& rows,
                                    const std::vector<std::string>& left_out_corners) {
    for (const auto& corner : {pair.corner, pair.base}) {
        if (std::find(left_out_corners.begin(), left_out_corners.end(), corner) == left_out_corners.end()) continue;
        return "## " + pair_heading(pair) + "\n\nThe extracted libraries leave out " + corner +
               ", so no extracted value has a ratio. `reports/findings.md` gives the plain and kit ratios of "
               "every pin and edge, and `reports/model_study.md` gives them on the kit's other model set.\n";
    }
    const std::string introduction =
        "Each ratio is the value of a pin and edge at " + pair.corner + " over its value at " + pair.base +
        ", plain, extracted and in the kit.";
    return ratio_markdown(pair, introduction, {"plain", "extracted", "kit"},
                          ratio_rows(extracted_corner_values(rows), pair));
}

std::string extracted_findings_markdown(const ExtractedRun& extracted, const std::vector<ExtractedRow>& rows,
                                        const std::vector<PairFigures>& figures, double limit_percent,
                                        const std::vector<Histogram>& histograms) {
    const RunInfo& run = extracted.run;
    std::ostringstream out;
    out << "This file is generated by `make findings` (`" << generator_command(run.scenario)
        << "`) and must not be edited by hand.\n\n";
    out << "# ProbeCap findings, " << run.scenario << "\n\n";
    const std::string commit = run.commit == "no git checkout" ? "with no git checkout" : "`" + run.commit + "`";
    out << "This report was made by probecap " << commit << " from results of " << run.ngspice
        << ". The SHA-256 over the sorted cache keys of the " << run.result_files
        << " result files, plain and extracted, is `" << run.digest << "`.\n\n";
    out << "Each row compares one pin and edge with the kit's shipped value twice. The plain value is read back from `"
        << extracted.plain_folder << "`, which was characterised on the kit's transistor netlists. The extracted "
           "value is read back from `"
        << run.library_folder << "`, which was characterised through the same bench on the netlists that Magic "
           "extracted from the kit's layouts (`"
        << extracted.netlist_folder
        << "`). The extracted value of a pin includes the wiring capacitance of the layout, from the pin's own "
           "wires to the rails, the wells and the other nets of the cell, and the plain value has none. The error "
           "is (value - kit) / kit, and the change is the extracted value minus the plain one. A kit value marked "
           "(capacitance) comes from a pin that has only `capacitance`, and both edges are compared with it.\n\n";

    // name what the extracted libraries leave out
    if (!extracted.left_out.empty()) {
        out << "The extracted libraries leave out";
        for (std::size_t index = 0; index < extracted.left_out.size(); ++index)
            out << (index == 0 ? " " : index + 1 == extracted.left_out.size() ? " and " : ", ") << "`"
                << extracted.left_out[index] << "`";
        out << ", whose extracted models miss. Each stands in `signoff/pending` with its measured error, and this "
               "report holds no row of it.\n\n";
    }

    // judge the medians
    out << "## Error against the kit\n\n";
    out << "The median of |error| over every pin and edge of an extracted library and corner must not exceed "
        << text::number(limit_percent, 6)
        << " %. The plain medians are given for comparison, and `reports/findings.md` holds them to their own "
           "limit. The worst error is the signed error of largest size.\n\n";
    out << "| library | corner | rows | plain median (%) | plain worst (%) | extracted median (%) | extracted worst (%) "
           "| limit (%) | result |\n";
    out << "| --- | --- | ---: | ---: | --- | ---: | --- | ---: | --- |\n";
    for (const auto& pair : figures) {
        out << "| " << pair.library << " | " << pair.corner << " | " << pair.rows << " | "
            << text::number(pair.plain_median, 2, 'f') << " | " << worst_text(rows.at(pair.plain_worst), false)
            << " | " << text::number(pair.extracted_median, 2, 'f') << " | "
            << worst_text(rows.at(pair.extracted_worst), true) << " | " << text::number(limit_percent, 1, 'f')
            << " | " << (pair.pass ? "pass" : "FAIL") << " |\n";
    }

    // list the largest moves
    const std::vector<std::size_t> moves = largest_moves(rows, 5);
    out << "\n## Largest changes\n\n";
    out << "The " << moves.size() << " pins and edges whose values moved most from the plain to the extracted "
        << "netlist, by the size of the change:\n\n";
    out << "| library | corner | cell | pin | edge | plain (fF) | extracted (fF) | change (fF) | error plain (%) | "
           "error extracted (%) |\n";
    out << "| --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |\n";
    for (std::size_t index : moves) {
        const ExtractedRow& row = rows[index];
        out << "| " << row.library << " | " << row.corner << " | " << row.cell << " | " << row.pin << " | "
            << row.edge << " | " << text::number(row.plain, 3, 'f') << " | " << text::number(row.extracted, 3, 'f')
            << " | " << signed_number(row.change, 3) << " | " << signed_number(row.plain_error, 1) << " | "
            << signed_number(row.extracted_error, 1) << " |\n";
    }

    if (!extracted.ratio_section.empty()) out << "\n" << extracted.ratio_section;

    // link histograms
    out << "\n## Error histograms\n\n";
    out << "Each histogram counts the signed error of the extracted values of one library and corner in "
        << text::number(histogram_bin_percent, 6) << " % bins.\n\n";
    for (const auto& entry : histograms)
        out << "- [" << entry.library << " " << entry.corner << "](" << entry.link << ")\n";

    // write one table per library and corner
    std::string section;
    for (const auto& row : rows) {
        if (pair_title(row.library, row.corner) != section) {
            section = pair_title(row.library, row.corner);
            out << "\n## " << section << "\n\n";
            out << "| cell | pin | edge | kit (fF) | plain (fF) | error plain (%) | extracted (fF) | error extracted (%) "
                   "| change (fF) |\n";
            out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |\n";
        }
        out << "| " << row.cell << " | " << row.pin << " | " << row.edge << " | " << kit_text(row.kit) << " | "
            << text::number(row.plain, 3, 'f') << " | " << signed_number(row.plain_error, 1) << " | "
            << text::number(row.extracted, 3, 'f') << " | " << signed_number(row.extracted_error, 1) << " | "
            << signed_number(row.change, 3) << " |\n";
    }
    return out.str();
}

int run_extracted_findings(const app::CommonOptions& options, const FindingsOptions& findings) {
    const std::string& scenario = findings.scenario;
    const app::ProjectConfig config = app::load_config(options.config);
    if (!config.extracted || config.extracted->scenario != scenario)
        throw FindingsError("findings: " + scenario + " is not the extracted scenario of " + options.config.string());
    const Limits limits = read_limits(options.config.parent_path() / "spec.toml");
    const double limit = limits.kit_median_extracted_percent;
    std::cout << "findings: scenario " << scenario << " against fresh and the kit, median limit "
              << text::number(limit, 6) << " %" << std::endl;

    // rows of every library, corner and cell
    const ScenarioValues values = read_scenario_values(options, config, "fresh", scenario);
    std::vector<ExtractedRow> rows;
    std::vector<std::string> failures;
    for (const auto& cell : values.cells) {
        try {
            const std::vector<ExtractedRow> cell_rows = extracted_cell_rows(cell);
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
    const std::vector<PairFigures> figures = pair_figures(rows, limit);

    // plot the extracted errors
    const fs::path library_folder = options.build / "lib" / scenario;
    std::vector<Histogram> histograms;
    for (const auto& pair : figures) {
        const app::LibraryConfig& library = config.library(pair.library);
        const std::string name = app::pair_name(library.name, pair.corner);
        const fs::path data = options.build / "findings" / ("extracted_" + name + ".dat");
        const fs::path plot = findings.output_dir / "findings" / ("extracted_" + name + ".svg");
        std::vector<double> errors;
        for (const auto& row : rows)
            if (row.library == pair.library && row.corner == pair.corner) errors.push_back(row.extracted_error);
        const std::string sources = (library_folder / (name + ".lib")).string() + " and " +
                                    app::corner_file(options, library.name, pair.corner).string();
        plot_error_histogram(findings, errors, data, plot,
                             library.short_name + " " + pair.corner + ": extracted error against the kit", sources);
        histograms.push_back({library.short_name, pair.corner, "findings/" + plot.filename().string()});
        std::cout << "findings: histogram " << plot.string() << std::endl;
    }

    // write the report
    ExtractedRun extracted;
    extracted.run.scenario = scenario;
    extracted.run.commit = describe_checkout_outside(fs::current_path(), findings.output_dir);
    extracted.run.ngspice = values.ngspice;
    extracted.run.digest = keys_digest(values.keys);
    extracted.run.result_files = values.keys.size();
    extracted.run.library_folder = library_folder.string();
    extracted.plain_folder = (options.build / "lib" / "fresh").string();
    extracted.netlist_folder = (options.build / "netlists" / "extracted").string();
    extracted.left_out = config.extracted->left_out_corners;
    extracted.left_out.insert(extracted.left_out.end(), config.extracted->left_out_cells.begin(),
                              config.extracted->left_out_cells.end());
    if (config.corner_ratio) {
        const CornerPair pair{config.corner_ratio->corner, config.corner_ratio->base};
        extracted.ratio_section = extracted_ratio_section(pair, rows, config.extracted->left_out_corners);
    }
    const fs::path report = findings.output_dir / ("findings_" + scenario + ".md");
    app::write_file_atomic(report, extracted_findings_markdown(extracted, rows, figures, limit, histograms));
    std::cout << "findings: report " << report.string() << std::endl;

    // print the summary
    for (std::size_t index : largest_moves(rows, 5))
        std::cout << "findings: moved " << signed_number(rows[index].change, 3) << " fF at "
                  << extracted_row_name(rows[index]) << std::endl;
    bool passed = true;
    for (const auto& pair : figures) {
        std::cout << "findings: " << pair.library << " " << pair.corner << " median |error| plain "
                  << text::number(pair.plain_median, 2, 'f') << " %, worst "
                  << worst_text(rows[pair.plain_worst], false) << "; extracted "
                  << text::number(pair.extracted_median, 2, 'f') << " %, worst "
                  << worst_text(rows[pair.extracted_worst], true) << "; limit " << text::number(limit, 6) << " % "
                  << (pair.pass ? "pass" : "FAIL") << std::endl;
        if (!pair.pass) {
            std::cerr << "findings: median error of extracted " << pair.library << " " << pair.corner << " is "
                      << text::number(pair.extracted_median, 2, 'f') << " %, above " << text::number(limit, 6)
                      << " %" << std::endl;
            passed = false;
        }
    }
    std::cout << "findings: " << (passed ? "PASS" : "FAIL") << std::endl;
    return passed ? 0 : 1;
}

}  // namespace probecap::report
