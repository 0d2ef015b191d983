// Cases of cells with enable or storage states
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/cell_info.h"
#include "measure/vectors.h"

namespace probecap::measure {

// Side waveforms that a state case may name
const std::vector<std::string>& side_waveform_names();

using StateTable = std::map<std::string, std::vector<BenchCase>>;  // short cell name to its cases

// config/cells.toml; throws on a missing file, an unknown key or a garbled case.
StateTable read_state_table(const std::filesystem::path& path);

// The cell's cases: its state cases when the table lists it, else its Boolean cases.
// Throws when a listed case leaves an input untied, names a pin the cell lacks, or
// when an input or three-state pin has no written case.
std::vector<BenchCase> cases_for_cell(const StateTable& table, const std::string& short_name,
                                      const kit::KitCell& cell);

// A level holds while the output lies within this share of the supply of its rail.
constexpr double level_tolerance = 0.1;
bool level_holds(double volts, bool high, double supply);

}  // namespace probecap::measure
