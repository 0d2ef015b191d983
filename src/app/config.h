// Flow configuration
#pragma once

#include <filesystem>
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

    std::string liberty_for(const std::string& corner) const;
    std::string cell_name(const std::string& cell) const { return name + "__" + cell; }
};

struct ProjectConfig {
    std::vector<std::string> scenarios;
    std::vector<std::string> corners;
    std::vector<std::string> cells;   // short names, inv_2
    std::string models;
    std::vector<LibraryConfig> libraries;
    spice::BenchSettings bench;

    const LibraryConfig& library(const std::string& name) const;  // by name or short name; throws
};

// Replace $PDK_ROOT and ${PDK_ROOT} from the environment; throws when it is unset.
std::string expand_environment(const std::string& text);

ProjectConfig load_config(const std::filesystem::path& path);

}  // namespace probecap::app
