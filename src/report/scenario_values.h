// Written values of two scenarios
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "app/commands.h"
#include "app/config.h"
#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/liberty_reader.h"
#include "report/findings.h"

namespace probecap::report {

// Throws FindingsError when a written library does not carry its scenario's name.
void check_library_name(const kit::LibertyGroup& library, const kit::CornerRecord& record, const std::string& scenario,
                        const std::filesystem::path& path);

// One cell in both scenarios, read back from the written libraries
struct CellValues {
    std::string library;         // short name
    std::string corner;
    std::string cell;            // short name
    kit::KitCell kit;            // with the kit's shipped values
    double unit_femtofarads = 0; // one capacitive_load_unit of the kit values
    std::map<std::string, EdgeValues> base;   // fF
    std::map<std::string, EdgeValues> other;
};

struct ScenarioValues {
    std::vector<CellValues> cells;  // libraries, corners and cells in configuration order
    std::vector<std::string> keys;  // cache keys of the results behind both scenarios
    std::string ngspice;            // the one ngspice of every result
    std::vector<std::pair<std::string, double>> temperatures;  // each corner's, from the first library's kit header
};

// Read every configured library, corner and cell of two scenarios back from build/lib, with the
// results in build/results that name their runs. Every missing or garbled input, a library under
// another scenario's name, a result of another cell and results of more than one ngspice are
// collected and thrown together as one FindingsError.
ScenarioValues read_scenario_values(const app::CommonOptions& options, const app::ProjectConfig& config,
                                    const std::string& base, const std::string& other);

}  // namespace probecap::report
