// Inputs of the findings reports
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>

#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/liberty_reader.h"
#include "report/figures.h"

namespace probecap::report {

// Text of an input file; throws FindingsError naming a missing file.
std::string read_input_text(const std::filesystem::path& path);

struct Limits {
    Bound direct;                              // direct_bound_pct, direct_bound_ff
    double kit_median_percent = 0;             // kit_median_pct_plain
    double kit_median_extracted_percent = 0;   // kit_median_pct_extracted
};

// [capacitance] of config/spec.toml; throws FindingsError when a value is absent, garbled or not positive.
Limits parse_limits(const std::string& text, const std::string& source);
Limits read_limits(const std::filesystem::path& path);

// Miller part of one edge over the holding vectors nearest to the written switching vector.
// Vectors name side inputs as NAME=0 or NAME=1, separated by spaces.
struct MillerEdge {
    std::string written;        // switching side vector of the written value
    long distance = 0;          // side inputs in which the nearest holding vectors differ from it
    double least_ff = 0;        // written minus held
    std::string least_held;
    double greatest_ff = 0;
    std::string greatest_held;
};

struct MillerPart {
    MillerEdge rise;
    MillerEdge fall;
};

// One build/results/SCENARIO/LIB__CORNER/CELL.json, the parts the Liberty does not carry
struct CellResult {
    std::string library;
    std::string corner;
    std::string cell;      // full kit name
    std::string key;
    std::string ngspice;   // ngspice-45
    EdgeValues ramp_seconds;                                  // full swing
    std::map<std::string, std::optional<MillerPart>> miller;  // empty for "none"
};

// Throws FindingsError naming the source and field on a missing field, a garbled number or
// vector, a distance that is not a positive integer or does not match the vectors, and a
// least part above the greatest.
CellResult parse_cell_result(const std::string& text, const std::string& source);
CellResult read_cell_result(const std::filesystem::path& path);

// "written" of a results file: rise_ff and fall_ff of every written pin. Throws FindingsError
// naming the source, pin and field on a missing, garbled or non-positive value, or on no pin.
std::map<std::string, EdgeValues> parse_result_written(const std::string& text, const std::string& source);

// Check that a vector names side inputs of the cell in Liberty pin order; throws FindingsError.
void check_side_inputs(const kit::KitCell& cell, const std::string& pin, const std::string& vector,
                       const std::string& where);

// Written library build/lib/SCENARIO/LIB__CORNER.lib; throws FindingsError naming the file.
kit::LibertyGroup read_written_library(const std::filesystem::path& path, const std::set<std::string>& cells);

// rise_capacitance and fall_capacitance in fF of every pin of the kit cell that carries them
// (inputs and three-state outputs), converted with the library's capacitive_load_unit.
// Throws FindingsError naming the source, cell and pin on a missing cell, pin or edge value,
// a garbled number or unit, and a written pin that the kit cell does not measure.
std::map<std::string, EdgeValues> written_cell_values(const kit::LibertyGroup& library, const kit::KitCell& kit_cell,
                                                      const std::string& source);

// One build/corners/LIB__CORNER.json
struct CornerKit {
    kit::CornerRecord record;
    std::map<std::string, kit::KitCell> cells;  // by full kit name
    double unit_femtofarads = 0;                 // one capacitive_load_unit
};

CornerKit parse_corner_kit(const std::string& text, const std::string& source);
CornerKit read_corner_kit(const std::filesystem::path& path);

}  // namespace probecap::report
