// Charge and capacitance tests
#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "measure/charge.h"

using probecap::measure::crossing_time;
using probecap::measure::EdgeMeasurement;
using probecap::measure::integrate;
using probecap::measure::measure_edge;
using probecap::measure::MeasureError;

namespace {

constexpr double supply = 1.8;
constexpr double ramp = 204.1e-12;
constexpr double load = 5e-15;
constexpr double lower_level = 0.2 * supply;
constexpr double upper_level = 0.8 * supply;

// Rise from 100 ps and fall from 600 ps, each over 204.1 ps
constexpr double rise_start = 100e-12;
constexpr double fall_start = 600e-12;

double ramp_voltage(double t) {
    if (t <= rise_start)
        return 0;
    if (t <= rise_start + ramp)
        return supply * (t - rise_start) / ramp;
    if (t <= fall_start)
        return supply;
    if (t <= fall_start + ramp)
        return supply * (1 - (t - fall_start) / ramp);
    return 0;
}

// Source current of a linear capacitor, i = -C dv/dt
double ramp_current(double t) {
    double slope = supply / ramp;
    if (t > rise_start && t < rise_start + ramp)
        return -load * slope;
    if (t > fall_start && t < fall_start + ramp)
        return load * slope;
    return 0;
}

struct Samples {
    std::vector<double> time;
    std::vector<double> voltage;
    std::vector<double> current;
};

Samples sample_ramp(const std::vector<double>& time) {
    Samples samples;
    samples.time = time;
    for (double t : time) {
        samples.voltage.push_back(ramp_voltage(t));
        samples.current.push_back(ramp_current(t));
    }
    return samples;
}

std::vector<double> uniform_time(double step, double stop) {
    std::vector<double> time;
    for (int k = 0; k * step <= stop * (1 + 1e-12); ++k)
        time.push_back(k * step);
    return time;
}

}  // namespace

TEST(Crossing, OffGridRisingAndFalling) {
    std::vector<double> time = {0, 1, 2, 3, 4};
    std::vector<double> v = {0, 0.2, 1.0, 0.6, 0.0};
    EXPECT_NEAR(crossing_time(time, v, 0.5, true), 1.375, 1e-12);
    EXPECT_NEAR(crossing_time(time, v, 0.5, false), 3 + 0.1 / 0.6, 1e-12);
}

TEST(Crossing, FirstAndLastInterval) {
    std::vector<double> time = {0, 1e-12, 3e-12, 4e-12};
    std::vector<double> up = {0, 1, 1.2, 2};
    EXPECT_NEAR(crossing_time(time, up, 0.25, true), 0.25e-12, 1e-24);
    EXPECT_NEAR(crossing_time(time, up, 1.8, true), 3.75e-12, 1e-24);

    std::vector<double> down = {2, 1, 0.8, 0};
    EXPECT_NEAR(crossing_time(time, down, 1.5, false), 0.5e-12, 1e-24);
    EXPECT_NEAR(crossing_time(time, down, 0.2, false), 3.75e-12, 1e-24);
}

TEST(Crossing, SampleOnLevelCounts) {
    std::vector<double> time = {0, 1, 2, 3};
    std::vector<double> v = {0, 0.5, 0.5, 1};
    EXPECT_DOUBLE_EQ(crossing_time(time, v, 0.5, true), 1.0);

    // Start on the level without crossing it
    std::vector<double> flat_start = {0.5, 1, 1, 1};
    EXPECT_THROW(crossing_time(time, flat_start, 0.5, true), MeasureError);
}

TEST(Crossing, StartTimeSkipsEarlierCrossings) {
    std::vector<double> time = {0, 1, 2, 3, 4, 5};
    std::vector<double> v = {0, 1, 0, 0, 1, 1};
    EXPECT_NEAR(crossing_time(time, v, 0.5, true, 0.0), 0.5, 1e-12);
    EXPECT_NEAR(crossing_time(time, v, 0.5, true, 0.5), 0.5, 1e-12);
    EXPECT_NEAR(crossing_time(time, v, 0.5, true, 0.6), 3.5, 1e-12);
    EXPECT_NEAR(crossing_time(time, v, 0.5, false, 0.6), 1.5, 1e-12);
    EXPECT_THROW(crossing_time(time, v, 0.5, true, 3.6), MeasureError);
}

TEST(Crossing, NeverCrossingThrows) {
    std::vector<double> time = {0, 1, 2};
    std::vector<double> v = {0, 0.4, 0.7};
    EXPECT_THROW(crossing_time(time, v, 0.8, true), MeasureError);
    EXPECT_THROW(crossing_time(time, v, 0.5, false), MeasureError);
}

TEST(Crossing, BadArraysThrow) {
    EXPECT_THROW(crossing_time({0, 1, 2}, {0, 1}, 0.5, true), MeasureError);
    EXPECT_THROW(crossing_time({0}, {0}, 0.5, true), MeasureError);
    EXPECT_THROW(crossing_time({0, 2, 1}, {0, 0, 1}, 0.5, true), MeasureError);
    EXPECT_THROW(crossing_time({0, 1, 2}, {0, NAN, 1}, 0.5, true), MeasureError);
}

