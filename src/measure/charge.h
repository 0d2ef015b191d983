// Threshold-window charge and capacitance
#pragma once

#include <stdexcept>
#include <vector>

namespace probecap::measure {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// First time at or after t_from at which v crosses level in the given direction,
// by linear interpolation between samples. Throws MeasureError when it never does.
double crossing_time(const std::vector<double>& time, const std::vector<double>& v,
                     double level, bool rising, double t_from = 0.0);

// Value of v at time t by linear interpolation; throws when t lies outside the samples.
double sample_at(const std::vector<double>& time, const std::vector<double>& v, double t);

// Trapezoidal integral of y from t0 to t1, with the end points interpolated and inserted.
double integrate(const std::vector<double>& time, const std::vector<double>& y,
                 double t0, double t1);

struct EdgeMeasurement {
    double t_start = 0;      // s, first threshold crossing
    double t_end = 0;        // s, second threshold crossing
    double charge = 0;       // C delivered into the pin between them
    double capacitance = 0;  // F, charge over the voltage between the thresholds
};

// One edge of a pin driven by an ngspice voltage source. source_current is i(Vsrc),
// the current into the source's positive terminal. For a rising edge the window runs
// from lower to upper; for a falling edge from upper to lower.
EdgeMeasurement measure_edge(const std::vector<double>& time, const std::vector<double>& pin_voltage,
                             const std::vector<double>& source_current,
                             double lower_level, double upper_level, bool rising,
                             double t_from = 0.0);

}  // namespace probecap::measure
