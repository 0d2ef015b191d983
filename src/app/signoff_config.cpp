// Sign-off configurations of the fresh, aged and extracted libraries
#include "app/signoff_config.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <optional>
#include <stdexcept>
#include <utility>
#include <vector>

#include <toml++/toml.hpp>

#include "app/ageing.h"
#include "app/lists.h"
#include "kit/corner.h"
#include "kit/liberty_reader.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::app {

namespace {

toml::table parse_toml(const std::string& text, const fs::path& path) {
    try {
        return toml::parse(text, path.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path.string() + " line " + std::to_string(error.source().begin.line) + ": " +
                                 std::string(error.description()));
    }
}

std::string quoted(const fs::path& path) { return "\"" + path.generic_string() + "\""; }

struct Conditions {
    double vdd = 0;
    double temp = 0;
    std::string library;
};

// Read vdd and temp of a corner from the kit Liberty of every library.
Conditions kit_conditions(const ProjectConfig& config, const std::string& corner) {
    std::optional<Conditions> found;
    for (const auto& library : config.libraries) {
        std::set<std::string> cell_names;
        for (const auto& cell : config.cells) cell_names.insert(library.cell_name(cell));
        const std::string path = library.liberty_for(corner);
        std::cout << "signoff-config: " << corner << " vdd and temp from " << path << std::endl;
        const kit::CornerRecord record =
            kit::read_corner_record(kit::read_liberty(path, cell_names), library.name, corner, library.slew_index);

        const Conditions conditions{record.voltage, record.temperature, library.name};
        if (found && (found->vdd != conditions.vdd || found->temp != conditions.temp))
            throw std::runtime_error("corner " + corner + ": the kit Liberty of " + found->library + " gives " +
                                     text::number(found->vdd, 6) + " V and " + text::number(found->temp, 6) +
                                     " C, that of " + library.name + " " + text::number(conditions.vdd, 6) +
                                     " V and " + text::number(conditions.temp, 6) + " C");
        if (!found) found = conditions;
    }
    return *found;
}

// Write one [[corner]] with its libraries. A corner outside the limits file gets its conditions
// from the kit Liberty.
std::string corner_text(const ProjectConfig& config, const std::string& corner, const std::set<std::string>& defined,
                        const fs::path& libraries, const std::string& unlike_kit) {
    const std::string process = kit::model_section_for_corner(corner);
    std::string out;
    if (defined.count(corner)) {
        out += "[[corner]]\nname = \"" + corner + "\"\n";
    } else {
        const Conditions conditions = kit_conditions(config, corner);
        out += "# Not in the limits file. The process comes from the corner name, vdd and temp from the\n"
               "# kit Liberty.\n";
        out += "[[corner]]\nname = \"" + corner + "\"\n";
        out += "process = \"" + process + "\"\n";
        out += "vdd = " + text::number(conditions.vdd, 6) + "\n";
        out += "temp = " + text::number(conditions.temp, 6) + "\n";
    }
    out += "lib = [\n";
    for (const auto& library : config.libraries)
        out += "  " + quoted(libraries / (library.name + "__" + corner + ".lib")) + ",\n";
    out += "]\n";
    if (!unlike_kit.empty()) out += "unlike_kit = \"" + unlike_kit + "\"\n";
    return out;
}

// List every cell of every library by its full name.
// Whether a scenario writes the cell at any of its corners
bool written_cell(const ProjectConfig& config, const std::string& scenario, const std::string& cell_name) {
    for (const auto& corner : written_corners(config, scenario))
        if (written_in(config, scenario, corner, cell_name)) return true;
    return false;
}

// Every cell that the scenario's libraries hold
std::string library_cells_text(const ProjectConfig& config, const std::string& scenario) {
    std::string out = "[library]\ncells = [\n";
    for (const auto& library : config.libraries)
        for (const auto& cell : config.cells)
            if (written_cell(config, scenario, library.cell_name(cell)))
                out += "  \"" + library.cell_name(cell) + "\",\n";
    return out + "]\n";
}

// Number as TOML writes it, with enough digits to read back the same value
std::string toml_number(double value) { return text::number(value, 15); }

struct SpecRow {
    std::string name;
    std::string figure;
    std::optional<double> min;
    std::optional<double> max;
    std::string unit;
    std::string about;
    std::vector<std::string> corners;  // empty for every corner
    std::string reason;
    bool stretch = false;
};

SpecRow spec_row(const std::string& name, const std::string& figure, std::optional<double> min,
                 std::optional<double> max, const std::string& unit, const std::string& about) {
    SpecRow row;
    row.name = name;
    row.figure = figure;
    row.min = min;
    row.max = max;
    row.unit = unit;
    row.about = about;
    return row;
}

std::string spec_text(const SpecRow& row) {
    std::string out = "[[spec]]\nname = \"" + row.name + "\"\nfigure = \"" + row.figure + "\"\n";
    if (row.min) out += "min = " + toml_number(*row.min) + "\n";
    if (row.max) out += "max = " + toml_number(*row.max) + "\n";
    if (!row.unit.empty()) out += "unit = \"" + row.unit + "\"\n";
    if (!row.corners.empty()) {
        out += "corners = [";
        for (std::size_t index = 0; index < row.corners.size(); ++index)
            out += (index ? ", " : "") + std::string("\"") + row.corners[index] + "\"";
        out += "]\n";
    }
    if (row.stretch) out += "stretch = true\n";
    if (!row.reason.empty()) out += "reason = \"" + row.reason + "\"\n";
    return out + "about = \"" + row.about + "\"\n";
}

// Count the lines that read exactly line.
std::size_t count_lines(const std::string& text, const std::string& line) {
    std::size_t count = 0;
    for (std::size_t at = text.find("\n" + line + "\n"); at != std::string::npos;
         at = text.find("\n" + line + "\n", at + 1))
        ++count;
    return count;
}

}  // namespace

