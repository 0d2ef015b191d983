// Findings against hdll and the kit
#include "report/findings.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <set>
#include <sstream>

#include "app/config.h"
#include "report/aged_findings.h"
#include "report/extracted_findings.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::report {

namespace {

Side make_side(const CellSource& source, const std::string& where, const std::string& pin, bool rising) {
    Side side;
    const EdgeValues& written = source.written.at(pin);
    side.value = rising ? written.rise : written.fall;

    try {
        const kit::KitPin* kit_pin = nullptr;
        for (const auto& candidate : source.kit.pins)
            if (candidate.name == pin) kit_pin = &candidate;
        if (!kit_pin) throw FindingsError("the kit cell has no such pin");
        side.kit = kit_reference(*kit_pin, rising, source.unit_femtofarads);
        side.error_percent = error_percent(side.value, side.kit.femtofarads);
    } catch (const FindingsError& error) {
        throw FindingsError(where + " pin " + pin + ": " + error.what());
    }

    const auto miller = source.result.miller.find(pin);
    if (miller == source.result.miller.end()) throw FindingsError(where + " pin " + pin + ": no Miller entry");
    if (miller->second) {
        side.miller = rising ? miller->second->rise : miller->second->fall;
        check_side_inputs(source.kit, pin, side.miller->written,
                          where + " pin " + pin + " Miller " + (rising ? "rise" : "fall") + " 'written'");
    }
    return side;
}

std::string threshold_range(double lower, double upper) {
    return text::number(lower, 6) + "-" + text::number(upper, 6) + " %";
}

// Ramp of one library when both edges agree, else empty
std::string common_ramp(const kit::SlewThresholds& slew, const EdgeValues& ramp, std::string& range) {
    const std::string rise_range = threshold_range(slew.lower_rise, slew.upper_rise);
    const std::string rise = text::number(ramp.rise * 1e12, 1, 'f') + " ps";
    if (rise_range != threshold_range(slew.lower_fall, slew.upper_fall) || rise != text::number(ramp.fall * 1e12, 1, 'f') + " ps")
        return "";
    range = rise_range;
    return rise;
}

std::string edge_ramps(const kit::SlewThresholds& slew, const EdgeValues& ramp) {
    return text::number(ramp.rise * 1e12, 1, 'f') + " ps rising (" + threshold_range(slew.lower_rise, slew.upper_rise) +
           ") and " + text::number(ramp.fall * 1e12, 1, 'f') + " ps falling (" + threshold_range(slew.lower_fall, slew.upper_fall) +
           ")";
}

std::string kit_cell_text(const KitReference& kit) {
    return text::number(kit.femtofarads, 3, 'f') + (kit.from_capacitance ? " (capacitance)" : "");
}

std::string row_name(const Row& row) { return row.corner + " " + row.cell + " " + row.pin + " " + row.edge; }

struct LibraryRamp {
    kit::SlewThresholds slew;
    EdgeValues full_swing;
    bool set = false;
};

// Check that every result of a library and corner was run at the same ramp.
void note_ramp(LibraryRamp& ramp, const CellResult& result, const std::string& source) {
    if (!ramp.set) {
        ramp.full_swing = result.ramp_seconds;
        ramp.set = true;
        return;
    }
    const auto differs = [](double left, double right) {
        return std::fabs(left - right) > 1e-9 * std::max(std::fabs(left), std::fabs(right));
    };
    if (differs(ramp.full_swing.rise, result.ramp_seconds.rise) ||
        differs(ramp.full_swing.fall, result.ramp_seconds.fall))
        throw FindingsError(source + ": ramp_s differs from the other cells of " + result.library + " " +
                            result.corner);
}

EdgeValues threshold_ramps(const LibraryRamp& ramp) {
    return {threshold_ramp(ramp.full_swing.rise, ramp.slew.lower_rise, ramp.slew.upper_rise),
            threshold_ramp(ramp.full_swing.fall, ramp.slew.lower_fall, ramp.slew.upper_fall)};
}

}  // namespace

std::string ramp_sentence(const CornerSection& section) {
    std::string hd_range, hdll_range;
    const std::string hd = common_ramp(section.hd_slew, section.hd_ramp, hd_range);
    const std::string hdll = common_ramp(section.hdll_slew, section.hdll_ramp, hdll_range);
    if (!hd.empty() && !hdll.empty() && hd_range == hdll_range)
        return "At " + section.corner + " the " + hd_range + " input ramp is " + hd + " in hd and " + hdll +
               " in hdll.";
    return "At " + section.corner + " the input ramp is " + edge_ramps(section.hd_slew, section.hd_ramp) +
           " in hd, and " + edge_ramps(section.hdll_slew, section.hdll_ramp) + " in hdll.";
}

