// probecap subcommands
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "spice/runner.h"

namespace probecap::app {

struct CommonOptions {
    std::filesystem::path config = "config/probecap.toml";
    std::filesystem::path build = "build";
    std::string ngspice = "ngspice";
};

struct Selection {
    std::string library;   // empty for all
    std::string corner;
    std::string cell;
};

int run_prepare(const CommonOptions& options);
int run_characterise(const CommonOptions& options, const std::string& scenario, const Selection& selection);
int run_header(const CommonOptions& options, const std::string& scenario, const std::string& library,
               const std::string& corner, const std::filesystem::path& output);

// LIB__CORNER
std::string pair_name(const std::string& library, const std::string& corner);

// build/corners/LIB__CORNER.json
std::filesystem::path corner_file(const CommonOptions& options, const std::string& library,
                                  const std::string& corner);
// build/netlists/LIB/CELL.sp, fresh netlists
std::filesystem::path netlist_file(const CommonOptions& options, const std::string& library,
                                   const std::string& cell_name);

// Run jobs in a fresh pool over the result cache, with a progress line per job and a summary.
std::vector<spice::JobResult> run_jobs(const CommonOptions& options, const std::string& command,
                                       const std::vector<spice::Job>& jobs);

std::string read_file(const std::filesystem::path& path);
void write_file_atomic(const std::filesystem::path& path, const std::string& text);

}  // namespace probecap::app