fs::path SignoffPaths::committed_for(const std::string& scenario) const {
    return scenario == "fresh" ? committed : committed.parent_path() / (scenario + ".toml");
}

fs::path SignoffPaths::fresh_for(const std::string& scenario) const {
    return scenario == "fresh" ? fresh : fresh.parent_path() / (scenario + ".toml");
}

fs::path SignoffPaths::faults_for(const std::string& scenario) const {
    return scenario == "fresh" ? faults : faults.parent_path() / ("faults_" + scenario + ".toml");
}

fs::path SignoffPaths::extracted_committed() const {
    return committed.parent_path() / (committed.stem().string() + "_extracted.toml");
}

fs::path SignoffPaths::extracted_fresh() const {
    return fresh.parent_path() / (fresh.stem().string() + "_extracted.toml");
}

std::set<std::string> limits_corners(const fs::path& path) {
    const toml::table root = parse_toml(read_file(path), path);
    std::set<std::string> names;
    const toml::node* corners = root.get("corner");
    if (!corners) return names;
    if (!corners->is_array_of_tables()) throw std::runtime_error(path.string() + ": corner is not [[corner]] tables");
    for (const auto& corner : *corners->as_array()) {
        const auto name = corner.as_table()->get_as<std::string>("name");
        if (!name) throw std::runtime_error(path.string() + ": a [[corner]] has no name");
        names.insert(name->get());
    }
    return names;
}

std::string read_faults(const fs::path& path) {
    const std::string text = read_file(path);
    const toml::table root = parse_toml(text, path);
    for (const auto& [key, node] : root)
        if (key.str() != "fault")
            throw std::runtime_error(path.string() + ": holds '" + std::string(key.str()) +
                                     "', where only [[fault]] tables belong");
    const toml::node* faults = root.get("fault");
    if (!faults || !faults->is_array_of_tables() || faults->as_array()->empty())
        throw std::runtime_error(path.string() + ": no [[fault]] tables");
    return text.empty() || text.back() == '\n' ? text : text + "\n";
}

