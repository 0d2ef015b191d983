// Id-Vg extraction
#pragma once

#include <cstddef>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace probecap::ageing {

struct IdvgError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Sweep {
    std::vector<double> gate;     // |Vgs| in V, strictly ascending
    std::vector<double> current;  // |Id| in A
};

// Throws on fewer than 2 points, unequal lengths, a gate grid that does not rise at every
// step, or a value that is negative or not finite. what names the curve in the message.
void check_sweep(const Sweep& sweep, const std::string& what);

// |Vgs| at which |Id| first reaches target, interpolated in log |Id| between the bracketing
// points (the first k with current[k] < target <= current[k+1]). Throws when the curve
// never reaches target, starts at or above it, or has a zero current in the bracket.
double threshold_at_current(const Sweep& sweep, double target, const std::string& what);

struct SquareLawFit {
    double k = 0;          // A/V^2
    double r_squared = 0;  // 1 - SS_res / SS_tot over the window
    std::size_t points = 0;
    double window_start = 0, window_end = 0;
};

struct FitLimits {
    double window_offset = 0.1;  // V above Vth
    std::size_t min_points = 5;
    double min_r_squared = 0.9;
};

// Least-squares K of Id = K (|Vgs| - Vth)^2 with Vth held, over Vth + offset <= |Vgs| <= window_end
// (both ends included). Throws on too few points, a K that is not positive or a low R^2.
SquareLawFit fit_square_law(const Sweep& sweep, double vth, double window_end, const FitLimits& limits,
                            const std::string& what);

struct ShiftCheck {
    double applied = 0;    // V, signed dvth of the instance
    double extracted = 0;  // V, aged minus fresh signed threshold
    double miss = 0;       // V, |extracted - applied|
    bool passed = false;   // miss <= tolerance
};

// Thresholds are signed, so a PMOS threshold is negative.
ShiftCheck check_vth_shift(double applied_dvth, double fresh_vth, double aged_vth, double tolerance);

// Index of the largest miss, the first one on a tie. Throws on an empty list.
std::size_t worst_shift(const std::vector<ShiftCheck>& checks);

// Whether K moved the way u0_ratio did (an unchanged K is a failure). Empty when
// u0_ratio is exactly 1, because there is then nothing to show.
std::optional<bool> k_follows_mobility(double k_fresh, double k_aged, double u0_ratio);

struct Table {
    std::vector<std::string> names;  // the swept source first
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;  // case-insensitive; throws
};

// Table written by wrdata with wr_singlescale and wr_vecnames set. Throws on a missing
// header, a short, long or garbled row, a repeated name or a table without rows.
Table parse_wrdata(const std::string& text, const std::string& what);

}  // namespace probecap::ageing
