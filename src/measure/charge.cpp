// Threshold-window charge
#include "measure/charge.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace probecap::measure {

namespace {

void check_samples(const std::vector<double>& time, const std::vector<double>& values,
                   const char* what) {
    if (time.size() != values.size())
        throw MeasureError(std::string(what) + ": " + std::to_string(time.size()) + " times but " +
                           std::to_string(values.size()) + " values");
    if (time.size() < 2)
        throw MeasureError(std::string(what) + ": fewer than 2 samples");
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (!std::isfinite(time[k]) || !std::isfinite(values[k]))
            throw MeasureError(std::string(what) + ": non-finite sample " + std::to_string(k));
        if (k > 0 && time[k] < time[k - 1])
            throw MeasureError(std::string(what) + ": time decreases at sample " + std::to_string(k));
    }
}

double interpolate(const std::vector<double>& time, const std::vector<double>& y,
                   std::size_t k, double t) {
    double fraction = (t - time[k]) / (time[k + 1] - time[k]);
    return y[k] + fraction * (y[k + 1] - y[k]);
}

// Take the last of repeated time points at the start of a window and the first at its end,
// so that a step at a breakpoint falls inside the window rather than being averaged away.
double value_after(const std::vector<double>& time, const std::vector<double>& y, double t) {
    auto above = std::upper_bound(time.begin(), time.end(), t);
    std::size_t k = static_cast<std::size_t>(above - time.begin());
    if (time[k - 1] == t)
        return y[k - 1];
    return interpolate(time, y, k - 1, t);
}

double value_before(const std::vector<double>& time, const std::vector<double>& y, double t) {
    auto at_or_above = std::lower_bound(time.begin(), time.end(), t);
    std::size_t k = static_cast<std::size_t>(at_or_above - time.begin());
    if (time[k] == t)
        return y[k];
    return interpolate(time, y, k - 1, t);
}

}  // namespace

double crossing_time(const std::vector<double>& time, const std::vector<double>& v,
                     double level, bool rising, double t_from) {
    check_samples(time, v, "crossing");
    if (!std::isfinite(level) || !std::isfinite(t_from))
        throw MeasureError("crossing: level and start time must be finite");

    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        if (time[k + 1] < t_from)
            continue;

        bool bracketed = rising ? (v[k] < level && level <= v[k + 1])
                                : (v[k] > level && level >= v[k + 1]);
        if (!bracketed)
            continue;

        double t = level == v[k + 1]
                       ? time[k + 1]
                       : time[k] + (level - v[k]) / (v[k + 1] - v[k]) * (time[k + 1] - time[k]);
        if (t >= t_from)
            return t;
    }

    throw MeasureError(std::string("no ") + (rising ? "rising" : "falling") + " crossing of " +
                       text::number(level, 6) + " V at or after " + text::number(t_from, 6) + " s");
}

double integrate(const std::vector<double>& time, const std::vector<double>& y,
                 double t0, double t1) {
    check_samples(time, y, "integral");
    if (!(t0 < t1))
        throw MeasureError("integral: window " + text::number(t0, 6) + " s to " + text::number(t1, 6) +
                           " s is empty or reversed");
    if (t0 < time.front() || t1 > time.back())
        throw MeasureError("integral: window " + text::number(t0, 6) + " s to " + text::number(t1, 6) +
                           " s is outside the samples " + text::number(time.front(), 6) + " s to " +
                           text::number(time.back(), 6) + " s");

    double previous_time = t0;
    double previous_value = value_after(time, y, t0);
    double sum = 0;

    // Add the samples strictly inside the window
    auto first = std::upper_bound(time.begin(), time.end(), t0);
    for (auto it = first; it != time.end() && *it < t1; ++it) {
        std::size_t k = static_cast<std::size_t>(it - time.begin());
        sum += 0.5 * (previous_value + y[k]) * (time[k] - previous_time);
        previous_time = time[k];
        previous_value = y[k];
    }

    // Close the window at the interpolated end point
    sum += 0.5 * (previous_value + value_before(time, y, t1)) * (t1 - previous_time);
    return sum;
}

double sample_at(const std::vector<double>& time, const std::vector<double>& v, double t) {
    if (time.size() != v.size() || time.size() < 2) throw MeasureError("sample: arrays differ in length or are too short");
    if (!(t >= time.front() && t <= time.back()))
        throw MeasureError("sample: time " + text::number(t, 6) + " s lies outside the waveform");
    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    const std::size_t k = upper == time.end() ? time.size() - 1 : static_cast<std::size_t>(upper - time.begin());
    const double t0 = time[k - 1], t1 = time[k];
    if (t1 == t0) return v[k];
    return v[k - 1] + (v[k] - v[k - 1]) * (t - t0) / (t1 - t0);
}

EdgeMeasurement measure_edge(const std::vector<double>& time, const std::vector<double>& pin_voltage,
                             const std::vector<double>& source_current,
                             double lower_level, double upper_level, bool rising,
                             double t_from) {
    check_samples(time, pin_voltage, "edge voltage");
    check_samples(time, source_current, "edge current");
    if (!(lower_level < upper_level))
        throw MeasureError("edge: lower level " + text::number(lower_level, 6) +
                           " V is not below upper level " + text::number(upper_level, 6) + " V");

    // Find the threshold window
    double start_level = rising ? lower_level : upper_level;
    double end_level = rising ? upper_level : lower_level;
    EdgeMeasurement edge;
    edge.t_start = crossing_time(time, pin_voltage, start_level, rising, t_from);
    edge.t_end = crossing_time(time, pin_voltage, end_level, rising, edge.t_start);
    if (!(edge.t_start < edge.t_end))
        throw MeasureError("edge: thresholds are crossed at the same time " + text::number(edge.t_start, 6) +
                           " s");

    // Negate i(Vsrc) because ngspice reports the current into the positive terminal,
    // which is negative while the source charges the pin.
    edge.charge = -integrate(time, source_current, edge.t_start, edge.t_end);
    edge.capacitance = edge.charge / (end_level - start_level);
    return edge;
}

}  // namespace probecap::measure