std::string signoff_config_text(const ProjectConfig& config, const SignoffPaths& paths) {
    const std::string config_name = paths.config.generic_string();
    check_lists(config, config_name);
    const std::set<std::string> defined = limits_corners(paths.limits);
    const std::string faults = read_faults(paths.faults);
    const fs::path libraries = paths.build / "lib" / "fresh";

    std::string out = "# Generated by probecap signoff-config from " + config_name + " and " +
                      paths.faults.generic_string() + " (make signoff-config)\n";
    out += "include = " + quoted(paths.limits) + "\n";
    out += "name = \"" + paths.committed.stem().string() + "\"\n";

    // corners and their libraries
    for (const auto& corner : config.corners) out += "\n" + corner_text(config, corner, defined, libraries, "");

    // cells
    out += "\n# Every listed cell is named, so a cell left out of a library fails by name.\n";
    out += library_cells_text(config, "fresh");

    // converted netlists
    std::string netlists;
    for (const auto& library : config.libraries) {
        if (library.netlist_format != "cdl") continue;
        for (const auto& cell : config.cells) {
            const std::string name = library.cell_name(cell);
            netlists += "\n[[cell]]\nname = \"" + name + "\"\n";
            netlists += "netlist = " + quoted(paths.build / "netlists" / library.name / (name + ".sp")) + "\n";
        }
    }
    if (!netlists.empty())
        out += "\n# Cells of CDL libraries are simulated from the netlists that ProbeCap converted.\n" +
               netlists.substr(1);

    // rebuilt views
    out += "\n# committed samples and this file equal the ones just built\n";
    out += "[[rebuilt]]\ncommitted = \"liberty/*.lib\"\nbuilt = " + quoted(libraries / "*.lib") + "\n";
    out += "\n[[rebuilt]]\ncommitted = " + quoted(paths.committed) + "\nbuilt = " + quoted(paths.fresh) + "\n";

    // faults
    out += "\n# copied from " + paths.faults.generic_string() + "\n";
    out += faults;
    return out;
}

VinvBound read_vinv_bound(const fs::path& path) {
    const std::string name = path.generic_string();
    if (!fs::exists(path)) throw std::runtime_error(name + " is missing (probecap vinv --write-bound writes it)");
    const toml::table root = parse_toml(read_file(path), path);
    const std::optional<double> bound = root["bound"]["shift_error_pct"].value<double>();
    if (!bound) throw std::runtime_error(name + ": no number [bound] shift_error_pct");
    if (!std::isfinite(*bound) || !(*bound > 0))
        throw std::runtime_error(name + ": [bound] shift_error_pct must be a positive percentage, not " +
                                 text::number(*bound, 6));
    VinvBound out;
    out.percent = *bound;
    out.run = root["bound"]["run"].value_or(std::string());

    // class cases at the scenario itself
    const toml::array* cases = root["case"].as_array();
    if (!cases) throw std::runtime_error(name + ": no [[case]] entries");
    for (const auto& node : *cases) {
        const toml::table* table = node.as_table();
        const auto library = table ? (*table)["library"].value<std::string>() : std::nullopt;
        const auto cell = table ? (*table)["cell"].value<std::string>() : std::nullopt;
        const auto corner = table ? (*table)["corner"].value<std::string>() : std::nullopt;
        const auto in_range = table ? (*table)["in_range"].value<bool>() : std::nullopt;
        if (!library || !cell || !corner || !in_range)
            throw std::runtime_error(name + ": a [[case]] lacks library, cell, corner or in_range");
        out.in_range[{*library, *cell, *corner}] = *in_range;
    }
    return out;
}

