// Cases of cells with enable or storage states
#pragma once

#include <filesystem>
#include <map>
#include <optional>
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

struct EdgeValues {
    double rise = 0;
    double fall = 0;
};

// Miller part of each pin: its written value minus the value of its first held case,
// edge by edge; nothing for a pin without a held case.
std::map<std::string, std::optional<EdgeValues>> miller_parts(
    const std::vector<BenchCase>& cases, const std::vector<EdgeValues>& values,
    const std::map<std::string, EdgeValues>& written);

}  // namespace probecap::measure