TEST(Integrate, LinearIsExactOffGrid) {
    std::vector<double> time = {0, 1, 2.5, 3, 5};
    std::vector<double> y;
    for (double t : time)
        y.push_back(2 * t + 1);

    // Integrate t^2 + t between the end points
    auto exact = [](double a, double b) { return (b * b + b) - (a * a + a); };
    EXPECT_NEAR(integrate(time, y, 0.3, 4.2), exact(0.3, 4.2), 1e-12);
    EXPECT_NEAR(integrate(time, y, 1.2, 1.7), exact(1.2, 1.7), 1e-12);
    EXPECT_NEAR(integrate(time, y, 3.4, 5.0), exact(3.4, 5.0), 1e-12);
    EXPECT_NEAR(integrate(time, y, 0.0, 5.0), exact(0.0, 5.0), 1e-12);
}

TEST(Integrate, QuadraticOffGrid) {
    std::vector<double> time;
    std::vector<double> y;
    for (int k = 0; k <= 1000; ++k) {
        double t = 1e-3 * k;
        time.push_back(t);
        y.push_back(3 * t * t);
    }

    // Integral of 3t^2 is t^3. Each interval touched adds at most h^3 y''/12, and the two
    // partial end intervals count as whole ones in the bound.
    const double h = 1e-3;
    auto error_bound = [h](double a, double b) { return h * h * 6 / 12 * (b - a + 2 * h); };
    double a = 0.12345;
    double b = 0.98765;
    EXPECT_NEAR(integrate(time, y, a, b), b * b * b - a * a * a, error_bound(a, b));

    // Close the window inside the last interval
    double c = 0.9995;
    EXPECT_NEAR(integrate(time, y, a, c), c * c * c - a * a * a, error_bound(a, c));

    // Stay inside one interval
    double d = 0.5003;
    double e = 0.5008;
    EXPECT_NEAR(integrate(time, y, d, e), e * e * e - d * d * d, error_bound(d, e));
}

TEST(Integrate, RepeatedTimeKeepsStep) {
    // Step from 0 to 1 at t=1 written as two rows at the same time
    std::vector<double> time = {0, 1, 1, 2};
    std::vector<double> y = {0, 0, 1, 1};
    EXPECT_NEAR(integrate(time, y, 0.5, 1.5), 0.5, 1e-12);
    EXPECT_NEAR(integrate(time, y, 1.0, 2.0), 1.0, 1e-12);
    EXPECT_NEAR(integrate(time, y, 0.0, 1.0), 0.0, 1e-12);
}

TEST(Integrate, BadWindowThrows) {
    std::vector<double> time = {0, 1, 2};
    std::vector<double> y = {1, 1, 1};
    EXPECT_THROW(integrate(time, y, 1.0, 1.0), MeasureError);
    EXPECT_THROW(integrate(time, y, 1.5, 0.5), MeasureError);
    EXPECT_THROW(integrate(time, y, -0.1, 1.0), MeasureError);
    EXPECT_THROW(integrate(time, y, 1.0, 2.1), MeasureError);
    EXPECT_THROW(integrate(time, {1, 1}, 0.5, 1.0), MeasureError);
}

TEST(Edge, LinearCapacitorBothEdges) {
    Samples samples = sample_ramp(uniform_time(1e-12, 1000e-12));

    // 5 fF over 0.36 V to 1.44 V moves 5.4 fC
    EdgeMeasurement rise = measure_edge(samples.time, samples.voltage, samples.current,
                                        lower_level, upper_level, true);
    EXPECT_NEAR(rise.t_start, rise_start + 0.2 * ramp, 1e-15);
    EXPECT_NEAR(rise.t_end, rise_start + 0.8 * ramp, 1e-15);
    EXPECT_NEAR(rise.charge, 5.4e-15, 5.4e-18);
    EXPECT_GT(rise.capacitance, 0);
    EXPECT_NEAR(rise.capacitance, load, 1e-3 * load);

    EdgeMeasurement fall = measure_edge(samples.time, samples.voltage, samples.current,
                                        lower_level, upper_level, false);
    EXPECT_NEAR(fall.t_start, fall_start + 0.2 * ramp, 1e-15);
    EXPECT_NEAR(fall.t_end, fall_start + 0.8 * ramp, 1e-15);
    EXPECT_NEAR(fall.charge, -5.4e-15, 5.4e-18);
    EXPECT_GT(fall.capacitance, 0);
    EXPECT_NEAR(fall.capacitance, load, 1e-3 * load);
}

TEST(Edge, WrongCurrentSignGivesNegativeCapacitance) {
    Samples samples = sample_ramp(uniform_time(1e-12, 1000e-12));
    for (double& current : samples.current)
        current = -current;

    for (bool rising : {true, false}) {
        EdgeMeasurement edge = measure_edge(samples.time, samples.voltage, samples.current,
                                            lower_level, upper_level, rising);
        EXPECT_NEAR(edge.capacitance, -load, 1e-3 * load) << "rising " << rising;
    }
}

