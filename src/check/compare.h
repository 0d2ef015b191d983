// Bound and comparison of the direct check
#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

#include "check/common.h"

namespace probecap::check {

// A value passes when |written - direct| <= max(percent/100 x |direct|, femtofarads)
struct Bound {
    double percent = 0;
    double femtofarads = 0;
};

// direct_bound_pct and direct_bound_ff of [capacitance]; throws CheckError when absent.
Bound parse_bound(const std::string& text, const std::string& source);
Bound read_bound(const std::filesystem::path& path);

// All capacitances in fF
struct Comparison {
    double written = 0;
    double direct = 0;
    double error = 0;          // written - direct
    double error_percent = 0;  // of |direct|
    double bound = 0;
    double margin = 0;         // bound - |error|
    bool pass = false;
};

Comparison compare_value(double written, double direct, const Bound& bound);

// Index of the comparison with the largest |error| / bound; the first on a tie.
// Throws CheckError on an empty list.
std::size_t worst_comparison(const std::vector<Comparison>& comparisons);

}  // namespace probecap::check
