// Findings against hdll and the kit
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "app/commands.h"
#include "check/direct.h"
#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/liberty_reader.h"

namespace probecap::report {

struct FindingsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// hd and hdll differ beyond the bound when |hd - hdll| > max(percent/100 x |hd|, femtofarads)
using Bound = check::Bound;

struct Limits {
    Bound direct;                              // direct_bound_pct, direct_bound_ff
    double kit_median_percent = 0;             // kit_median_pct_plain
    double kit_median_extracted_percent = 0;   // kit_median_pct_extracted
};

// [capacitance] of config/spec.toml; throws FindingsError when a value is absent, garbled or not positive.
Limits parse_limits(const std::string& text, const std::string& source);
Limits read_limits(const std::filesystem::path& path);

struct Difference {
    double femtofarads = 0;  // hd - hdll
    double percent = 0;      // of hd
};

// Throws FindingsError when hd is zero or either value is not finite.
Difference difference(double hd, double hdll);

// (measured - kit) / kit in percent; throws FindingsError unless kit is positive and finite.
double error_percent(double measured, double kit);

struct KitReference {
    double femtofarads = 0;
    bool from_capacitance = false;  // the pin has no value for this edge, only capacitance
};

// Kit value of one edge in fF: rise_capacitance or fall_capacitance, else capacitance.
// Throws FindingsError when the pin has neither, or the value is not positive and finite.
KitReference kit_reference(const kit::KitPin& pin, bool rising, double unit_femtofarads);

// Throws FindingsError on an empty list or a value that is not finite.
double median(std::vector<double> values);

double bound_femtofarads(double hd, const Bound& bound);
bool over_bound(double hd, double hdll, const Bound& bound);

// The gate passes while the median is at or below the limit.
bool median_passes(double median_percent, double limit_percent);

// Ramp between the slew thresholds of a full-swing ramp, in the unit of full_swing.
double threshold_ramp(double full_swing, double lower_percent, double upper_percent);

// SHA-256 hex over the sorted keys, each followed by a newline.
std::string keys_digest(std::vector<std::string> keys);

struct EdgeValues {
    double rise = 0;
    double fall = 0;
};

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

// One library's side of a row, in fF except the error
struct Side {
    double value = 0;
    KitReference kit;
    double error_percent = 0;
    std::optional<MillerEdge> miller;  // empty for "none"
};

// "0.388 to 1.234", one number when both print alike at 3 decimals, or "none"
std::string miller_range(const std::optional<MillerEdge>& miller);

struct Row {
    std::string corner;
    std::string cell;   // short name, inv_2
    std::string pin;
    std::string edge;   // rise or fall
    Side hd;
    Side hdll;
    Difference difference;
};

struct CellSource {
    CellResult result;
    std::map<std::string, EdgeValues> written;  // fF, read back from the written Liberty
    kit::KitCell kit;
    double unit_femtofarads = 0;                // of the kit values
};

// Rows of one cell, pins in the hd kit order, rise before fall. Throws FindingsError naming
// library, corner, cell and pin when the libraries write different pins, a pin has no kit
// value, a written pin has no Miller entry or a Miller entry has no written pin.
std::vector<Row> cell_rows(const std::string& cell, const CellSource& hd, const CellSource& hdll);

// Index of the row with the largest |hd - hdll|; the first on a tie. Throws on an empty list.
std::size_t largest_difference(const std::vector<Row>& rows);

struct ErrorPick {
    std::size_t row = 0;
    bool hdll = false;
};

// Largest |error| against the kit over both libraries; the first row, then hd, on a tie.
// Throws on an empty list.
ErrorPick worst_error(const std::vector<Row>& rows);

// Rows whose hd and hdll values differ beyond the bound, in order.
std::vector<std::size_t> over_bound_rows(const std::vector<Row>& rows, const Bound& bound);

// |error| of one library over the rows
std::vector<double> absolute_errors(const std::vector<Row>& rows, bool hdll);

struct Bin {
    double lower = 0;
    double upper = 0;
    std::size_t count = 0;
};

// Bins of the given width on multiples of it, from the lowest value to the highest,
// empty bins included. A value on an edge, or within 1e-9 bin widths below it, counts in the
// bin above. Throws FindingsError on an empty list or a width that is not positive.
std::vector<Bin> histogram(const std::vector<double>& values, double width);

struct CornerSection {
    std::string corner;
    kit::SlewThresholds hd_slew;
    kit::SlewThresholds hdll_slew;
    EdgeValues hd_ramp;     // between the slew thresholds, seconds
    EdgeValues hdll_ramp;
    std::vector<Row> rows;
};

// "At tt_025C_1v80 the 20-80 % input ramp is 122.5 ps in hd and 91.9 ps in hdll."
std::string ramp_sentence(const CornerSection& section);

struct Gate {
    std::string library;  // short name
    std::string corner;
    std::size_t rows = 0;
    double median_percent = 0;
    bool pass = false;
};

struct RunInfo {
    std::string scenario;
    std::string commit;   // git describe, or "no git checkout"
    std::string ngspice;
    std::string digest;
    std::size_t result_files = 0;
    std::string library_folder;  // build/lib/SCENARIO
};

struct Histogram {
    std::string library;  // short name
    std::string corner;
    std::string link;     // relative to the report
};

// Fixed decimals with a + on a positive value that does not print as zero
std::string signed_number(double value, int decimals);

// Command line named in the report and the histograms
std::string generator_command(const std::string& scenario);

// Bin width of the error histograms, in percent
constexpr double histogram_bin_percent = 5.0;

// SVG text with a <desc> naming the command and its sources, in place of gnuplot's own.
// Throws FindingsError when the text has no <svg> start tag.
std::string name_generator(const std::string& svg, const std::string& scenario, const std::string& sources);

// SVG text whose <desc> holds the description, followed by gnuplot's own text where it had one.
// Throws FindingsError when the text has no <svg> start tag or an unclosed <desc>.
std::string svg_with_description(const std::string& svg, const std::string& description);

std::string findings_markdown(const RunInfo& run, const std::vector<CornerSection>& sections,
                              const Limits& limits, const std::vector<Gate>& gates,
                              const std::vector<Histogram>& histograms);

struct FindingsOptions {
    std::string scenario = "fresh";
    std::filesystem::path output_dir = "reports";
    std::string gnuplot = "gnuplot";
    std::filesystem::path script = "scripts/findings/histogram.gp";
};

// Plot signed errors against the kit as a histogram in histogram_bin_percent bins and name the
// command and its sources in the SVG. The bins go to the data file, which is removed once
// plotted. Throws FindingsError on a failed gnuplot run or an empty plot, which is removed.
void plot_error_histogram(const FindingsOptions& findings, const std::vector<double>& errors,
                          const std::filesystem::path& data, const std::filesystem::path& plot,
                          const std::string& title, const std::string& sources);

// Write OUTPUT/findings.md and OUTPUT/findings/error_LIB__CORNER.svg. Returns 1 when a
// median error is above kit_median_pct_plain, 0 otherwise. Throws on a missing or garbled
// input and on a failed gnuplot run. An aged scenario goes to run_aged_findings and the
// extracted one to run_extracted_findings instead.
int run_findings(const app::CommonOptions& options, const FindingsOptions& findings);

}  // namespace probecap::report
