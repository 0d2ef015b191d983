// Id-Vg extraction tests
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "ageing/idvg_fit.h"
#include "paths.h"

using namespace probecap::ageing;
using probecap::test::source_path;

namespace {

// Return the message of the IdvgError that call throws, or nothing
template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const IdvgError& error) {
        return error.what();
    }
    return "";
}

bool mentions(const std::string& message, const std::string& fragment) {
    return message.find(fragment) != std::string::npos;
}

std::string read_case(const std::string& name) {
    std::ifstream file(source_path("tests/cases/idvg/" + name));
    if (!file)
        throw std::runtime_error("cannot read tests/cases/idvg/" + name);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// Subthreshold curve of 85 mV/decade through 100 nA at 0.45 V
constexpr double exponential_i0 = 1e-7;
constexpr double exponential_v0 = 0.45;
constexpr double exponential_swing = 0.085;

double exponential_current(double gate) {
    return exponential_i0 * std::pow(10.0, (gate - exponential_v0) / exponential_swing);
}

double exponential_gate(double current) {
    return exponential_v0 + exponential_swing * std::log10(current / exponential_i0);
}

Sweep exponential_sweep() {
    Sweep sweep;
    for (int k = 0; k <= 200; ++k) {
        sweep.gate.push_back(k * 0.005);
        sweep.current.push_back(exponential_current(sweep.gate.back()));
    }
    return sweep;
}

Sweep square_law_sweep(double k_value, double vth, double step, double end) {
    Sweep sweep;
    const int count = static_cast<int>(std::lround(end / step));
    for (int k = 0; k <= count; ++k) {
        const double gate = k * step;
        sweep.gate.push_back(gate);
        sweep.current.push_back(gate > vth ? k_value * (gate - vth) * (gate - vth) : 0.0);
    }
    return sweep;
}

// Keep the gate points of a square-law curve exact in binary
constexpr double exact_step = 0.0625;
constexpr double exact_vth = 0.5;

FitLimits exact_limits() {
    FitLimits limits;
    limits.window_offset = 0.125;
    return limits;
}

Sweep exact_sweep() {
    return square_law_sweep(2.5e-4, exact_vth, exact_step, 2.0);
}

ShiftCheck with_miss(double miss) {
    ShiftCheck check;
    check.miss = miss;
    return check;
}

}  // namespace

// Constant-current threshold

TEST(IdvgThreshold, OffGridOnExponentialIsExact) {
    const Sweep sweep = exponential_sweep();
    const double target = 2.7e-7;
    const double expected = exponential_gate(target);
    const double steps = expected / 0.005;
    ASSERT_GT(std::fabs(steps - std::round(steps)), 0.1) << "target must fall between grid points";

    EXPECT_NEAR(threshold_at_current(sweep, target, "exponential"), expected, 1e-9);
}

TEST(IdvgThreshold, InterpolatesInLogCurrent) {
    // Between 0.4 V (10 nA) and 0.5 V (1 uA), 100 nA is one decade of two, so log
    // interpolation gives 0.45 V. Linear interpolation would give
    // 0.4 + 0.1 * (1e-7 - 1e-8) / (1e-6 - 1e-8) = 0.40909 V.
    const Sweep sweep{{0.3, 0.4, 0.5, 0.6}, {1e-9, 1e-8, 1e-6, 1e-5}};
    const double threshold = threshold_at_current(sweep, 1e-7, "two slopes");
    EXPECT_NEAR(threshold, 0.45, 1e-12);
    EXPECT_GT(std::fabs(threshold - 0.40909), 0.04);
}

TEST(IdvgThreshold, LastIntervalOfSweep) {
    const Sweep sweep = exponential_sweep();
    const std::size_t last = sweep.gate.size() - 1;
    const double target = exponential_current(sweep.gate[last] - 0.0025);
    ASSERT_GT(target, sweep.current[last - 1]);
    ASSERT_LT(target, sweep.current[last]);

    EXPECT_NEAR(threshold_at_current(sweep, target, "exponential"), sweep.gate[last] - 0.0025, 1e-9);
}