std::string aged_signoff_config_text(const ProjectConfig& config, const std::string& scenario,
                                     const SignoffPaths& paths) {
    const std::string config_name = paths.config.generic_string();
    check_lists(config, config_name);
    if (scenario == "fresh" || (config.extracted && config.extracted->scenario == scenario) ||
        std::find(config.scenarios.begin(), config.scenarios.end(), scenario) == config.scenarios.end())
        throw std::runtime_error(config_name + ": " + scenario + " is not a characterised aged scenario");
    const VinvSettings& vinv = vinv_settings(config);
    const std::set<std::string> defined = limits_corners(paths.limits);
    const VinvBound stated = read_vinv_bound(paths.bound);
    const double bound = stated.percent;
    const fs::path faults_path = paths.faults_for(scenario);
    const std::string faults = fs::exists(faults_path) ? read_faults(faults_path) : "";
    const fs::path libraries = paths.build / "lib" / scenario;
    CommonOptions layout;
    layout.build = paths.build;

    std::string out = "# Generated by probecap signoff-config from " + config_name + ", " +
                      paths.bound.generic_string() +
                      (faults.empty() ? "" : " and " + faults_path.generic_string()) + " (make signoff-config)\n";
    out += "include = " + quoted(paths.limits) + "\n";
    out += "name = \"" + scenario + "\"\n";

    // corners and their aged libraries
    const std::string unlike_kit =
        "characterised on netlists aged by scenario " + scenario + ", which the kit's tables do not describe";
    out += "\n# Signoff refuses unlike_kit on a corner of the included limits file, so only the corners\n"
           "# that this file defines carry it.\n";
    for (std::size_t index = 0; index < config.corners.size(); ++index) {
        const std::string& corner = config.corners[index];
        out += (index ? "\n" : "") + corner_text(config, corner, defined, libraries,
                                                  defined.count(corner) ? "" : unlike_kit);
    }

    // cells
    out += "\n# Every listed cell is named, so a cell left out of a library fails by name.\n";
    out += library_cells_text(config, scenario);

    // aged netlists, one per corner
    out += "\n# Every cell is simulated from the aged netlist of each corner, where signoff fills in {corner}.\n";
    bool first = true;
    for (const auto& library : config.libraries) {
        for (const auto& cell : config.cells) {
            const std::string name = library.cell_name(cell);
            out += first ? "" : "\n";
            out += "[[cell]]\nname = \"" + name + "\"\n";
            out += "netlist = " + quoted(aged_netlist_file(layout, scenario, library.name, "{corner}", name)) + "\n";
            first = false;
        }
    }

    // inverters of the inversion-voltage check, held cells first
    std::vector<std::string> inverters = vinv.held_cells;
    inverters.insert(inverters.end(), vinv.class_cells.begin(), vinv.class_cells.end());

    // benches
    out += "\n# Each bench runs at every corner on the aged netlist and model header that signoff hands it.\n";
    first = true;
    for (const auto& library : config.libraries) {
        for (const auto& cell : inverters) {
            const std::string name = library.cell_name(cell);
            out += first ? "" : "\n";
            out += "[[bench]]\nname = \"vinv_" + library.short_name + "_" + cell + "\"\n";
            out += "command = \"" + paths.probecap.generic_string() + " vinv --bench --cell " + name + "\"\n";
            out += "cell = \"" + name + "\"\n";
            first = false;
        }
    }

    // held cells: every check at the corners inside the range, the range alone at the listed ones
    std::vector<std::string> held_corners;
    std::string listed;
    for (const auto& corner : config.corners) {
        const auto& outside = vinv.outside_range_corners;
        if (std::find(outside.begin(), outside.end(), corner) == outside.end()) held_corners.push_back(corner);
        else listed += (listed.empty() ? "" : " and ") + corner;
    }
    const auto held_row = [&](SpecRow row, const std::string& prefix) {
        if (listed.empty()) return row;
        row.corners = held_corners;
        row.reason = "the held cell is outside the relation's range at " + listed +
                     " (vinv.outside_range_corners), where " + prefix + "_range stands in signoff/pending";
        return row;
    };

    // specification rows
    std::vector<SpecRow> rows;
    for (const auto& library : config.libraries) {
        for (const auto& cell : vinv.held_cells) {
            const std::string prefix = library.short_name + "_" + cell;
            const std::string bench = "vinv_" + prefix + ".";
            rows.push_back(held_row(spec_row(prefix + "_shift_error", bench + "shift_error_pct", -bound, bound, "%",
                                             "predicted minus simulated shift of the inversion voltage, in percent of "
                                             "the predicted shift, within the class bound"),
                                    prefix));
            rows.push_back(held_row(spec_row(prefix + "_sign", bench + "sign_agrees", 1.0, std::nullopt, "",
                                             "the predicted and simulated shifts of the inversion voltage have the "
                                             "same sign"),
                                    prefix));
            for (const std::string state : {"fresh", "aged"}) {
                for (const auto& [letter, device] : {std::pair{"n", "NMOS"}, std::pair{"p", "PMOS"}}) {
                    const std::string figure = std::string("overdrive_") + letter + "_" + state;
                    rows.push_back(held_row(spec_row(prefix + "_" + figure, bench + figure + "_v", vinv.min_overdrive_v,
                                                     std::nullopt, "V",
                                                     state + " " + device +
                                                         " overdrive at the simulated inversion point, inside the "
                                                         "relation's range"),
                                            prefix));
                }
            }

            // The range row fails at each listed corner, so its pending row turns stale once the corner is in range.
            if (!listed.empty()) {
                SpecRow range = spec_row(prefix + "_range", bench + "overdrive_least_v", vinv.min_overdrive_v,
                                         std::nullopt, "V",
                                         "least of the four overdrives at a corner where the held cell is listed "
                                         "outside the relation's range; a range miss, never an accuracy pass");
                range.corners = vinv.outside_range_corners;
                range.reason = "the corners of vinv.outside_range_corners, each a range miss in signoff/pending";
                rows.push_back(range);
            }
        }
        for (const auto& cell : vinv.class_cells) {
            const std::string prefix = library.short_name + "_" + cell;
            SpecRow row = spec_row(prefix + "_shift_error", "vinv_" + prefix + ".shift_error_pct", -bound, bound, "%",
                                   "predicted minus simulated shift of the inversion voltage, in percent of the "
                                   "predicted shift, within the bound that the class cells set");

            // a corner outside the relation's range does not hold the case to the bound
            std::vector<std::string> outside;
            for (const auto& corner : config.corners) {
                const auto found = stated.in_range.find({library.name, cell, corner});
                if (found == stated.in_range.end())
                    throw std::runtime_error(paths.bound.generic_string() + ": no [[case]] of " + library.name + " " +
                                             cell + " at " + corner + "; measure the bound again");
                if (found->second) row.corners.push_back(corner);
                else outside.push_back(corner);
            }
            if (!outside.empty()) {
                std::string joined;
                for (const auto& corner : outside) joined += (joined.empty() ? "" : " and ") + corner;
                row.reason = "outside the relation's range at " + joined +
                             ", where a device has under " + text::number(vinv.min_overdrive_v, 6) +
                             " V of overdrive (reports/vinv.md)";
                if (row.corners.empty()) row.stretch = true;
                else if (row.corners.size() == config.corners.size()) row.corners.clear();
            }
            if (outside.empty()) row.corners.clear();
            rows.push_back(row);
        }
    }
    out += "\n# The shift error is signed and the prediction runs low, so its rows need both min and max.\n"
           "# The bound of " + text::number(bound, 6) + " % comes from " + paths.bound.generic_string() + ".\n";
    for (std::size_t index = 0; index < rows.size(); ++index) out += (index ? "\n" : "") + spec_text(rows[index]);

    // rebuilt views
    out += "\n# committed samples and this file equal the ones just built\n";
    out += "[[rebuilt]]\ncommitted = " + quoted(fs::path("liberty") / scenario / "*.lib") +
           "\nbuilt = " + quoted(libraries / "*.lib") + "\n";
    out += "\n[[rebuilt]]\ncommitted = " + quoted(paths.committed_for(scenario)) +
           "\nbuilt = " + quoted(paths.fresh_for(scenario)) + "\n";

    // faults
    if (!faults.empty()) out += "\n# copied from " + faults_path.generic_string() + "\n" + faults;
    return out;
}

