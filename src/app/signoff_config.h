// Sign-off configurations of the fresh, aged and extracted libraries
#pragma once

#include <filesystem>
#include <map>
#include <tuple>
#include <set>
#include <string>

#include "app/commands.h"
#include "app/config.h"

namespace probecap::app {

// Paths relative to the project's root, written into the configuration as they are
struct SignoffPaths {
    std::filesystem::path config = "config/probecap.toml";
    std::filesystem::path limits = "signoff/probecap.limits.toml";
    std::filesystem::path faults = "signoff/faults.toml";
    std::filesystem::path committed = "signoff/probecap.toml";
    // Kept out of build/signoff/, which every signoff run empties.
    std::filesystem::path fresh = "build/signoff-config/probecap.toml";
    std::filesystem::path build = "build";
    std::filesystem::path bound = "config/vinv_bound.toml";
    std::filesystem::path probecap = "build/cmake/probecap";

    // An aged scenario's files sit next to the fresh ones, as SCENARIO.toml and
    // faults_SCENARIO.toml. The fresh scenario gets the paths above.
    std::filesystem::path committed_for(const std::string& scenario) const;
    std::filesystem::path fresh_for(const std::string& scenario) const;
    std::filesystem::path faults_for(const std::string& scenario) const;

    // The extracted libraries' files take the fresh names with _extracted appended.
    std::filesystem::path extracted_committed() const;
    std::filesystem::path extracted_fresh() const;
};

// Corner names of a limits file's [[corner]] tables
std::set<std::string> limits_corners(const std::filesystem::path& path);

// Text of a file that holds [[fault]] tables and nothing else; throws otherwise.
std::string read_faults(const std::filesystem::path& path);

// [bound] shift_error_pct and the [[case]] entries of the inversion-voltage bound file; throws
// naming the file when it is missing or garbled.
struct VinvBound {
    double percent = 0;  // largest |shift error| / |predicted shift| of the class cases in range
    std::string run;     // the run that measured it
    std::map<std::tuple<std::string, std::string, std::string>, bool> in_range;  // library, cell, corner
};
VinvBound read_vinv_bound(const std::filesystem::path& path);

// The whole configuration of the fresh libraries. A corner that the limits file does not define
// gets its process from its name and its vdd and temp from the kit Liberty of every library,
// which must agree.
std::string signoff_config_text(const ProjectConfig& config, const SignoffPaths& paths);

// The configuration of one aged scenario: its libraries and aged netlists, the inversion-voltage
// benches of the [vinv] cells with their [[spec]] rows, and the faults of faults_SCENARIO.toml
// when that file exists.
std::string aged_signoff_config_text(const ProjectConfig& config, const std::string& scenario,
                                     const SignoffPaths& paths);

// The configuration of the extracted libraries: their corners and cells, each cell simulated
// from its extracted netlist (key extracted), and the rebuilt samples in liberty/SCENARIO/.
// Throws unless the scenario is the configuration's extracted scenario and is characterised.
std::string extracted_signoff_config_text(const ProjectConfig& config, const std::string& scenario,
                                          const SignoffPaths& paths);

// Write the fresh configuration and one for every characterised scenario other than fresh,
// to the committed paths, or into output_dir when it is not empty.
int run_signoff_config(const CommonOptions& options, const std::filesystem::path& output_dir);

}  // namespace probecap::app