std::vector<Row> cell_rows(const std::string& cell, const CellSource& hd, const CellSource& hdll) {
    const std::string hd_where = hd.result.library + " " + hd.result.corner + " " + cell;
    const std::string hdll_where = hdll.result.library + " " + hdll.result.corner + " " + cell;

    // match written pins
    for (const auto& [pin, values] : hd.written)
        if (!hdll.written.count(pin))
            throw FindingsError(hdll_where + " pin " + pin + ": written in hd but not in hdll");
    for (const auto& [pin, values] : hdll.written)
        if (!hd.written.count(pin))
            throw FindingsError(hd_where + " pin " + pin + ": written in hdll but not in hd");

    // match Miller entries
    for (const auto* source : {&hd, &hdll}) {
        const std::string& where = source == &hd ? hd_where : hdll_where;
        for (const auto& [pin, values] : source->written)
            if (!source->result.miller.count(pin)) throw FindingsError(where + " pin " + pin + ": no Miller entry");
        for (const auto& [pin, part] : source->result.miller)
            if (!source->written.count(pin)) throw FindingsError(where + " pin " + pin + ": Miller entry of a pin that is not written");
    }

    // order pins as the hd kit cell
    std::vector<std::string> pins;
    for (const auto& kit_pin : hd.kit.pins)
        if (hd.written.count(kit_pin.name)) pins.push_back(kit_pin.name);
    for (const auto& [pin, values] : hd.written)
        if (std::find(pins.begin(), pins.end(), pin) == pins.end())
            throw FindingsError(hd_where + " pin " + pin + ": not in the kit cell");

    std::vector<Row> rows;
    for (const auto& pin : pins) {
        for (const bool rising : {true, false}) {
            Row row;
            row.corner = hd.result.corner;
            row.cell = cell;
            row.pin = pin;
            row.edge = rising ? "rise" : "fall";
            row.hd = make_side(hd, hd_where, pin, rising);
            row.hdll = make_side(hdll, hdll_where, pin, rising);
            try {
                row.difference = difference(row.hd.value, row.hdll.value);
            } catch (const FindingsError& error) {
                throw FindingsError(hd_where + " pin " + pin + ": " + error.what());
            }
            rows.push_back(row);
        }
    }
    return rows;
}

std::size_t largest_difference(const std::vector<Row>& rows) {
    if (rows.empty()) throw FindingsError("largest difference of no rows");
    std::size_t best = 0;
    for (std::size_t index = 1; index < rows.size(); ++index)
        if (std::fabs(rows[index].difference.femtofarads) > std::fabs(rows[best].difference.femtofarads))
            best = index;
    return best;
}

ErrorPick worst_error(const std::vector<Row>& rows) {
    if (rows.empty()) throw FindingsError("worst error of no rows");
    ErrorPick best;
    double largest = std::fabs(rows[0].hd.error_percent);
    for (std::size_t index = 0; index < rows.size(); ++index) {
        for (const bool hdll : {false, true}) {
            const double error = std::fabs(hdll ? rows[index].hdll.error_percent : rows[index].hd.error_percent);
            if (error > largest) {
                largest = error;
                best = {index, hdll};
            }
        }
    }
    return best;
}

std::vector<std::size_t> over_bound_rows(const std::vector<Row>& rows, const Bound& bound) {
    std::vector<std::size_t> over;
    for (std::size_t index = 0; index < rows.size(); ++index)
        if (over_bound(rows[index].hd.value, rows[index].hdll.value, bound)) over.push_back(index);
    return over;
}

std::vector<double> absolute_errors(const std::vector<Row>& rows, bool hdll) {
    std::vector<double> errors;
    for (const auto& row : rows) errors.push_back(std::fabs(hdll ? row.hdll.error_percent : row.hd.error_percent));
    return errors;
}

std::string miller_range(const std::optional<MillerEdge>& miller) {
    if (!miller) return "none";
    const std::string least = text::number(miller->least_ff, 3, 'f');
    const std::string greatest = text::number(miller->greatest_ff, 3, 'f');
    return least == greatest ? least : least + " to " + greatest;
}

