// probecap subcommands
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "app/config.h"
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

// Where one characterise run reads its models and writes its results
struct BenchTarget {
    std::string command = "characterise";  // names the run in its progress lines
    std::vector<std::string> corners;      // of the configuration, in its order; empty for every corner
    std::string models;                    // model library of the decks
    std::filesystem::path results;         // RESULTS/LIB__CORNER/CELL.json
    std::filesystem::path cells;           // CELLS/LIB__CORNER/CELL.lib; empty to write no cell group
};

// Run the input-charge bench of the selected cells of a scenario against the target's models and
// write their results. Returns the number of cells that failed, each listed on standard error.
// Throws when the selection matches no cell or an input of a deck is missing.
std::size_t characterise_cells(const CommonOptions& options, const ProjectConfig& config, const std::string& scenario,
                               const Selection& selection, const BenchTarget& target);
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
// build/netlists/extracted/LIB/CELL.sp, written by probecap extract
std::filesystem::path extracted_netlist_file(const CommonOptions& options, const std::string& library,
                                             const std::string& cell_name);

// Netlist that characterise reads: the prepared netlist for fresh, the aged netlist of the
// library and corner for an aged scenario, the extracted netlist for the extracted one.
// Throws when an aged or extracted netlist is missing, naming it and the command that writes it.
std::filesystem::path characterised_netlist_file(const CommonOptions& options, const ProjectConfig& config,
                                                 const std::string& scenario, const std::string& library,
                                                 const std::string& corner, const std::string& cell_name);

// Run jobs in a fresh pool over the result cache, with a progress line per job and a summary.
std::vector<spice::JobResult> run_jobs(const CommonOptions& options, const std::string& command,
                                       const std::vector<spice::Job>& jobs);

std::string read_file(const std::filesystem::path& path);
void write_file_atomic(const std::filesystem::path& path, const std::string& text);

}  // namespace probecap::app
