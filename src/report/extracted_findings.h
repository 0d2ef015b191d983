// Extracted findings
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "app/commands.h"
#include "report/corner_ratio.h"
#include "report/findings.h"
#include "report/scenario_values.h"

namespace probecap::report {

// One pin and edge against the kit, plain and extracted, in fF except the errors
struct ExtractedRow {
    std::string library;  // short name
    std::string corner;
    std::string cell;     // short name
    std::string pin;
    std::string edge;     // rise or fall
    KitReference kit;
    double plain = 0;
    double plain_error = 0;      // % against the kit
    double extracted = 0;
    double extracted_error = 0;
    double change = 0;           // extracted - plain
};

// Rows of one cell, base values plain and other values extracted, pins in kit order and rise
// before fall. Throws FindingsError naming the library, corner, cell and pin when a pin is
// written on one side only or has no kit value.
std::vector<ExtractedRow> extracted_cell_rows(const CellValues& values);

// "hd tt_025C_1v80 dfrtp_1 D rise"
std::string extracted_row_name(const ExtractedRow& row);

// Row with the largest |error|, plain or extracted; the first on a tie. Throws on an empty list.
std::size_t worst_error_row(const std::vector<ExtractedRow>& rows, bool extracted);

// The count rows with the largest |change|, largest first and the earlier row first on a tie;
// all rows when there are fewer.
std::vector<std::size_t> largest_moves(const std::vector<ExtractedRow>& rows, std::size_t count);

// Medians and worst errors of one library and corner; the worst indices point into all rows
struct PairFigures {
    std::string library;  // short name
    std::string corner;
    std::size_t rows = 0;
    double plain_median = 0;
    double extracted_median = 0;
    std::size_t plain_worst = 0;
    std::size_t extracted_worst = 0;
    bool pass = false;    // extracted median at or below the limit
};

// Figures of every library and corner in the order of the rows, the extracted median held to
// limit_percent. Throws FindingsError on an empty list.
std::vector<PairFigures> pair_figures(const std::vector<ExtractedRow>& rows, double limit_percent);

struct ExtractedRun {
    RunInfo run;                 // scenario, commit, ngspice, digest over plain and extracted results
    std::string plain_folder;    // build/lib/fresh
    std::string netlist_folder;  // build/netlists/extracted
    std::vector<std::string> left_out;  // corners and cells the extracted libraries leave out
    std::string ratio_section;          // corner ratio, or why there is none; empty without a pair
};

// Plain, extracted and kit value of every row for the corner ratio
std::vector<CornerValues> extracted_corner_values(const std::vector<ExtractedRow>& rows);

// Ratio section of the extracted report, plain and extracted against the kit. When the extracted
// libraries leave out a corner of the pair, the section says so and holds no table.
std::string extracted_ratio_section(const CornerPair& pair, const std::vector<ExtractedRow>& rows,
                                    const std::vector<std::string>& left_out_corners);

std::string extracted_findings_markdown(const ExtractedRun& run, const std::vector<ExtractedRow>& rows,
                                        const std::vector<PairFigures>& figures, double limit_percent,
                                        const std::vector<Histogram>& histograms);

// Write OUTPUT/findings_SCENARIO.md and OUTPUT/findings/extracted_LIB__CORNER.svg from the
// written plain and extracted libraries. Returns 1 when an extracted median is above
// kit_median_pct_extracted, 0 otherwise; throws on a missing or garbled input.
int run_extracted_findings(const app::CommonOptions& options, const FindingsOptions& findings);

}  // namespace probecap::report