TEST(IdvgThreshold, TargetOnGridPointIsThatPoint) {
    const Sweep sweep{{0.3, 0.4, 0.5, 0.6}, {1e-9, 1e-8, 1e-6, 1e-5}};
    EXPECT_DOUBLE_EQ(threshold_at_current(sweep, 1e-6, "grid"), 0.5);
    EXPECT_DOUBLE_EQ(threshold_at_current(sweep, 1e-5, "grid"), 0.6);
}

TEST(IdvgThreshold, CurveNeverReachingTargetFails) {
    const Sweep sweep{{0.3, 0.4, 0.5, 0.6}, {1e-9, 1e-8, 1e-6, 1e-5}};
    const std::string message = error_of([&] { threshold_at_current(sweep, 1.0001e-5, "nfet_01v8 tt"); });
    EXPECT_TRUE(mentions(message, "never reaches")) << message;
    EXPECT_TRUE(mentions(message, "nfet_01v8 tt")) << message;
}

TEST(IdvgThreshold, CurveStartingAtOrAboveTargetFails) {
    const Sweep sweep{{0.3, 0.4, 0.5, 0.6}, {1e-9, 1e-8, 1e-6, 1e-5}};
    EXPECT_TRUE(mentions(error_of([&] { threshold_at_current(sweep, 0.5e-9, "early"); }), "starts at"));
    EXPECT_TRUE(mentions(error_of([&] { threshold_at_current(sweep, 1e-9, "early"); }), "starts at"));
    EXPECT_NEAR(threshold_at_current(sweep, 1.0001e-9, "early"), 0.3, 1e-4);
}

TEST(IdvgThreshold, ZeroCurrentInBracketFails) {
    const Sweep sweep{{0.3, 0.4, 0.5, 0.6}, {0.0, 0.0, 1e-6, 1e-5}};
    EXPECT_TRUE(mentions(error_of([&] { threshold_at_current(sweep, 1e-7, "zero"); }), "is zero"));

    // Leave a zero current outside the bracket alone
    EXPECT_NEAR(threshold_at_current(sweep, 3e-6, "zero"), 0.5 + 0.1 * std::log10(3.0), 1e-12);
}

TEST(IdvgThreshold, TargetThatIsNotPositiveFails) {
    const Sweep sweep{{0.3, 0.4}, {1e-9, 1e-8}};
    EXPECT_THROW(threshold_at_current(sweep, 0.0, "target"), IdvgError);
    EXPECT_THROW(threshold_at_current(sweep, std::nan(""), "target"), IdvgError);
}

// Sweep checks

TEST(IdvgSweep, ValidSweepPasses) {
    EXPECT_NO_THROW(check_sweep(Sweep{{0.0, 0.005}, {0.0, 1e-9}}, "two points"));
    EXPECT_NO_THROW(check_sweep(exponential_sweep(), "exponential"));
}

TEST(IdvgSweep, GarbledSweepsFail) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();

    EXPECT_TRUE(mentions(error_of([] { check_sweep(Sweep{{0.1, 0.2, 0.3}, {1e-9, 1e-8}}, "pfet_01v8 ff"); }),
                         "pfet_01v8 ff"));
    EXPECT_THROW(check_sweep(Sweep{{0.3, 0.2, 0.1}, {1e-9, 1e-8, 1e-7}}, "descending"), IdvgError);
    EXPECT_THROW(check_sweep(Sweep{{0.1, 0.2, 0.2}, {1e-9, 1e-8, 1e-7}}, "repeated"), IdvgError);
    EXPECT_THROW(check_sweep(Sweep{{0.1, nan, 0.3}, {1e-9, 1e-8, 1e-7}}, "nan gate"), IdvgError);
    EXPECT_THROW(check_sweep(Sweep{{0.1, 0.2, 0.3}, {1e-9, nan, 1e-7}}, "nan current"), IdvgError);
    EXPECT_THROW(check_sweep(Sweep{{0.1, 0.2, 0.3}, {1e-9, 1e-8, inf}}, "infinite current"), IdvgError);
    EXPECT_THROW(check_sweep(Sweep{{0.1, 0.2, 0.3}, {1e-9, -1e-8, 1e-7}}, "negative current"), IdvgError);
    EXPECT_THROW(check_sweep(Sweep{{-0.1, 0.2, 0.3}, {1e-9, 1e-8, 1e-7}}, "negative gate"), IdvgError);
    EXPECT_THROW(check_sweep(Sweep{{0.1}, {1e-9}}, "single point"), IdvgError);
    EXPECT_THROW(check_sweep(Sweep{}, "empty"), IdvgError);
}

