// probecap age and probecap idvg
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "ageing/idvg.h"
#include "ageing/idvg_fit.h"
#include "app/commands.h"

namespace probecap::app {

struct IdvgOptions {
    std::vector<std::string> scenarios;  // empty for every scenario of [ageing]
    std::filesystem::path output_dir = "reports";
    std::string gnuplot = "gnuplot";
    std::filesystem::path script = "scripts/idvg/idvg.gp";
};

// build/netlists/SCENARIO/LIB__CORNER/CELL.sp
std::filesystem::path aged_netlist_file(const CommonOptions& options, const std::string& scenario,
                                        const std::string& library, const std::string& corner,
                                        const std::string& cell_name);

// scenarios/NAME.toml next to the configuration's folder
std::filesystem::path scenario_file(const CommonOptions& options, const std::string& scenario);

// Comment lines of an aged library: the scenario's name and label, its shifts with their
// sources, and every extrapolation note at the library's corner
std::vector<std::string> aged_library_comment(const std::filesystem::path& scenario_toml,
                                              const std::filesystem::path& spec_toml, const std::string& corner,
                                              double temperature_c);

// The cell subcircuit with the variants' text placed just after its .subckt statement. Nested
// there, the variants travel with the cell wherever a deck takes its subcircuit, and stay local
// to it.
std::string nest_variants(const std::string& subckt_text, const std::string& variants);

// Write the aged netlists of every library, corner and cell, and build/reports/age_SCENARIO.md.
int run_age(const CommonOptions& options, const std::string& scenario);

// Worst-miss column of the proof table: the larger dvth-alone miss of a geometry at VDD/2 and at
// the linear bias, V. Throws when either bias is missing or its miss is not a finite number.
double worst_bias_miss(const std::map<ageing::Bias, ageing::ShiftCheck>& checks);

// Sweep every device fresh and aged, write OUTPUT/idvg.md and OUTPUT/idvg/SCENARIO/*.svg.
// Returns 1 when a device aged by dvth alone misses dvth by more than the tolerance, or one
// aged by u0_ratio alone does not move K its way; throws on a failed run or extraction.
int run_idvg(const CommonOptions& options, const IdvgOptions& idvg);

}  // namespace probecap::app
