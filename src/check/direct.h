// Direct-run capacitance check
#pragma once

#include <string>

#include "app/commands.h"
#include "check/compare.h"

namespace probecap::check {

// Compare every written pin capacitance of the scenario with a direct ngspice run.
// Returns 0 when every configured value is written and passes, 1 otherwise.
int run_check_direct(const app::CommonOptions& options, const std::string& scenario);

}  // namespace probecap::check