std::string extracted_signoff_config_text(const ProjectConfig& config, const std::string& scenario,
                                          const SignoffPaths& paths) {
    const std::string config_name = paths.config.generic_string();
    check_lists(config, config_name);
    if (!config.extracted || config.extracted->scenario != scenario ||
        std::find(config.scenarios.begin(), config.scenarios.end(), scenario) == config.scenarios.end())
        throw std::runtime_error(config_name + ": " + scenario + " is not a characterised extracted scenario");
    const std::set<std::string> defined = limits_corners(paths.limits);
    const fs::path libraries = paths.build / "lib" / scenario;
    CommonOptions layout;
    layout.build = paths.build;

    std::string out = "# Generated by probecap signoff-config from " + config_name + " (make signoff-config)\n";
    out += "include = " + quoted(paths.limits) + "\n";
    out += "name = \"" + paths.extracted_committed().stem().string() + "\"\n";

    // what the extracted libraries leave out
    const std::vector<std::string> corners = written_corners(config, scenario);
    if (!config.extracted->left_out_corners.empty() || !config.extracted->left_out_cells.empty()) {
        out += "\n# Left out of the extracted libraries until their models pass (signoff/pending):";
        for (const auto& corner : config.extracted->left_out_corners) out += " " + corner;
        for (const auto& cell : config.extracted->left_out_cells) out += " " + cell;
        out += "\n";
    }

    // corners and their extracted libraries
    for (const auto& corner : corners) out += "\n" + corner_text(config, corner, defined, libraries, "");

    // cells
    out += "\n# Every listed cell is named, so a cell left out of a library fails by name.\n";
    out += library_cells_text(config, scenario);

    // extracted netlists
    out += "\n# Signoff matches each extracted netlist against the schematic and simulates it, so it judges\n"
           "# the netlist that ProbeCap characterised.\n";
    bool first = true;
    for (const auto& library : config.libraries) {
        for (const auto& cell : config.cells) {
            const std::string name = library.cell_name(cell);
            if (!written_cell(config, scenario, name)) continue;
            out += first ? "" : "\n";
            out += "[[cell]]\nname = \"" + name + "\"\n";
            out += "extracted = " + quoted(extracted_netlist_file(layout, library.name, name)) + "\n";
            first = false;
        }
    }

    // rebuilt views
    out += "\n# committed samples and this file equal the ones just built\n";
    out += "[[rebuilt]]\ncommitted = " + quoted(fs::path("liberty") / scenario / "*.lib") +
           "\nbuilt = " + quoted(libraries / "*.lib") + "\n";
    out += "\n[[rebuilt]]\ncommitted = " + quoted(paths.extracted_committed()) +
           "\nbuilt = " + quoted(paths.extracted_fresh()) + "\n";
    return out;
}

