// probecap vinv
#pragma once

#include <filesystem>
#include <string>

#include "app/commands.h"

namespace probecap::app {

struct VinvOptions {
    bool write_bound = false;            // state the class bound in bound_file
    std::string bench_cell;              // full cell name: one case for signoff, from its environment
    std::filesystem::path output_dir = "reports";
    std::filesystem::path bound_file = "config/vinv_bound.toml";
};

// Predict and simulate the inversion voltage of every class and held inverter, fresh and
// aged, and write OUTPUT/vinv.md. Returns 1 when a held inverter misses the sign, the bound or
// the overdrive limit, or lies inside the range at a corner of vinv.outside_range_corners, or
// when the stated bound differs from the class cases' own. A held inverter outside the range at
// a listed corner is reported with its figures and held to nothing else.
int run_vinv(const CommonOptions& options, const VinvOptions& vinv);

}  // namespace probecap::app
