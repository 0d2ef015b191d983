// Findings against hdll and the kit
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

#include "app/commands.h"
#include "kit/cell_info.h"
#include "kit/corner.h"
#include "report/corner_ratio.h"
#include "report/figures.h"
#include "report/plots.h"
#include "report/readers.h"

namespace probecap::report {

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

// Written value and kit value of every row, one entry per library and row for the corner ratio
std::vector<CornerValues> fresh_corner_values(const std::vector<CornerSection>& sections, const std::string& hd,
                                              const std::string& hdll);

// Ratio section of the fresh report, ProbeCap against the kit
std::string fresh_ratio_section(const CornerPair& pair, const std::vector<RatioRow>& rows);

// The ratio section, when not empty, goes ahead of the histograms.
std::string findings_markdown(const RunInfo& run, const std::vector<CornerSection>& sections,
                              const Limits& limits, const std::vector<Gate>& gates,
                              const std::vector<Histogram>& histograms, const std::string& ratio_section = "");

// Write OUTPUT/findings.md and OUTPUT/findings/error_LIB__CORNER.svg. Returns 1 when a
// median error is above kit_median_pct_plain, 0 otherwise. Throws on a missing or garbled
// input and on a failed gnuplot run. An aged scenario goes to run_aged_findings and the
// extracted one to run_extracted_findings instead.
int run_findings(const app::CommonOptions& options, const FindingsOptions& findings);

}  // namespace probecap::report
