// Flow configuration
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "kit/corner.h"
#include "spice/bench.h"

namespace probecap::app {

struct LibraryConfig {
    std::string name;            // sky130_fd_sc_hd
    std::string short_name;      // hd
    std::string liberty;         // with {corner}
    std::string lef;
    std::string netlist;
    std::string netlist_format;  // spice or cdl
    kit::SlewIndexSource slew_index = kit::SlewIndexSource::driver_waveform;
    std::string layout;          // .mag folder or GDS file; empty when not given
    std::string layout_format;   // mag or gds

    std::string liberty_for(const std::string& corner) const;
    std::string cell_name(const std::string& cell) const { return name + "__" + cell; }
};

// Ageing scenarios and the Id-Vg sweep
struct AgeingSettings {
    std::vector<std::string> scenarios;  // aged netlists and Id-Vg proof are made for these
    std::vector<std::string> devices;    // swept by probecap idvg besides the cells' own devices
    double sweep_step_v = 0;
    double linear_vds_v = 0;
    double k_window_offset_v = 0;
    double k_fit_min_r2 = 0;
    int k_fit_min_points = 0;
    double vth_shift_tolerance_mv = 0;
    double proof_u0_ratio = 0;           // u0_ratio of the mobility proof, on both polarities
};

// Inversion-voltage cases
struct VinvSettings {
    std::string scenario;                  // whose shifts are applied
    std::vector<std::string> class_cells;  // set the shift bound
    std::vector<std::string> held_cells;   // held to it
    std::vector<double> scales;            // of the scenario's shifts, for the class cells
    std::string input;
    std::string output;
    double min_overdrive_v = 0;
    double sweep_step_v = 0;
    std::vector<std::string> outside_range_corners;  // where every held cell is outside the range
};

// Magic extraction
struct ExtractSettings {
    std::string magicrc;  // the kit's
};

// Characterised scenario whose cells come from the extracted netlists
struct ExtractedSettings {
    std::string scenario;                    // fresh_extracted
    std::vector<std::string> left_out_corners;  // whose extracted model misses
    std::vector<std::string> left_out_cells;    // full names
};

// Agreement of the two methods of probecap benchmark
struct BenchmarkSettings {
    double max_difference_ff = 0;  // largest difference of a written pin and edge value
};

// Ratio of each pin and edge's value at one corner to its value at another, and the model study
struct CornerRatioSettings {
    std::string corner;        // ff_100C_1v95
    std::string base;          // tt_025C_1v80
    std::string study_models;  // model library of probecap model-study; empty when not given
};

enum class ScenarioKind { fresh, aged, extracted };

struct ProjectConfig {
    std::vector<std::string> scenarios;
    std::vector<std::string> corners;
    std::vector<std::string> cells;   // short names, inv_2
    std::string models;
    std::vector<LibraryConfig> libraries;
    spice::BenchSettings bench;
    std::optional<AgeingSettings> ageing;  // absent without an [ageing] table
    std::optional<VinvSettings> vinv;      // absent without a [vinv] table
    std::optional<ExtractSettings> extract;  // absent without an [extract] table
    std::optional<ExtractedSettings> extracted;  // absent without an [extracted] table
    std::optional<BenchmarkSettings> benchmark;  // absent without a [benchmark] table
    std::optional<CornerRatioSettings> corner_ratio;  // absent without a [corner_ratio] table

    const LibraryConfig& library(const std::string& name) const;  // by name or short name; throws
};

// Replace $PDK_ROOT and ${PDK_ROOT} from the environment; throws when it is unset.
std::string expand_environment(const std::string& text);

ProjectConfig load_config(const std::filesystem::path& path);

// Whether a scenario writes a corner, and a cell at it (an empty cell name asks for the corner
// alone). Only the extracted scenario leaves corners or cells out.
bool written_in(const ProjectConfig& config, const std::string& scenario, const std::string& corner,
                const std::string& cell_name = "");

// Corners that a scenario writes, in the configuration's order
std::vector<std::string> written_corners(const ProjectConfig& config, const std::string& scenario);

// Kind of a scenario listed in scenarios: fresh, one of ageing.scenarios, or extracted.scenario.
// Throws when the scenario is not listed or is none of these.
ScenarioKind scenario_kind(const ProjectConfig& config, const std::string& scenario);

// The [ageing], [vinv], [extract], [benchmark] and [corner_ratio] tables; throw when the configuration has none.
const AgeingSettings& ageing_settings(const ProjectConfig& config);
const VinvSettings& vinv_settings(const ProjectConfig& config);
const ExtractSettings& extract_settings(const ProjectConfig& config);
const BenchmarkSettings& benchmark_settings(const ProjectConfig& config);
const CornerRatioSettings& corner_ratio_settings(const ProjectConfig& config);

}  // namespace probecap::app
