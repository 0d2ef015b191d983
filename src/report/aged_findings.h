// Aged findings
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "app/commands.h"
#include "kit/cell_info.h"
#include "report/findings.h"

namespace probecap::report {

// One written value, fresh and aged, in fF
struct AgedChange {
    double fresh = 0;
    double aged = 0;
    double femtofarads = 0;  // aged - fresh
    double percent = 0;      // of fresh
    double bound = 0;        // max(percent of fresh, femtofarads), the direct-run bound
    bool within = false;     // |aged - fresh| <= bound
};

// Throws FindingsError unless fresh is positive and both values are finite.
AgedChange aged_change(double fresh, double aged, const Bound& bound);

struct AgedRow {
    std::string library;  // short name
    std::string corner;
    std::string cell;     // short name
    std::string pin;
    std::string edge;     // rise or fall
    AgedChange change;
};

// Rows of one cell, pins in kit order, rise before fall. Throws FindingsError naming the
// library, corner, cell and pin when a pin is written in one library only.
std::vector<AgedRow> aged_cell_rows(const std::string& library, const std::string& corner, const std::string& cell,
                                    const kit::KitCell& kit_cell, const std::map<std::string, EdgeValues>& fresh,
                                    const std::map<std::string, EdgeValues>& aged, const Bound& bound);

// Index of the largest |change| in fF, or in percent; the first on a tie. Throw on an empty list.
std::size_t largest_change(const std::vector<AgedRow>& rows);
std::size_t largest_relative_change(const std::vector<AgedRow>& rows);

// Rows whose change lies beyond the bound, in order
std::vector<std::size_t> beyond_bound_rows(const std::vector<AgedRow>& rows);

// "hd tt_025C_1v80 inv_2 A rise"
std::string aged_row_name(const AgedRow& row);

// Paragraph of the report: how many values moved beyond the bound and the largest change.
// Throws FindingsError on an empty list.
std::string aged_summary(const std::vector<AgedRow>& rows);

// "git describe --always" of the folder, marked -dirty only by changes to tracked files
// outside the report folder, or "no git checkout". make findings writes the fresh report
// first, and that alone must not mark the aged report's run as dirty.
std::string describe_checkout_outside(const std::filesystem::path& folder, const std::filesystem::path& reports);

struct AgedRun {
    RunInfo run;                      // scenario, commit, ngspice, digest over fresh and aged results
    std::string fresh_folder;         // build/lib/fresh
    std::vector<std::string> scenario_lines;  // name and label, shifts, extrapolation notes
};

std::string aged_findings_markdown(const AgedRun& run, const std::vector<AgedRow>& rows, const Bound& bound);

// Write OUTPUT/findings_SCENARIO.md from the written fresh and aged libraries. Returns 0 once
// written; throws on a missing or garbled input. No kit-median gate applies.
int run_aged_findings(const app::CommonOptions& options, const FindingsOptions& findings);

}  // namespace probecap::report