TEST(IdvgSweep, GarbledSweepFailsEveryExtraction) {
    const Sweep descending{{0.3, 0.2, 0.1}, {1e-9, 1e-8, 1e-7}};
    EXPECT_THROW(threshold_at_current(descending, 5e-9, "descending"), IdvgError);
    EXPECT_THROW(fit_square_law(descending, 0.0, 0.3, FitLimits{}, "descending"), IdvgError);
}

// Square-law fit

TEST(IdvgFit, RecoversKOnSquareLaw) {
    const Sweep sweep = square_law_sweep(2.5e-4, 0.55, 0.005, 1.8);
    const SquareLawFit fit = fit_square_law(sweep, 0.55, 1.8, FitLimits{}, "square law");
    EXPECT_NEAR(fit.k / 2.5e-4, 1.0, 1e-9);
    EXPECT_NEAR(fit.r_squared, 1.0, 1e-12);
    EXPECT_NEAR(fit.window_start, 0.65, 1e-15);
    EXPECT_DOUBLE_EQ(fit.window_end, 1.8);
    EXPECT_GE(fit.points, 230U);
    EXPECT_LE(fit.points, 231U);
}

TEST(IdvgFit, NoisyCurveFailsOnRSquared) {
    Sweep sweep = square_law_sweep(2.5e-4, 0.55, 0.005, 1.8);
    for (std::size_t k = 0; k < sweep.current.size(); ++k)
        sweep.current[k] *= (k % 2 == 0) ? 1.6 : 0.4;

    const std::string message = error_of([&] { fit_square_law(sweep, 0.55, 1.8, FitLimits{}, "noisy"); });
    EXPECT_TRUE(mentions(message, "R^2")) << message;
    EXPECT_TRUE(mentions(message, "noisy")) << message;
}

TEST(IdvgFit, RSquaredLimitIsInclusive) {
    Sweep sweep = square_law_sweep(2.5e-4, 0.55, 0.005, 1.8);
    for (std::size_t k = 0; k < sweep.current.size(); ++k)
        sweep.current[k] *= (k % 2 == 0) ? 1.1 : 0.9;

    FitLimits limits;
    limits.min_r_squared = 0.0;
    const double r_squared = fit_square_law(sweep, 0.55, 1.8, limits, "mild noise").r_squared;
    ASSERT_GT(r_squared, 0.9);
    ASSERT_LT(r_squared, 1.0);

    limits.min_r_squared = r_squared;
    EXPECT_NO_THROW(fit_square_law(sweep, 0.55, 1.8, limits, "at limit"));
    limits.min_r_squared = std::nextafter(r_squared, 2.0);
    EXPECT_TRUE(mentions(error_of([&] { fit_square_law(sweep, 0.55, 1.8, limits, "past limit"); }), "R^2"));
}

