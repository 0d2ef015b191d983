// Figures shared by the findings reports
#include "report/figures.h"

#include <algorithm>
#include <cmath>

#include "spice/key.h"
#include "util/text.h"

namespace probecap::report {

bool positive_finite(double value) { return std::isfinite(value) && value > 0; }

Difference difference(double hd, double hdll) {
    if (!std::isfinite(hd) || !std::isfinite(hdll))
        throw FindingsError("difference of " + text::number(hd, 6) + " and " + text::number(hdll, 6) + " fF");
    if (hd == 0) throw FindingsError("difference in percent of a zero hd value");
    return {hd - hdll, (hd - hdll) / hd * 100.0};
}

double error_percent(double measured, double kit) {
    if (!positive_finite(kit)) throw FindingsError("kit value " + text::number(kit, 6) + " is not a positive number");
    if (!std::isfinite(measured)) throw FindingsError("measured value " + text::number(measured, 6) + " is not finite");
    return (measured - kit) / kit * 100.0;
}

KitReference kit_reference(const kit::KitPin& pin, bool rising, double unit_femtofarads) {
    if (!positive_finite(unit_femtofarads))
        throw FindingsError("capacitive load unit " + text::number(unit_femtofarads, 6) + " fF is not positive");
    const std::optional<double>& edge = rising ? pin.kit_rise_capacitance : pin.kit_fall_capacitance;
    const char* edge_name = rising ? "rise_capacitance" : "fall_capacitance";

    KitReference reference;
    double value = 0;
    if (edge) {
        value = *edge;
    } else if (pin.kit_capacitance) {
        value = *pin.kit_capacitance;
        reference.from_capacitance = true;
    } else {
        throw FindingsError(std::string("no kit value (neither ") + edge_name + " nor capacitance)");
    }
    if (!positive_finite(value))
        throw FindingsError(std::string("garbled kit ") + (reference.from_capacitance ? "capacitance" : edge_name) +
                            " " + text::number(value, 6));
    reference.femtofarads = value * unit_femtofarads;
    return reference;
}

double median(std::vector<double> values) {
    if (values.empty()) throw FindingsError("median of no values");
    for (double value : values)
        if (!std::isfinite(value)) throw FindingsError("median over a value that is not finite");
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    if (values.size() % 2 == 1) return values[middle];
    return (values[middle - 1] + values[middle]) / 2.0;
}

double bound_femtofarads(double hd, const Bound& bound) {
    return std::max(bound.percent / 100.0 * std::fabs(hd), bound.femtofarads);
}

bool over_bound(double hd, double hdll, const Bound& bound) {
    return std::fabs(hd - hdll) > bound_femtofarads(hd, bound);
}

bool median_passes(double median_percent, double limit_percent) { return median_percent <= limit_percent; }

double threshold_ramp(double full_swing, double lower_percent, double upper_percent) {
    if (!(lower_percent >= 0 && upper_percent <= 100 && upper_percent > lower_percent))
        throw FindingsError("slew thresholds " + text::number(lower_percent, 6) + " and " +
                            text::number(upper_percent, 6) + " % do not form a range");
    if (!positive_finite(full_swing)) throw FindingsError("ramp " + text::number(full_swing, 6) + " is not positive");
    return full_swing * (upper_percent - lower_percent) / 100.0;
}

std::string keys_digest(std::vector<std::string> keys) {
    std::sort(keys.begin(), keys.end());
    std::string joined;
    for (const auto& key : keys) joined += key + "\n";
    return spice::sha256_hex(joined);
}

std::vector<Bin> histogram(const std::vector<double>& values, double width) {
    if (values.empty()) throw FindingsError("histogram of no values");
    if (!positive_finite(width)) throw FindingsError("histogram bin width must be positive");
    for (double value : values)
        if (!std::isfinite(value)) throw FindingsError("histogram over a value that is not finite");

    // Count a value a hair below an edge in the bin above it, because an error that is exactly
    // on an edge by hand (-5 %) can come out of the division a few ulps below it.
    const auto bin_of = [width](double value) { return static_cast<long>(std::floor(value / width + 1e-9)); };
    const auto [lowest, highest] = std::minmax_element(values.begin(), values.end());
    const long first = bin_of(*lowest);
    const long last = bin_of(*highest);
    std::vector<Bin> bins;
    for (long index = first; index <= last; ++index) bins.push_back({index * width, (index + 1) * width, 0});
    for (double value : values) ++bins[static_cast<std::size_t>(bin_of(value) - first)].count;
    return bins;
}

std::string signed_number(double value, int decimals) {
    const std::string digits = text::number(value, decimals, 'f');
    return value > 0 && digits.find_first_not_of("0.") != std::string::npos ? "+" + digits : digits;
}

}  // namespace probecap::report
