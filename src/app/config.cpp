// Flow configuration
#include "app/config.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace probecap::app {

namespace {

std::string required_string(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<std::string>();
    if (!value) throw std::runtime_error(where + ": missing string '" + key + "'");
    return *value;
}

std::vector<std::string> required_strings(const toml::table& table, const std::string& key) {
    const toml::array* array = table[key].as_array();
    if (!array || array->empty()) throw std::runtime_error("config: missing list '" + key + "'");
    std::vector<std::string> out;
    for (const auto& item : *array) {
        auto text = item.value<std::string>();
        if (!text) throw std::runtime_error("config: '" + key + "' holds a non-string");
        out.push_back(*text);
    }
    return out;
}

double required_number(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<double>();
    if (!value) throw std::runtime_error(where + ": missing number '" + key + "'");
    return *value;
}

// Reject every key of a table outside the known set
void check_keys(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
    for (const auto& [key, value] : table)
        if (!known.count(std::string(key.str())))
            throw std::runtime_error("config: unknown key " + where + "." + std::string(key.str()));
}

AgeingSettings read_ageing(const toml::table& table) {
    check_keys(table,
               {"scenarios", "devices", "sweep_step_v", "linear_vds_v", "k_window_offset_v", "k_fit_min_r2",
                "k_fit_min_points", "vth_shift_tolerance_mv", "proof_u0_ratio"},
               "ageing");
    AgeingSettings ageing;
    ageing.scenarios = required_strings(table, "scenarios");
    for (const auto& name : ageing.scenarios)
        if (name == "fresh") throw std::runtime_error("config: ageing.scenarios names fresh, which is never aged");
    const toml::array* devices = table["devices"].as_array();
    if (!devices) throw std::runtime_error("config: missing list 'devices'");
    for (const auto& item : *devices) {
        auto text = item.value<std::string>();
        if (!text) throw std::runtime_error("config: 'devices' holds a non-string");
        ageing.devices.push_back(*text);
    }

    // sweep and fit settings, each positive
    const auto positive = [&](const char* key) {
        const double value = required_number(table, key, "ageing");
        if (!(value > 0)) throw std::runtime_error("config: ageing." + std::string(key) + " must be positive");
        return value;
    };
    ageing.sweep_step_v = positive("sweep_step_v");
    ageing.linear_vds_v = positive("linear_vds_v");
    ageing.k_window_offset_v = positive("k_window_offset_v");
    ageing.k_fit_min_r2 = positive("k_fit_min_r2");
    if (ageing.k_fit_min_r2 >= 1) throw std::runtime_error("config: ageing.k_fit_min_r2 must be below 1");
    auto points = table["k_fit_min_points"].value<int64_t>();
    if (!points || *points < 2) throw std::runtime_error("config: ageing.k_fit_min_points must be an integer of at least 2");
    ageing.k_fit_min_points = static_cast<int>(*points);
    ageing.vth_shift_tolerance_mv = positive("vth_shift_tolerance_mv");
    ageing.proof_u0_ratio = positive("proof_u0_ratio");
    if (ageing.proof_u0_ratio == 1) throw std::runtime_error("config: ageing.proof_u0_ratio of 1 proves nothing");
    return ageing;
}

VinvSettings read_vinv(const toml::table& table, const std::vector<std::string>& cells) {
    check_keys(table,
               {"scenario", "class", "held", "scales", "input", "output", "min_overdrive_v", "sweep_step_v",
                "outside_range_corners"},
               "vinv");
    VinvSettings vinv;
    vinv.scenario = required_string(table, "scenario", "vinv");
    vinv.class_cells = required_strings(table, "class");
    vinv.held_cells = required_strings(table, "held");
    for (const auto* list : {&vinv.class_cells, &vinv.held_cells})
        for (const auto& cell : *list)
            if (std::find(cells.begin(), cells.end(), cell) == cells.end())
                throw std::runtime_error("config: vinv cell " + cell + " is not in cells, so it would not be characterised");
    for (const auto& cell : vinv.held_cells)
        if (std::find(vinv.class_cells.begin(), vinv.class_cells.end(), cell) != vinv.class_cells.end())
            throw std::runtime_error("config: vinv cell " + cell + " both sets the bound and is held to it");
    const toml::array* scales = table["scales"].as_array();
    if (!scales || scales->empty()) throw std::runtime_error("config: missing list 'vinv.scales'");
    for (const auto& item : *scales) {
        auto value = item.value<double>();
        if (!value || !(*value > 0)) throw std::runtime_error("config: vinv.scales holds a value that is not positive");
        vinv.scales.push_back(*value);
    }
    if (std::find(vinv.scales.begin(), vinv.scales.end(), 1.0) == vinv.scales.end())
        throw std::runtime_error("config: vinv.scales must hold 1, the scenario itself");
    vinv.input = required_string(table, "input", "vinv");
    vinv.output = required_string(table, "output", "vinv");
    vinv.min_overdrive_v = required_number(table, "min_overdrive_v", "vinv");
    vinv.sweep_step_v = required_number(table, "sweep_step_v", "vinv");
    if (!(vinv.min_overdrive_v > 0) || !(vinv.sweep_step_v > 0))
        throw std::runtime_error("config: vinv.min_overdrive_v and vinv.sweep_step_v must be positive");

    // corners where the held cells are a listed range miss
    if (const toml::node* node = table.get("outside_range_corners")) {
        const toml::array* array = node->as_array();
        if (!array) throw std::runtime_error("config: vinv.outside_range_corners is not a list");
        for (const auto& item : *array) {
            auto text = item.value<std::string>();
            if (!text) throw std::runtime_error("config: vinv.outside_range_corners holds a non-string");
            if (std::find(vinv.outside_range_corners.begin(), vinv.outside_range_corners.end(), *text) !=
                vinv.outside_range_corners.end())
                throw std::runtime_error("config: vinv.outside_range_corners names " + *text + " twice");
            vinv.outside_range_corners.push_back(*text);
        }
    }
    return vinv;
}

ExtractedSettings read_extracted(const toml::table& table, const std::optional<AgeingSettings>& ageing) {
    check_keys(table, {"scenario", "left_out_corners", "left_out_cells"}, "extracted");
    ExtractedSettings extracted;
    extracted.scenario = required_string(table, "scenario", "extracted");
    for (const auto& [key, list] : {std::pair{"left_out_corners", &extracted.left_out_corners},
                                    std::pair{"left_out_cells", &extracted.left_out_cells}}) {
        const toml::node* node = table.get(key);
        if (!node) continue;
        const toml::array* array = node->as_array();
        if (!array) throw std::runtime_error(std::string("config: extracted.") + key + " is not a list");
        for (const auto& item : *array) {
            auto text = item.value<std::string>();
            if (!text) throw std::runtime_error(std::string("config: extracted.") + key + " holds a non-string");
            list->push_back(*text);
        }
    }
    if (extracted.scenario == "fresh")
        throw std::runtime_error("config: extracted.scenario names fresh, whose cells come from the plain netlists");
    const auto& aged = ageing ? ageing->scenarios : std::vector<std::string>{};
    if (std::find(aged.begin(), aged.end(), extracted.scenario) != aged.end())
        throw std::runtime_error("config: extracted.scenario " + extracted.scenario +
                                 " is in ageing.scenarios too, so its netlists would be both aged and extracted");
    return extracted;
}

CornerRatioSettings read_corner_ratio(const toml::table& table, const std::vector<std::string>& corners) {
    check_keys(table, {"corner", "base", "study_models"}, "corner_ratio");
    CornerRatioSettings ratio;
    ratio.corner = required_string(table, "corner", "corner_ratio");
    ratio.base = required_string(table, "base", "corner_ratio");
    for (const auto* corner : {&ratio.corner, &ratio.base})
        if (std::find(corners.begin(), corners.end(), *corner) == corners.end())
            throw std::runtime_error("config: corner_ratio names " + *corner + ", which is not a corner");
    if (ratio.corner == ratio.base)
        throw std::runtime_error("config: corner_ratio.corner and corner_ratio.base are both " + ratio.base);
    if (table.contains("study_models"))
        ratio.study_models = expand_environment(required_string(table, "study_models", "corner_ratio"));
    return ratio;
}

}  // namespace

