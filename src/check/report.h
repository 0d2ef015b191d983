// Results and report of the direct check
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "app/config.h"
#include "check/compare.h"
#include "check/header.h"
#include "check/measures.h"
#include "check/written.h"

namespace probecap::check {

// Kit values that one library and corner was run with
struct PairSummary {
    std::string library;
    std::string corner;
    std::string model_section;
    double temperature = 0;     // C
    double supply = 0;          // V
    double reference_slew = 0;  // s
    double slew_derate = 0;
    double rise_ramp = 0;       // s
    double fall_ramp = 0;
    std::size_t expected = 0;   // pin edges named by the conditions
    std::size_t found = 0;      // of those, written
};

struct Row {
    std::string library;
    std::string corner;
    std::string cell;
    std::string pin;
    std::string edge;
    Comparison comparison;
};

struct HeaderRow {
    std::string library;
    std::string corner;
    HeaderMismatch mismatch;
};

struct MissingRow {
    std::string library;
    std::string corner;
    MissingValue value;
};

struct StateRow {
    std::string library;
    std::string corner;
    std::string cell;
    StateReading reading;
};

struct CheckResults {
    std::vector<PairSummary> pairs;
    std::vector<Row> rows;
    std::vector<HeaderRow> headers;
    std::vector<MissingRow> missing;
    std::vector<StateRow> states;
    std::vector<std::string> failures;

    std::size_t misses() const;
    bool passed() const;  // nothing failed, missed or missing, and some value compared
};

// Lines as the command prints them, after "check-direct: " and a tag (MISS, HEADER, MISSING, STATE)
std::string describe(const Row& row);           // "sky130_fd_sc_hd tt_025C_1v80 inv_2 A rise: written ..."
std::string describe(const HeaderRow& row);     // "sky130_fd_sc_hd tt_025C_1v80 slew_derate_from_library written 0.5, kit 1"
std::string describe(const MissingRow& row);    // "sky130_fd_sc_hd tt_025C_1v80 dfrtp_1 CLK rise: cell not in ..."
std::string describe(const StateRow& row);      // "sky130_fd_sc_hd tt_025C_1v80 dfrtp_1 CLK D=1 RESET_B=release fall: Q ..."
std::string describe(const PairSummary& pair);  // kit values of one library and corner

std::string report_markdown(const std::string& scenario, app::ScenarioKind kind, const Bound& bound,
                            const CheckResults& results);

}  // namespace probecap::check