TEST(Edge, UnevenSampleSpacing) {
    // Crowd the samples towards the start and end of the run
    std::vector<double> time;
    const double pi = std::acos(-1.0);
    const int count = 700;
    for (int k = 0; k <= count; ++k) {
        double x = static_cast<double>(k) / count;
        time.push_back(1000e-12 * (x - std::sin(2 * pi * x) / (2.2 * pi)));
    }
    Samples samples = sample_ramp(time);

    for (bool rising : {true, false}) {
        EdgeMeasurement edge = measure_edge(samples.time, samples.voltage, samples.current,
                                            lower_level, upper_level, rising);
        EXPECT_NEAR(edge.capacitance, load, 1e-3 * load) << "rising " << rising;
    }
}

TEST(Edge, ExponentialEdgeOnUnevenSamples) {
    // Charge 5 fF through an RC edge, sampled more densely where the slope is steep
    const double tau = 50e-12;
    std::vector<double> time;
    std::vector<double> voltage;
    std::vector<double> current;
    for (int k = 0; k <= 400; ++k) {
        double x = k / 400.0;
        double t = 1000e-12 * x * x;
        double v = supply * (1 - std::exp(-t / tau));
        time.push_back(t);
        voltage.push_back(v);
        current.push_back(-load * (supply - v) / tau);
    }

    EdgeMeasurement edge = measure_edge(time, voltage, current, lower_level, upper_level, true);
    EXPECT_NEAR(edge.t_start, -tau * std::log(0.8), 0.5e-12);
    EXPECT_NEAR(edge.capacitance, load, 1e-3 * load);
}

TEST(Edge, StartTimeSelectsLaterEdge) {
    // Repeat the pulse every 1000 ps
    std::vector<double> time = uniform_time(1e-12, 2000e-12);
    std::vector<double> voltage;
    std::vector<double> current;
    for (double t : time) {
        voltage.push_back(ramp_voltage(std::fmod(t, 1000e-12)));
        current.push_back(ramp_current(std::fmod(t, 1000e-12)));
    }

    EdgeMeasurement first = measure_edge(time, voltage, current, lower_level, upper_level, true);
    EdgeMeasurement second =
        measure_edge(time, voltage, current, lower_level, upper_level, true, 500e-12);
    EXPECT_NEAR(first.t_start, rise_start + 0.2 * ramp, 1e-15);
    EXPECT_NEAR(second.t_start, 1000e-12 + rise_start + 0.2 * ramp, 1e-15);
    EXPECT_NEAR(second.capacitance, load, 1e-3 * load);

    EXPECT_THROW(measure_edge(time, voltage, current, lower_level, upper_level, true, 1500e-12),
                 MeasureError);
}

TEST(Edge, ThresholdNotReachedThrows) {
    Samples samples = sample_ramp(uniform_time(1e-12, 1000e-12));
    for (double& v : samples.voltage)
        v *= 0.7;
    EXPECT_THROW(measure_edge(samples.time, samples.voltage, samples.current, lower_level,
                              upper_level, true),
                 MeasureError);
    EXPECT_THROW(measure_edge(samples.time, samples.voltage, samples.current, lower_level,
                              upper_level, false),
                 MeasureError);
}

TEST(Edge, BadLevelsAndArraysThrow) {
    Samples samples = sample_ramp(uniform_time(1e-12, 1000e-12));
    EXPECT_THROW(measure_edge(samples.time, samples.voltage, samples.current, upper_level,
                              lower_level, true),
                 MeasureError);
    EXPECT_THROW(measure_edge(samples.time, samples.voltage, samples.current, 0.9, 0.9, true),
                 MeasureError);

    samples.current.pop_back();
    EXPECT_THROW(measure_edge(samples.time, samples.voltage, samples.current, lower_level,
                              upper_level, true),
                 MeasureError);
}



TEST(Sample, OffGridAndLastInterval) {
    const std::vector<double> time = {0.0, 1.0, 2.0, 4.0};
    const std::vector<double> v = {0.0, 10.0, 10.0, 30.0};
    EXPECT_DOUBLE_EQ(probecap::measure::sample_at(time, v, 0.25), 2.5);
    EXPECT_DOUBLE_EQ(probecap::measure::sample_at(time, v, 3.0), 20.0);
    EXPECT_DOUBLE_EQ(probecap::measure::sample_at(time, v, 4.0), 30.0);
    EXPECT_DOUBLE_EQ(probecap::measure::sample_at(time, v, 0.0), 0.0);
    EXPECT_THROW(probecap::measure::sample_at(time, v, 4.0001), probecap::measure::MeasureError);
    EXPECT_THROW(probecap::measure::sample_at(time, v, -0.0001), probecap::measure::MeasureError);
    EXPECT_THROW(probecap::measure::sample_at(time, {1.0}, 0.5), probecap::measure::MeasureError);
}