bool written_in(const ProjectConfig& config, const std::string& scenario, const std::string& corner,
                const std::string& cell_name) {
    if (!config.extracted || config.extracted->scenario != scenario) return true;
    const auto& corners = config.extracted->left_out_corners;
    const auto& cells = config.extracted->left_out_cells;
    if (std::find(corners.begin(), corners.end(), corner) != corners.end()) return false;
    return cell_name.empty() || std::find(cells.begin(), cells.end(), cell_name) == cells.end();
}

std::vector<std::string> written_corners(const ProjectConfig& config, const std::string& scenario) {
    std::vector<std::string> corners;
    for (const auto& corner : config.corners)
        if (written_in(config, scenario, corner)) corners.push_back(corner);
    return corners;
}

ScenarioKind scenario_kind(const ProjectConfig& config, const std::string& scenario) {
    if (std::find(config.scenarios.begin(), config.scenarios.end(), scenario) == config.scenarios.end())
        throw std::runtime_error("scenario " + scenario + " is not in scenarios of the configuration");
    if (scenario == "fresh") return ScenarioKind::fresh;
    if (config.extracted && config.extracted->scenario == scenario) return ScenarioKind::extracted;
    const auto& aged = config.ageing ? config.ageing->scenarios : std::vector<std::string>{};
    if (std::find(aged.begin(), aged.end(), scenario) != aged.end()) return ScenarioKind::aged;
    throw std::runtime_error("scenario " + scenario + " is neither fresh, aged nor extracted");
}