TEST(IdvgFit, WindowOfFourPointsFailsAndFivePasses) {
    const Sweep sweep = exact_sweep();

    // Count 0.625, 0.6875, 0.75 and 0.8125 V
    const std::string message = error_of([&] { fit_square_law(sweep, exact_vth, 0.8125, exact_limits(), "short"); });
    EXPECT_TRUE(mentions(message, "holds 4 points")) << message;

    const SquareLawFit fit = fit_square_law(sweep, exact_vth, 0.875, exact_limits(), "five");
    EXPECT_EQ(fit.points, 5U);
    EXPECT_EQ(fit.window_start, 0.625);
    EXPECT_NEAR(fit.k / 2.5e-4, 1.0, 1e-12);
}

TEST(IdvgFit, WindowEndsAreInclusive) {
    const Sweep sweep = exact_sweep();

    // Move the start just past 0.625 V. One step of the offset alone is lost when Vth is
    // added, so the step is taken on the start itself.
    FitLimits late_start = exact_limits();
    late_start.window_offset = std::nextafter(0.625, 1.0) - exact_vth;
    ASSERT_GT(exact_vth + late_start.window_offset, 0.625);
    EXPECT_TRUE(mentions(error_of([&] { fit_square_law(sweep, exact_vth, 0.875, late_start, "late start"); }),
                         "holds 4 points"));

    // Move the end just short of 0.875 V
    const double early_end = std::nextafter(0.875, 0.0);
    EXPECT_TRUE(mentions(error_of([&] { fit_square_law(sweep, exact_vth, early_end, exact_limits(), "early end"); }),
                         "holds 4 points"));
}

TEST(IdvgFit, KThatIsNotPositiveFails) {
    Sweep sweep = exact_sweep();
    for (double& current : sweep.current)
        current = 0.0;
    EXPECT_TRUE(mentions(error_of([&] { fit_square_law(sweep, exact_vth, 2.0, exact_limits(), "dead"); }),
                         "not positive"));

    const Sweep faint = square_law_sweep(1e-15, exact_vth, exact_step, 2.0);
    EXPECT_NEAR(fit_square_law(faint, exact_vth, 2.0, exact_limits(), "faint").k / 1e-15, 1.0, 1e-12);
}

TEST(IdvgFit, FlatCurrentFails) {
    Sweep sweep = exact_sweep();
    for (double& current : sweep.current)
        current = 1e-4;
    EXPECT_TRUE(mentions(error_of([&] { fit_square_law(sweep, exact_vth, 2.0, exact_limits(), "flat"); }), "flat"));
}

TEST(IdvgFit, BadLimitsFail) {
    const Sweep sweep = exact_sweep();

    FitLimits limits = exact_limits();
    limits.min_points = 1;
    EXPECT_THROW(fit_square_law(sweep, exact_vth, 2.0, limits, "one point"), IdvgError);
    limits.min_points = 2;
    EXPECT_NO_THROW(fit_square_law(sweep, exact_vth, 2.0, limits, "two points"));

    limits = exact_limits();
    limits.window_offset = -0.0625;
    EXPECT_THROW(fit_square_law(sweep, exact_vth, 2.0, limits, "negative offset"), IdvgError);
    limits.window_offset = 0.0;
    EXPECT_NO_THROW(fit_square_law(sweep, exact_vth, 2.0, limits, "zero offset"));

    EXPECT_THROW(fit_square_law(sweep, std::nan(""), 2.0, exact_limits(), "nan vth"), IdvgError);
}

// Vth shift check

TEST(IdvgShift, NmosMissJustInsideAndOutsideTolerance) {
    const ShiftCheck high_inside = check_vth_shift(0.030, 0.5, 0.5319, 0.002);
    EXPECT_NEAR(high_inside.extracted, 0.0319, 1e-12);
    EXPECT_NEAR(high_inside.miss, 0.0019, 1e-12);
    EXPECT_TRUE(high_inside.passed);

    const ShiftCheck high_outside = check_vth_shift(0.030, 0.5, 0.5321, 0.002);
    EXPECT_NEAR(high_outside.miss, 0.0021, 1e-12);
    EXPECT_FALSE(high_outside.passed);

    EXPECT_TRUE(check_vth_shift(0.030, 0.5, 0.5281, 0.002).passed);
    EXPECT_FALSE(check_vth_shift(0.030, 0.5, 0.5279, 0.002).passed);
}