std::vector<CornerValues> fresh_corner_values(const std::vector<CornerSection>& sections, const std::string& hd,
                                              const std::string& hdll) {
    std::vector<CornerValues> values;
    for (const auto& section : sections) {
        for (const auto& row : section.rows) {
            values.push_back({hd, section.corner, row.cell, row.pin, row.edge, {row.hd.value, row.hd.kit.femtofarads}});
            values.push_back(
                {hdll, section.corner, row.cell, row.pin, row.edge, {row.hdll.value, row.hdll.kit.femtofarads}});
        }
    }
    return values;
}

std::string fresh_ratio_section(const CornerPair& pair, const std::vector<RatioRow>& rows) {
    const std::string introduction =
        "Each ratio is the written value of a pin and edge at " + pair.corner + " over its written value at " +
        pair.base + ", beside the same ratio of the kit's values. A kit ratio of a pin with only `capacitance` is "
        "the ratio of that value. `reports/model_study.md` gives the ratios of the same bench on the kit's other "
        "model set.";
    return ratio_markdown(pair, introduction, {"ProbeCap", "kit"}, rows);
}

std::string findings_markdown(const RunInfo& run, const std::vector<CornerSection>& sections, const Limits& limits,
                              const std::vector<Gate>& gates, const std::vector<Histogram>& histograms,
                              const std::string& ratio_section) {
    std::ostringstream out;
    out << "This file is generated by `make findings` (`" << generator_command(run.scenario)
        << "`) and must not be edited by hand.\n\n";
    out << "# ProbeCap findings\n\n";
    const std::string commit = run.commit == "no git checkout" ? "with no git checkout" : "`" + run.commit + "`";
    out << "This report was made by probecap " << commit << " from results of " << run.ngspice
        << ". The SHA-256 over the sorted cache keys of the " << run.result_files << " result files is `" << run.digest << "`.\n\n";
    out << "Each row gives the written value of one pin and edge in hd and hdll, read back from the libraries in `"
        << run.library_folder << "`, and compares each with the kit's shipped value. The error against the kit is "
           "(ProbeCap - kit) / kit. A kit value marked (capacitance) comes from a pin that has only `capacitance`, "
           "and both edges are compared with it.\n\n";
    out << "The Miller part of an edge is its written value minus the value measured with the output held by a "
           "holding side vector. The references are the holding vectors nearest to the switching vector that gave "
           "the written value, those that differ from it in the fewest side inputs. The tables give the least and "
           "the greatest part over them, or one number when both agree, and a negative part is reported as "
           "measured. none means the pin has no holding vector. Vectors list the side inputs in Liberty pin order. "
           "The Miller part comes from the results files and is not written into the Liberty.\n";

    // write corner tables
    for (const auto& section : sections) {
        out << "\n## " << section.corner << "\n\n";
        out << ramp_sentence(section)
            << " Window values depend on the slew, so each library is measured at its reference ramp.\n\n";
        out << "| cell | pin | edge | hd (fF) | hdll (fF) | hd - hdll (fF) | hd - hdll (% of hd) | kit hd (fF) | "
               "kit hdll (fF) | error hd (%) | error hdll (%) | Miller hd (fF) | Miller hdll (fF) |\n";
        out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n";
        for (const auto& row : section.rows) {
            out << "| " << row.cell << " | " << row.pin << " | " << row.edge << " | " << text::number(row.hd.value, 3, 'f')
                << " | " << text::number(row.hdll.value, 3, 'f') << " | " << text::number(row.difference.femtofarads, 3, 'f') << " | "
                << text::number(row.difference.percent, 1, 'f') << " | " << kit_cell_text(row.hd.kit) << " | "
                << kit_cell_text(row.hdll.kit) << " | " << text::number(row.hd.error_percent, 1, 'f') << " | "
                << text::number(row.hdll.error_percent, 1, 'f') << " | " << miller_range(row.hd.miller) << " | "
                << miller_range(row.hdll.miller) << " |\n";
        }

        // list the Miller references
        out << "\n### Miller parts at " << section.corner << "\n\n";
        std::ostringstream parts;
        for (const auto& row : section.rows) {
            for (const bool is_hdll : {false, true}) {
                const std::optional<MillerEdge>& miller = is_hdll ? row.hdll.miller : row.hd.miller;
                if (!miller) continue;
                parts << "| " << row.cell << " | " << row.pin << " | " << row.edge << " | " << (is_hdll ? "hdll" : "hd")
                      << " | " << miller->written << " | " << miller->distance << " | "
                      << text::number(miller->least_ff, 3, 'f') << " | " << miller->least_held << " | "
                      << text::number(miller->greatest_ff, 3, 'f') << " | " << miller->greatest_held << " |\n";
            }
        }
        if (parts.str().empty()) {
            out << "No pin at this corner has a holding vector.\n";
        } else {
            out << "| cell | pin | edge | library | written vector | distance | least (fF) | held for least | "
                   "greatest (fF) | held for greatest |\n";
            out << "| --- | --- | --- | --- | --- | ---: | ---: | --- | ---: | --- |\n";
            out << parts.str();
        }
    }

    // compare hd with hdll
    std::vector<Row> all_rows;
    for (const auto& section : sections) all_rows.insert(all_rows.end(), section.rows.begin(), section.rows.end());
    out << "\n## hd against hdll\n\n";
    out << "A pin and edge differs beyond the measurement bound when |hd - hdll| is larger than "
        << text::number(limits.direct.percent, 6) << " % of hd or " << text::number(limits.direct.femtofarads, 6)
        << " fF, whichever is larger.\n\n";
    const std::vector<std::size_t> over = over_bound_rows(all_rows, limits.direct);
    if (over.empty()) {
        out << "No pin differs beyond the bound.\n";
    } else {
        out << "| corner | cell | pin | edge | hd (fF) | hdll (fF) | hd - hdll (fF) | bound (fF) |\n";
        out << "| --- | --- | --- | --- | ---: | ---: | ---: | ---: |\n";
        for (std::size_t index : over) {
            const Row& row = all_rows[index];
            out << "| " << row.corner << " | " << row.cell << " | " << row.pin << " | " << row.edge << " | "
                << text::number(row.hd.value, 3, 'f') << " | " << text::number(row.hdll.value, 3, 'f') << " | "
                << text::number(row.difference.femtofarads, 3, 'f') << " | "
                << text::number(bound_femtofarads(row.hd.value, limits.direct), 3, 'f') << " |\n";
        }
    }
    if (!all_rows.empty()) {
        const Row& largest = all_rows[largest_difference(all_rows)];
        out << "\nThe largest difference is " << text::number(largest.difference.femtofarads, 3, 'f') << " fF ("
            << text::number(largest.difference.percent, 1, 'f') << " % of hd) at " << row_name(largest) << ".\n";
    }

    // judge the median error
    out << "\n## Error against the kit\n\n";
    out << "The median of |error| over every pin and edge of a library and corner must not exceed "
        << text::number(limits.kit_median_percent, 6) << " %.\n\n";
    out << "| library | corner | rows | median abs error (%) | limit (%) | result |\n";
    out << "| --- | --- | ---: | ---: | ---: | --- |\n";
    for (const auto& gate : gates) {
        out << "| " << gate.library << " | " << gate.corner << " | " << gate.rows << " | "
            << text::number(gate.median_percent, 1, 'f') << " | " << text::number(limits.kit_median_percent, 1, 'f') << " | "
            << (gate.pass ? "pass" : "FAIL") << " |\n";
    }
    if (!all_rows.empty()) {
        const ErrorPick worst = worst_error(all_rows);
        const Row& row = all_rows[worst.row];
        const Side& side = worst.hdll ? row.hdll : row.hd;
        out << "\nThe worst error is " << text::number(side.error_percent, 1, 'f') << " % in " << (worst.hdll ? "hdll" : "hd")
            << " at " << row_name(row) << " (" << text::number(side.value, 3, 'f') << " fF against " << kit_cell_text(side.kit)
            << " fF).\n";
    }

    if (!ratio_section.empty()) out << "\n" << ratio_section;

    // link histograms
    out << "\n## Error histograms\n\n";
    out << "Each histogram counts the signed error against the kit of one library and corner in "
        << text::number(histogram_bin_percent, 6) << " % bins.\n\n";
    for (const auto& entry : histograms)
        out << "- [" << entry.library << " " << entry.corner << "](" << entry.link << ")\n";
    return out.str();
}

