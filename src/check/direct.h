// Direct-run capacitance check
#pragma once

#include <string>

#include "app/commands.h"
#include "app/config.h"
#include "check/compare.h"
#include "check/deck.h"

namespace probecap::check {

// Netlist of one cell for its direct run. Fresh cells come from the kit SPICE file (hd) or the
// check's own rewrite of the kit CDL (hdll). An aged scenario has no second way to age a cell,
// so its cells come from the aged netlists of the library and corner. Nor is there a second
// extraction, so the extracted scenario's cells come from the extracted netlists.
CellNetlist direct_netlist(const app::CommonOptions& options, const app::LibraryConfig& library,
                           app::ScenarioKind kind, const std::string& scenario, const std::string& corner,
                           const std::string& cell_name);

// Compare every written pin capacitance of the scenario with a direct ngspice run.
// Returns 0 when every configured value is written and passes, 1 otherwise.
int run_check_direct(const app::CommonOptions& options, const std::string& scenario);

}  // namespace probecap::check
