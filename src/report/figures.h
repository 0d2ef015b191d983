// Figures shared by the findings reports
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

#include "check/direct.h"
#include "kit/cell_info.h"

namespace probecap::report {

struct FindingsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// hd and hdll differ beyond the bound when |hd - hdll| > max(percent/100 x |hd|, femtofarads)
using Bound = check::Bound;

bool positive_finite(double value);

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

struct Bin {
    double lower = 0;
    double upper = 0;
    std::size_t count = 0;
};

// Bins of the given width on multiples of it, from the lowest value to the highest,
// empty bins included. A value on an edge, or within 1e-9 bin widths below it, counts in the
// bin above. Throws FindingsError on an empty list or a width that is not positive.
std::vector<Bin> histogram(const std::vector<double>& values, double width);

// Fixed decimals with a + on a positive value that does not print as zero
std::string signed_number(double value, int decimals);

}  // namespace probecap::report