TEST(IdvgShift, MissEqualToTolerancePasses) {
    // Use binary-exact values so that the miss is exactly 2^-9 V
    const ShiftCheck check = check_vth_shift(0.03125, 0.5, 0.533203125, 0.001953125);
    EXPECT_EQ(check.miss, 0.001953125);
    EXPECT_TRUE(check.passed);
}

TEST(IdvgShift, PmosShiftIsNegative) {
    const ShiftCheck check = check_vth_shift(-0.009, -0.81256, -0.82081, 0.002);
    EXPECT_DOUBLE_EQ(check.applied, -0.009);
    EXPECT_NEAR(check.extracted, -0.00825, 1e-12);
    EXPECT_NEAR(check.miss, 0.00075, 1e-12);
    EXPECT_TRUE(check.passed);
}

TEST(IdvgShift, SwappedSignFails) {
    const ShiftCheck pmos_wrong_way = check_vth_shift(-0.009, -0.81256, -0.80431, 0.002);
    EXPECT_NEAR(pmos_wrong_way.extracted, 0.00825, 1e-12);
    EXPECT_NEAR(pmos_wrong_way.miss, 0.01725, 1e-12);
    EXPECT_FALSE(pmos_wrong_way.passed);

    EXPECT_FALSE(check_vth_shift(0.009, -0.81256, -0.82081, 0.002).passed);
}

TEST(IdvgShift, BadInputsFail) {
    EXPECT_THROW(check_vth_shift(0.03, 0.5, 0.53, -0.001), IdvgError);
    EXPECT_THROW(check_vth_shift(0.03, std::nan(""), 0.53, 0.002), IdvgError);
    EXPECT_NO_THROW(check_vth_shift(0.03, 0.5, 0.53, 0.0));
}

TEST(IdvgShift, WorstPicksLargestMissInEitherOrder) {
    EXPECT_EQ(worst_shift({with_miss(0.001), with_miss(0.003)}), 1U);
    EXPECT_EQ(worst_shift({with_miss(0.003), with_miss(0.001)}), 0U);
    EXPECT_EQ(worst_shift({with_miss(0.0005)}), 0U);
}

TEST(IdvgShift, WorstTiePicksFirst) {
    EXPECT_EQ(worst_shift({with_miss(0.002), with_miss(0.002)}), 0U);
    EXPECT_EQ(worst_shift({with_miss(0.001), with_miss(0.002), with_miss(0.002)}), 1U);
}

TEST(IdvgShift, WorstOfNothingFails) {
    EXPECT_THROW(worst_shift({}), IdvgError);
}

// K against mobility

TEST(IdvgMobility, KMustFallWithLowerMobility) {
    const double k_fresh = 2e-4;
    EXPECT_EQ(k_follows_mobility(k_fresh, 0.82 * k_fresh, 0.65), std::optional<bool>(true));
    EXPECT_EQ(k_follows_mobility(k_fresh, 0.999 * k_fresh, 0.65), std::optional<bool>(true));
    EXPECT_EQ(k_follows_mobility(k_fresh, k_fresh, 0.65), std::optional<bool>(false));
    EXPECT_EQ(k_follows_mobility(k_fresh, 1.01 * k_fresh, 0.65), std::optional<bool>(false));
}

TEST(IdvgMobility, KMustRiseWithHigherMobility) {
    const double k_fresh = 2e-4;
    EXPECT_EQ(k_follows_mobility(k_fresh, 1.1 * k_fresh, 1.2), std::optional<bool>(true));
    EXPECT_EQ(k_follows_mobility(k_fresh, k_fresh, 1.2), std::optional<bool>(false));
    EXPECT_EQ(k_follows_mobility(k_fresh, 0.99 * k_fresh, 1.2), std::optional<bool>(false));
}