const VinvSettings& vinv_settings(const ProjectConfig& config) {
    if (!config.vinv) throw std::runtime_error("config: no [vinv] table");
    return *config.vinv;
}

const ExtractSettings& extract_settings(const ProjectConfig& config) {
    if (!config.extract) throw std::runtime_error("config: no [extract] table");
    return *config.extract;
}

const BenchmarkSettings& benchmark_settings(const ProjectConfig& config) {
    if (!config.benchmark) throw std::runtime_error("config: no [benchmark] table");
    return *config.benchmark;
}

const CornerRatioSettings& corner_ratio_settings(const ProjectConfig& config) {
    if (!config.corner_ratio) throw std::runtime_error("config: no [corner_ratio] table");
    return *config.corner_ratio;
}

const AgeingSettings& ageing_settings(const ProjectConfig& config) {
    if (!config.ageing) throw std::runtime_error("config: no [ageing] table");
    return *config.ageing;
}

std::string expand_environment(const std::string& text) {
    static const std::regex variable(R"(\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?)");
    std::string out;
    auto begin = std::sregex_iterator(text.begin(), text.end(), variable);
    std::size_t last = 0;
    for (auto match = begin; match != std::sregex_iterator(); ++match) {
        const std::string name = (*match)[1];
        const char* value = std::getenv(name.c_str());
        if (!value || !*value) throw std::runtime_error("environment variable " + name + " is not set");
        out += text.substr(last, match->position() - last) + value;
        last = match->position() + match->length();
    }
    return out + text.substr(last);
}

std::string LibraryConfig::liberty_for(const std::string& corner) const {
    const std::string marker = "{corner}";
    std::string path = liberty;
    auto at = path.find(marker);
    if (at == std::string::npos) throw std::runtime_error("library " + name + ": liberty path has no {corner}");
    path.replace(at, marker.size(), corner);
    return path;
}

const LibraryConfig& ProjectConfig::library(const std::string& name) const {
    for (const auto& entry : libraries)
        if (entry.name == name || entry.short_name == name) return entry;
    throw std::runtime_error("no library '" + name + "' in the configuration");
}