int run_signoff_config(const CommonOptions& options, const fs::path& output_dir) {
    const ProjectConfig config = load_config(options.config);
    SignoffPaths paths;
    paths.config = options.config;
    paths.build = options.build;
    paths.fresh = options.build / "signoff-config" / paths.committed.filename();
    paths.probecap = options.build / "cmake" / "probecap";

    const auto target = [&](const std::string& scenario) {
        const fs::path committed = paths.committed_for(scenario);
        return output_dir.empty() ? committed : output_dir / committed.filename();
    };
    const std::size_t cells = config.libraries.size() * config.cells.size();

    // Write the fresh configuration first, because it does not need the inversion-voltage bound.
    write_file_atomic(target("fresh"), signoff_config_text(config, paths));
    std::cout << "signoff-config: wrote " << target("fresh").generic_string() << " (" << config.corners.size()
              << " corners, " << cells << " cells)" << std::endl;

    // extracted and aged scenarios
    for (const auto& scenario : config.scenarios) {
        if (scenario == "fresh") continue;
        if (scenario_kind(config, scenario) == ScenarioKind::extracted) {
            const fs::path extracted = output_dir.empty() ? paths.extracted_committed()
                                                          : output_dir / paths.extracted_committed().filename();
            write_file_atomic(extracted, extracted_signoff_config_text(config, scenario, paths));
            std::cout << "signoff-config: wrote " << extracted.generic_string() << " ("
                      << written_corners(config, scenario).size() << " corners, each written cell from its extracted "
                      << "netlist)" << std::endl;
            continue;
        }
        const std::string text = aged_signoff_config_text(config, scenario, paths);
        write_file_atomic(target(scenario), text);
        std::cout << "signoff-config: wrote " << target(scenario).generic_string() << " (" << config.corners.size()
                  << " corners, " << cells << " cells, " << count_lines(text, "[[bench]]") << " benches, "
                  << count_lines(text, "[[spec]]") << " spec rows)" << std::endl;
    }
    return 0;
}

}  // namespace probecap::app
