// Sign-off configuration of the fresh libraries
#pragma once

#include <filesystem>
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
};

// Corner names of a limits file's [[corner]] tables
std::set<std::string> limits_corners(const std::filesystem::path& path);

// Text of a file that holds [[fault]] tables and nothing else; throws otherwise.
std::string read_faults(const std::filesystem::path& path);

// The whole configuration. A corner that the limits file does not define gets its process
// from its name and its vdd and temp from the kit Liberty of every library, which must agree.
std::string signoff_config_text(const ProjectConfig& config, const SignoffPaths& paths);

// Write it to output, or to the committed path when output is empty.
int run_signoff_config(const CommonOptions& options, const std::filesystem::path& output);

}  // namespace probecap::app