ProjectConfig load_config(const std::filesystem::path& path) {
    toml::table root;
    try {
        root = toml::parse_file(path.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path.string() + ": " + std::string(error.description()));
    }

    ProjectConfig config;
    config.scenarios = required_strings(root, "scenarios");
    config.corners = required_strings(root, "corners");
    config.cells = required_strings(root, "cells");
    config.models = expand_environment(required_string(root, "models", "config"));

    // libraries
    const toml::array* libraries = root["library"].as_array();
    if (!libraries || libraries->empty()) throw std::runtime_error("config: no [[library]]");
    for (const auto& node : *libraries) {
        const toml::table* table = node.as_table();
        if (!table) throw std::runtime_error("config: [[library]] is not a table");
        LibraryConfig library;
        library.name = required_string(*table, "name", "library");
        const std::string where = "library " + library.name;
        library.short_name = required_string(*table, "short", where);
        library.liberty = expand_environment(required_string(*table, "liberty", where));
        library.lef = expand_environment(required_string(*table, "lef", where));
        library.netlist = expand_environment(required_string(*table, "netlist", where));
        library.netlist_format = required_string(*table, "netlist_format", where);
        if (library.netlist_format != "spice" && library.netlist_format != "cdl")
            throw std::runtime_error(where + ": netlist_format must be spice or cdl");
        const std::string index = required_string(*table, "slew_index", where);
        if (index == "driver_waveform") library.slew_index = kit::SlewIndexSource::driver_waveform;
        else if (index == "delay_table") library.slew_index = kit::SlewIndexSource::delay_table;
        else throw std::runtime_error(where + ": slew_index must be driver_waveform or delay_table");

        // layout for extraction, optional
        if (table->contains("layout") || table->contains("layout_format")) {
            library.layout = expand_environment(required_string(*table, "layout", where));
            library.layout_format = required_string(*table, "layout_format", where);
            if (library.layout_format != "mag" && library.layout_format != "gds")
                throw std::runtime_error(where + ": layout_format must be mag or gds");
        }
        config.libraries.push_back(library);
    }

    // bench timing
    const toml::table* bench = root["bench"].as_table();
    if (!bench) throw std::runtime_error("config: no [bench] table");
    check_keys(*bench, {"lead_ns", "settle_ns", "tail_ns", "release_ns", "pulse_width_ns", "max_step_per_ramp"},
               "bench");
    config.bench.lead_ns = required_number(*bench, "lead_ns", "bench");
    config.bench.settle_ns = required_number(*bench, "settle_ns", "bench");
    config.bench.tail_ns = required_number(*bench, "tail_ns", "bench");
    config.bench.max_step_per_ramp = required_number(*bench, "max_step_per_ramp", "bench");
    config.bench.release_ns = required_number(*bench, "release_ns", "bench");
    config.bench.pulse_width_ns = required_number(*bench, "pulse_width_ns", "bench");

    // ageing, when the flow ages cells
    if (const toml::node* ageing = root.get("ageing")) {
        const toml::table* table = ageing->as_table();
        if (!table) throw std::runtime_error("config: ageing is not a table");
        config.ageing = read_ageing(*table);
    }
    if (const toml::node* vinv = root.get("vinv")) {
        const toml::table* table = vinv->as_table();
        if (!table) throw std::runtime_error("config: vinv is not a table");
        config.vinv = read_vinv(*table, config.cells);
        const auto& aged = config.ageing ? config.ageing->scenarios : std::vector<std::string>{};
        if (std::find(aged.begin(), aged.end(), config.vinv->scenario) == aged.end())
            throw std::runtime_error("config: vinv.scenario " + config.vinv->scenario + " is not in ageing.scenarios");

        // The held cells keep their checks at one corner at least, so that the sign row can catch a fault.
        for (const auto& corner : config.vinv->outside_range_corners)
            if (std::find(config.corners.begin(), config.corners.end(), corner) == config.corners.end())
                throw std::runtime_error("config: vinv.outside_range_corners names " + corner + ", which is not a corner");
        if (config.vinv->outside_range_corners.size() >= config.corners.size())
            throw std::runtime_error("config: vinv.outside_range_corners leaves the held cells no corner");
    }

    if (const toml::node* extract = root.get("extract")) {
        const toml::table* table = extract->as_table();
        if (!table) throw std::runtime_error("config: extract is not a table");
        check_keys(*table, {"magicrc"}, "extract");
        config.extract = ExtractSettings{expand_environment(required_string(*table, "magicrc", "extract"))};
    }

    // extracted netlists, when the flow characterises them
    if (const toml::node* extracted = root.get("extracted")) {
        const toml::table* table = extracted->as_table();
        if (!table) throw std::runtime_error("config: extracted is not a table");
        config.extracted = read_extracted(*table, config.ageing);
        for (const auto& corner : config.extracted->left_out_corners)
            if (std::find(config.corners.begin(), config.corners.end(), corner) == config.corners.end())
                throw std::runtime_error("config: extracted.left_out_corners names " + corner + ", which is not a corner");
        for (const auto& cell_name : config.extracted->left_out_cells) {
            bool found = false;
            for (const auto& library : config.libraries)
                for (const auto& cell : config.cells) found = found || library.cell_name(cell) == cell_name;
            if (!found)
                throw std::runtime_error("config: extracted.left_out_cells names " + cell_name + ", which is not a cell");
        }
        if (config.extracted->left_out_corners.size() >= config.corners.size())
            throw std::runtime_error("config: extracted.left_out_corners leaves no corner");
    }

    // agreement of the benchmark's two methods
    if (const toml::node* benchmark = root.get("benchmark")) {
        const toml::table* table = benchmark->as_table();
        if (!table) throw std::runtime_error("config: benchmark is not a table");
        check_keys(*table, {"max_difference_ff"}, "benchmark");
        const double tolerance = required_number(*table, "max_difference_ff", "benchmark");
        if (!(tolerance > 0) || !std::isfinite(tolerance))
            throw std::runtime_error("config: benchmark.max_difference_ff must be a positive number");
        config.benchmark = BenchmarkSettings{tolerance};
    }

    // corners of the ff/tt ratio and the model study
    if (const toml::node* ratio = root.get("corner_ratio")) {
        const toml::table* table = ratio->as_table();
        if (!table) throw std::runtime_error("config: corner_ratio is not a table");
        config.corner_ratio = read_corner_ratio(*table, config.corners);
    }

    // every characterised scenario other than fresh is aged or extracted
    for (const auto& scenario : config.scenarios) {
        if (scenario == "fresh") continue;
        const auto& aged = config.ageing ? config.ageing->scenarios : std::vector<std::string>{};
        const bool extracted = config.extracted && config.extracted->scenario == scenario;
        if (!extracted && std::find(aged.begin(), aged.end(), scenario) == aged.end())
            throw std::runtime_error("config: scenario " + scenario +
                                     " is characterised but is neither in ageing.scenarios nor extracted.scenario");
    }
    return config;
}

}  // namespace probecap::app