TEST(IdvgMobility, UnchangedMobilityHasNothingToShow) {
    const double k_fresh = 2e-4;
    EXPECT_FALSE(k_follows_mobility(k_fresh, 0.9 * k_fresh, 1.0).has_value());
    EXPECT_TRUE(k_follows_mobility(k_fresh, 1.01 * k_fresh, std::nextafter(1.0, 2.0)).has_value());
}

TEST(IdvgMobility, BadInputsFail) {
    EXPECT_THROW(k_follows_mobility(0.0, 1e-4, 0.65), IdvgError);
    EXPECT_THROW(k_follows_mobility(2e-4, -1e-4, 0.65), IdvgError);
    EXPECT_THROW(k_follows_mobility(2e-4, std::nan(""), 0.65), IdvgError);
    EXPECT_THROW(k_follows_mobility(2e-4, 1e-4, 0.0), IdvgError);
}

// wrdata tables

TEST(IdvgTable, ReadsNgspiceTable) {
    const Table table = parse_wrdata(read_case("level1_sweep.txt"), "level1");
    EXPECT_EQ(table.names, (std::vector<std::string>{"v-sweep", "i(vd)", "i(vlin)"}));
    ASSERT_EQ(table.column("v-sweep").size(), 7U);
    EXPECT_DOUBLE_EQ(table.column("v-sweep")[3], 0.9);
    EXPECT_DOUBLE_EQ(table.column("i(vd)")[6], -1.53000001e-04);
    EXPECT_DOUBLE_EQ(table.column("I(VLIN)")[2], -7.50000059e-07);
}

TEST(IdvgTable, MissingColumnFailsNamingIt) {
    const Table table = parse_wrdata(read_case("level1_sweep.txt"), "level1");
    const std::string message = error_of([&] { table.column("i(vg)"); });
    EXPECT_TRUE(mentions(message, "i(vg)")) << message;
}

TEST(IdvgTable, ShortOrLongRowFails) {
    EXPECT_TRUE(mentions(error_of([] { parse_wrdata("v-sweep i(vd)\n0 1e-9\n0.005\n", "short"); }), "line 3"));
    EXPECT_THROW(parse_wrdata("v-sweep i(vd)\n0 1e-9\n0.005 1e-9 1e-9\n", "long"), IdvgError);
}

TEST(IdvgTable, GarbledNumberFails) {
    EXPECT_THROW(parse_wrdata("v-sweep i(vd)\n0 1e-9\n0.005 1.2x\n", "garbled"), IdvgError);
    EXPECT_THROW(parse_wrdata("v-sweep i(vd)\n0 1e-9\n0.005 nan\n", "nan"), IdvgError);
    EXPECT_THROW(parse_wrdata("v-sweep i(vd)\n0 1e-9\n0.005 1,2\n", "comma"), IdvgError);
}

TEST(IdvgTable, EmptyOrHeaderlessTextFails) {
    EXPECT_TRUE(mentions(error_of([] { parse_wrdata(read_case("empty.txt"), "empty file"); }), "empty"));
    EXPECT_THROW(parse_wrdata(" \n\n", "blank"), IdvgError);
    EXPECT_THROW(parse_wrdata("v-sweep i(vd)\n", "header only"), IdvgError);
    EXPECT_THROW(parse_wrdata("0 1e-9\n0.005 2e-9\n", "no header"), IdvgError);
    EXPECT_THROW(parse_wrdata("v-sweep\n0\n0.005\n", "no vector"), IdvgError);
    EXPECT_THROW(parse_wrdata("v-sweep i(vd) I(VD)\n0 1e-9 1e-9\n", "repeated name"), IdvgError);
}

TEST(IdvgTable, OneRowIsATable) {
    const Table table = parse_wrdata("v-sweep i(vd)\r\n0.9 -1e-6\r\n", "one row");
    EXPECT_DOUBLE_EQ(table.column("i(vd)").front(), -1e-6);
}