int run_findings(const app::CommonOptions& options, const FindingsOptions& findings) {
    const app::ProjectConfig config = app::load_config(options.config);
    if (config.extracted && findings.scenario == config.extracted->scenario)
        return run_extracted_findings(options, findings);
    if (findings.scenario != "fresh") return run_aged_findings(options, findings);

    const Limits limits = read_limits(options.config.parent_path() / "spec.toml");
    const app::LibraryConfig& hd = config.library("hd");
    const app::LibraryConfig& hdll = config.library("hdll");
    std::cout << "findings: scenario " << findings.scenario << ", bound " << text::number(limits.direct.percent, 6)
              << " % or " << text::number(limits.direct.femtofarads, 6) << " fF, median limit "
              << text::number(limits.kit_median_percent, 6) << " %" << std::endl;

    // read results, written values and kit values
    const fs::path library_folder = options.build / "lib" / findings.scenario;
    std::vector<CornerSection> sections;
    std::vector<std::string> keys;
    std::set<std::string> versions;
    std::vector<std::string> failures;
    for (const auto& corner : config.corners) {
        CornerSection section;
        section.corner = corner;
        LibraryRamp hd_ramp, hdll_ramp;
        try {
            const CornerKit hd_kit = read_corner_kit(app::corner_file(options, hd.name, corner));
            const CornerKit hdll_kit = read_corner_kit(app::corner_file(options, hdll.name, corner));
            hd_ramp.slew = hd_kit.record.slew;
            hdll_ramp.slew = hdll_kit.record.slew;

            // read the written libraries back
            fs::path library_paths[2];
            kit::LibertyGroup written_libraries[2];
            const app::LibraryConfig* configured[2] = {&hd, &hdll};
            for (int side = 0; side < 2; ++side) {
                std::set<std::string> cell_names;
                for (const auto& cell : config.cells) cell_names.insert(configured[side]->cell_name(cell));
                library_paths[side] = library_folder / (configured[side]->name + "__" + corner + ".lib");
                std::cout << "findings: reading " << library_paths[side].string() << std::endl;
                written_libraries[side] = read_written_library(library_paths[side], cell_names);
            }

            for (const auto& cell : config.cells) {
                try {
                    CellSource sources[2];
                    LibraryRamp* ramps[2] = {&hd_ramp, &hdll_ramp};
                    const app::LibraryConfig* libraries[2] = {&hd, &hdll};
                    const CornerKit* kits[2] = {&hd_kit, &hdll_kit};
                    for (int side = 0; side < 2; ++side) {
                        const std::string cell_name = libraries[side]->cell_name(cell);
                        const fs::path path = options.build / "results" / findings.scenario /
                                              (libraries[side]->name + "__" + corner) / (cell_name + ".json");
                        CellResult result = read_cell_result(path);
                        if (result.library != libraries[side]->name || result.corner != corner ||
                            result.cell != cell_name)
                            throw FindingsError(path.string() + " holds " + result.library + " " + result.corner +
                                                " " + result.cell);
                        const auto kit_cell = kits[side]->cells.find(cell_name);
                        if (kit_cell == kits[side]->cells.end())
                            throw FindingsError(app::corner_file(options, libraries[side]->name, corner).string() +
                                                " has no cell " + cell_name);
                        note_ramp(*ramps[side], result, path.string());
                        keys.push_back(result.key);
                        versions.insert(result.ngspice);
                        auto written = written_cell_values(written_libraries[side], kit_cell->second,
                                                           library_paths[side].string());
                        sources[side] = {std::move(result), std::move(written), kit_cell->second,
                                         kits[side]->unit_femtofarads};
                    }
                    const std::vector<Row> rows = cell_rows(cell, sources[0], sources[1]);
                    section.rows.insert(section.rows.end(), rows.begin(), rows.end());
                } catch (const std::exception& error) {
                    failures.push_back(error.what());
                }
            }
            if (hd_ramp.set && hdll_ramp.set) {
                section.hd_ramp = threshold_ramps(hd_ramp);
                section.hdll_ramp = threshold_ramps(hdll_ramp);
                section.hd_slew = hd_ramp.slew;
                section.hdll_slew = hdll_ramp.slew;
            }
        } catch (const std::exception& error) {
            failures.push_back(error.what());
        }
        std::cout << "findings: " << corner << ": " << section.rows.size() << " rows" << std::endl;
        sections.push_back(section);
    }
    if (versions.size() > 1) {
        std::string joined;
        for (const auto& version : versions) joined += " " + version;
        failures.push_back("results come from more than one ngspice:" + joined);
    }
    if (!failures.empty()) {
        std::string message = "findings: " + std::to_string(failures.size()) + " inputs failed";
        for (const auto& failure : failures) message += "\n  " + failure;
        throw FindingsError(message);
    }

    // form the corner ratio
    std::string ratio_section;
    if (config.corner_ratio) {
        const CornerPair pair{config.corner_ratio->corner, config.corner_ratio->base};
        const std::vector<RatioRow> rows =
            ratio_rows(fresh_corner_values(sections, hd.short_name, hdll.short_name), pair);
        ratio_section = fresh_ratio_section(pair, rows);
        for (const auto& entry : ratio_medians(rows))
            std::cout << "findings: " << entry.library << " " << pair_heading(pair) << " median ProbeCap "
                      << text::number(entry.medians[0], 3, 'f') << ", kit " << text::number(entry.medians[1], 3, 'f')
                      << std::endl;
    }

    // apply the median gate
    std::vector<Gate> gates;
    for (const auto& section : sections) {
        for (const bool is_hdll : {false, true}) {
            Gate gate;
            gate.library = is_hdll ? hdll.short_name : hd.short_name;
            gate.corner = section.corner;
            gate.rows = section.rows.size();
            gate.median_percent = median(absolute_errors(section.rows, is_hdll));
            gate.pass = median_passes(gate.median_percent, limits.kit_median_percent);
            gates.push_back(gate);
        }
    }

    // plot histograms
    std::vector<Histogram> histograms;
    const fs::path plot_folder = findings.output_dir / "findings";
    fs::create_directories(plot_folder);
    fs::create_directories(options.build / "findings");
    for (const auto& section : sections) {
        for (const bool is_hdll : {false, true}) {
            const app::LibraryConfig& library = is_hdll ? hdll : hd;
            const std::string pair = library.name + "__" + section.corner;
            const fs::path data = options.build / "findings" / ("error_" + pair + ".dat");
            const fs::path plot = plot_folder / ("error_" + pair + ".svg");

            std::vector<double> errors;
            for (const auto& row : section.rows)
                errors.push_back(is_hdll ? row.hdll.error_percent : row.hd.error_percent);
            const std::string sources = (library_folder / (pair + ".lib")).string() + " and " +
                                        app::corner_file(options, library.name, section.corner).string();
            plot_error_histogram(findings, errors, data, plot,
                                 library.short_name + " " + section.corner + ": error against the kit", sources);
            histograms.push_back({library.short_name, section.corner, "findings/" + plot.filename().string()});
            std::cout << "findings: histogram " << plot.string() << std::endl;
        }
    }

    // write the report
    RunInfo run;
    run.scenario = findings.scenario;
    run.commit = describe_checkout_outside(fs::current_path(), findings.output_dir);
    run.ngspice = *versions.begin();
    run.digest = keys_digest(keys);
    run.result_files = keys.size();
    run.library_folder = library_folder.string();
    const fs::path report = findings.output_dir / "findings.md";
    app::write_file_atomic(report, findings_markdown(run, sections, limits, gates, histograms, ratio_section));
    std::cout << "findings: report " << report.string() << std::endl;

    // print the summary
    std::vector<Row> all_rows;
    for (const auto& section : sections) all_rows.insert(all_rows.end(), section.rows.begin(), section.rows.end());
    const Row& largest = all_rows[largest_difference(all_rows)];
    std::cout << "findings: largest hd - hdll " << text::number(largest.difference.femtofarads, 3, 'f') << " fF ("
              << text::number(largest.difference.percent, 1, 'f') << " % of hd) at " << row_name(largest) << "\n";
    const ErrorPick worst = worst_error(all_rows);
    const Side& worst_side = worst.hdll ? all_rows[worst.row].hdll : all_rows[worst.row].hd;
    std::cout << "findings: worst error " << text::number(worst_side.error_percent, 1, 'f') << " % in "
              << (worst.hdll ? hdll.short_name : hd.short_name) << " at " << row_name(all_rows[worst.row]) << "\n";
    for (std::size_t index : over_bound_rows(all_rows, limits.direct))
        std::cout << "findings: beyond the bound " << row_name(all_rows[index]) << " hd - hdll "
                  << text::number(all_rows[index].difference.femtofarads, 3, 'f') << " fF\n";

    bool passed = true;
    for (const auto& gate : gates) {
        std::cout << "findings: " << gate.library << " " << gate.corner << " median |error| "
                  << text::number(gate.median_percent, 1, 'f') << " % (limit " << text::number(limits.kit_median_percent, 6)
                  << " %) " << (gate.pass ? "pass" : "FAIL") << "\n";
        if (!gate.pass) {
            std::cerr << "findings: median error of " << gate.library << " " << gate.corner << " is "
                      << text::number(gate.median_percent, 1, 'f') << " %, above " << text::number(limits.kit_median_percent, 6)
                      << " %\n";
            passed = false;
        }
    }
    std::cout << "findings: " << (passed ? "PASS" : "FAIL") << std::endl;
    return passed ? 0 : 1;
}

}  // namespace probecap::report
