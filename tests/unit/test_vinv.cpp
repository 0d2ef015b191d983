// Inversion voltage tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "ageing/vinv.h"

using namespace probecap::ageing;

namespace {

constexpr double nan_value = std::numeric_limits<double>::quiet_NaN();
constexpr double infinity = std::numeric_limits<double>::infinity();

// Return the message of the VinvError that call throws, or nothing
template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const VinvError& error) {
        return error.what();
    }
    return "";
}

bool mentions(const std::string& message, const std::string& fragment) {
    return message.find(fragment) != std::string::npos;
}

// Strengths of the test devices
const DeviceStrength n055 = {1.2e-4, 0.62};
const DeviceStrength n042 = {0.9e-4, 0.62};
const DeviceStrength n065 = {1.5e-4, 0.60};
const DeviceStrength p100 = {0.8e-4, 0.78};

NetworkDevice device(const std::string& instance, const std::string& drain, const std::string& gate,
                     const std::string& source, DeviceStrength strength, const std::string& size, double m = 1) {
    NetworkDevice made;
    made.instance = instance;
    made.drain = drain;
    made.gate = gate;
    made.source = source;
    made.m = m;
    made.strength = strength;
    made.size = size;
    return made;
}

// Reduce a pull-down from Y to VGND with input A
Branch pull_down(const std::vector<NetworkDevice>& devices, double vth_tolerance = 0.005) {
    std::cout << "reducing Y to VGND over";
    for (const auto& each : devices) std::cout << " " << each.instance;
    std::cout << std::endl;
    return reduce_network(devices, "A", "Y", "VGND", vth_tolerance);
}

}  // namespace

// Eq. 6

TEST(VinvEquation, HandCalculationAtOnePoint) {
    // VDD 1.8 V, Kn 4e-4, Vthn 0.63 V, Kp 2.5e-4, Vthp -0.81 V, alpha 2
    //   Kp^(1/2) = 0.0158113883, Kn^(1/2) = 0.02, VDD + Vthp = 0.99 V
    //   numerator   = 0.0158113883 x 0.99 + 0.02 x 0.63 = 0.0156532744 + 0.0126 = 0.0282532744
    //   denominator = 0.0158113883 + 0.02 = 0.0358113883
    //   Vinv = 0.788947 V
    // Kn and Kp swapped give 0.831053 V, VDD - Vthp gives 1.504207 V, exponent 1 gives 0.768462 V.
    const double vinv = inversion_voltage(1.8, 4e-4, 0.63, 2.5e-4, -0.81, 2.0);
    std::cout << "Vinv at the hand point " << vinv << " V" << std::endl;
    EXPECT_NEAR(vinv, 0.788947, 1e-6);
}

TEST(VinvEquation, SymmetricInverterSwitchesAtHalfSupply) {
    EXPECT_NEAR(inversion_voltage(1.8, 3e-4, 0.7, 3e-4, -0.7, 2.0), 0.9, 1e-12);
    EXPECT_NEAR(inversion_voltage(1.95, 1e-4, 0.55, 1e-4, -0.55, 2.0), 0.975, 1e-12);
    EXPECT_NEAR(inversion_voltage(1.8, 3e-4, 0.7, 3e-4, -0.7, 1.0), 0.9, 1e-12);
}

TEST(VinvEquation, AlphaOneByHand) {
    // (2.5e-4 x 0.99 + 4e-4 x 0.63) / (2.5e-4 + 4e-4) = (2.475e-4 + 2.52e-4) / 6.5e-4 = 4.995e-4 / 6.5e-4
    //   = 0.768462 V
    EXPECT_NEAR(inversion_voltage(1.8, 4e-4, 0.63, 2.5e-4, -0.81, 1.0), 0.768462, 1e-6);
}

TEST(VinvEquation, StrongerPmosRaisesVinv) {
    const double weak = inversion_voltage(1.8, 4e-4, 0.63, 2.5e-4, -0.81, 2.0);
    const double strong = inversion_voltage(1.8, 4e-4, 0.63, 5e-4, -0.81, 2.0);
    EXPECT_GT(strong, weak);
    const double higher_vthn = inversion_voltage(1.8, 4e-4, 0.66, 2.5e-4, -0.81, 2.0);
    EXPECT_GT(higher_vthn, weak);
}

TEST(VinvEquation, NonPositiveKOrAlphaFails) {
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, 0.0, 0.63, 2.5e-4, -0.81, 2.0); }), "Kn"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, -4e-4, 0.63, 2.5e-4, -0.81, 2.0); }), "Kn"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, 4e-4, 0.63, 0.0, -0.81, 2.0); }), "Kp"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, 4e-4, 0.63, -2.5e-4, -0.81, 2.0); }), "Kp"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, 4e-4, 0.63, 2.5e-4, -0.81, 0.0); }), "alpha"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, 4e-4, 0.63, 2.5e-4, -0.81, -2.0); }), "alpha"));
}

TEST(VinvEquation, NonFiniteValueFails) {
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(nan_value, 4e-4, 0.63, 2.5e-4, -0.81, 2.0); }), "VDD"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, infinity, 0.63, 2.5e-4, -0.81, 2.0); }), "Kn"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, 4e-4, nan_value, 2.5e-4, -0.81, 2.0); }), "Vthn"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, 4e-4, 0.63, nan_value, -0.81, 2.0); }), "Kp"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, 4e-4, 0.63, 2.5e-4, -infinity, 2.0); }), "Vthp"));
    EXPECT_TRUE(mentions(error_of([] { inversion_voltage(1.8, 4e-4, 0.63, 2.5e-4, -0.81, nan_value); }), "alpha"));
}

// Series and parallel devices

TEST(VinvNetwork, ClkinvlpTwoEqualSeriesGiveHalfK) {
    // Drain and source of X0 are swapped against X3, as in the kit's clkinvlp_2
    const Branch branch = pull_down({device("X0", "a_150_67#", "A", "Y", n055, "0.55/0.15"),
                                     device("X3", "VGND", "A", "a_150_67#", n055, "0.55/0.15")});
    ASSERT_TRUE(branch.in_relation) << branch.reason;
    EXPECT_DOUBLE_EQ(branch.k, n055.k / 2);
    EXPECT_DOUBLE_EQ(branch.vth, n055.vth);
    EXPECT_EQ(branch.form, "2 in series");
    EXPECT_TRUE(branch.reason.empty());
}

TEST(VinvNetwork, ThreeEqualSeriesGiveThirdK) {
    const Branch branch = pull_down({device("X0", "Y", "A", "n1", n055, "0.55/0.15"),
                                     device("X1", "n2", "A", "VGND", n055, "0.55/0.15"),
                                     device("X2", "n2", "A", "n1", n055, "0.55/0.15")});
    ASSERT_TRUE(branch.in_relation) << branch.reason;
    EXPECT_DOUBLE_EQ(branch.k, n055.k / 3);
    EXPECT_EQ(branch.form, "3 in series");
}

TEST(VinvNetwork, UnequalSeriesAreOutside) {
    for (bool narrow_first : {true, false}) {
        const auto narrow = device("X0", "Y", "A", "n1", n042, "0.42/0.15");
        const auto wide = device("X1", "n1", "A", "VGND", n055, "0.55/0.15");
        const Branch branch = narrow_first ? pull_down({narrow, wide}) : pull_down({wide, narrow});
        EXPECT_FALSE(branch.in_relation);
        EXPECT_TRUE(mentions(branch.reason, "series devices differ")) << branch.reason;
        EXPECT_TRUE(mentions(branch.reason, "X0 0.42/0.15")) << branch.reason;
        EXPECT_TRUE(mentions(branch.reason, "X1 0.55/0.15")) << branch.reason;
        EXPECT_EQ(branch.k, 0.0);
    }
}

TEST(VinvNetwork, SeriesOfOneSizeButOtherStrengthIsOutside) {
    const DeviceStrength shifted = {n055.k, n055.vth + 0.001};
    const Branch branch = pull_down({device("X0", "Y", "A", "n1", n055, "0.55/0.15"),
                                     device("X1", "n1", "A", "VGND", shifted, "0.55/0.15")});
    EXPECT_FALSE(branch.in_relation);
    EXPECT_TRUE(mentions(branch.reason, "series devices differ in strength")) << branch.reason;
}

TEST(VinvNetwork, SeriesOfSingleAndPairIsOutside) {
    const Branch branch = pull_down({device("X0", "Y", "A", "n1", n055, "0.55/0.15", 2),
                                     device("X1", "n1", "A", "VGND", n055, "0.55/0.15")});
    EXPECT_FALSE(branch.in_relation);
    EXPECT_TRUE(mentions(branch.reason, "series devices differ")) << branch.reason;
}

TEST(VinvNetwork, Inv2ParallelDevicesAdd) {
    const Branch branch = pull_down({device("X0", "Y", "A", "VGND", n065, "0.65/0.15"),
                                     device("X2", "VGND", "A", "Y", n065, "0.65/0.15")});
    ASSERT_TRUE(branch.in_relation) << branch.reason;
    EXPECT_DOUBLE_EQ(branch.k, 2 * n065.k);
    EXPECT_DOUBLE_EQ(branch.vth, n065.vth);
    EXPECT_EQ(branch.form, "2 in parallel");
}

TEST(VinvNetwork, Clkinv2PullUpOfThree) {
    const Branch branch =
        reduce_network({device("X0", "Y", "A", "VPWR", p100, "1/0.15"), device("X1", "VPWR", "A", "Y", p100, "1/0.15"),
                        device("X2", "Y", "A", "VPWR", p100, "1/0.15")},
                       "A", "Y", "VPWR", 0.005);
    ASSERT_TRUE(branch.in_relation) << branch.reason;
    EXPECT_DOUBLE_EQ(branch.k, 3 * p100.k);
    EXPECT_EQ(branch.form, "3 in parallel");
}

TEST(VinvNetwork, UnequalParallelAddWithWeightedVth) {
    const DeviceStrength close = {0.5e-4, 0.624};
    for (bool wide_first : {true, false}) {
        const auto wide = device("X0", "Y", "A", "VGND", n055, "0.55/0.15");
        const auto narrow = device("X1", "Y", "A", "VGND", close, "0.42/0.15");
        const Branch branch = wide_first ? pull_down({wide, narrow}) : pull_down({narrow, wide});
        ASSERT_TRUE(branch.in_relation) << branch.reason;
        EXPECT_DOUBLE_EQ(branch.k, n055.k + close.k);
        EXPECT_NEAR(branch.vth, (1.2e-4 * 0.62 + 0.5e-4 * 0.624) / 1.7e-4, 1e-12);
        EXPECT_EQ(branch.form, "2 in parallel");
    }
}

TEST(VinvNetwork, MultiplierCountsAsParallel) {
    const Branch branch = pull_down({device("XMIN1", "Y", "A", "VGND", n065, "0.65/0.15", 2)});
    ASSERT_TRUE(branch.in_relation) << branch.reason;
    EXPECT_DOUBLE_EQ(branch.k, 2 * n065.k);
    EXPECT_EQ(branch.form, "2 in parallel");

    const Branch single = pull_down({device("X0", "Y", "A", "VGND", n065, "0.65/0.15")});
    ASSERT_TRUE(single.in_relation) << single.reason;
    EXPECT_DOUBLE_EQ(single.k, n065.k);
    EXPECT_EQ(single.form, "1");
}

TEST(VinvNetwork, MultiplierUpToOneMillion) {
    const Branch largest = pull_down({device("X0", "Y", "A", "VGND", n065, "0.65/0.15", 1e6)});
    ASSERT_TRUE(largest.in_relation) << largest.reason;
    EXPECT_DOUBLE_EQ(largest.k, 1e6 * n065.k);
    EXPECT_EQ(largest.form, "1000000 in parallel");

    const std::string message =
        error_of([&] { pull_down({device("X0", "Y", "A", "VGND", n065, "0.65/0.15", 1e6 + 1)}); });
    std::cout << "m = 1000001: " << message << std::endl;
    EXPECT_TRUE(mentions(message, "X0 m = 1000001 is not a whole number up to 1e6")) << message;
}

TEST(VinvNetwork, EqualPairsInSeriesGiveK) {
    const Branch branch = pull_down({device("X0", "Y", "A", "n1", n055, "0.55/0.15", 2),
                                     device("X1", "n1", "A", "VGND", n055, "0.55/0.15"),
                                     device("X2", "VGND", "A", "n1", n055, "0.55/0.15")});
    ASSERT_TRUE(branch.in_relation) << branch.reason;
    EXPECT_DOUBLE_EQ(branch.k, n055.k);
    EXPECT_EQ(branch.form, "4 in series-parallel");
}

TEST(VinvNetwork, ParallelVthJustInsideTolerance) {
    const DeviceStrength inside = {n055.k, n055.vth + 0.0049};
    const Branch branch = pull_down({device("X0", "Y", "A", "VGND", n055, "0.55/0.15"),
                                     device("X1", "Y", "A", "VGND", inside, "0.55/0.15")});
    ASSERT_TRUE(branch.in_relation) << branch.reason;
    EXPECT_DOUBLE_EQ(branch.k, 2 * n055.k);
}

TEST(VinvNetwork, ParallelVthJustPastToleranceIsOutside) {
    const DeviceStrength past = {n055.k, n055.vth + 0.0051};
    for (bool shifted_first : {true, false}) {
        const auto plain = device("X0", "Y", "A", "VGND", n055, "0.55/0.15");
        const auto shifted = device("X1", "Y", "A", "VGND", past, "0.55/0.15");
        const Branch branch = shifted_first ? pull_down({shifted, plain}) : pull_down({plain, shifted});
        EXPECT_FALSE(branch.in_relation);
        EXPECT_TRUE(mentions(branch.reason, "differ in |Vth| by 5.10 mV")) << branch.reason;
        EXPECT_TRUE(mentions(branch.reason, "past 5.00 mV")) << branch.reason;
    }
}

TEST(VinvNetwork, OtherGateOnPathIsOutside) {
    const Branch branch = pull_down({device("X0", "Y", "A", "n1", n055, "0.55/0.15"),
                                     device("X1", "n1", "B", "VGND", n055, "0.55/0.15")});
    EXPECT_FALSE(branch.in_relation);
    EXPECT_TRUE(mentions(branch.reason, "X1 is gated by B, not A")) << branch.reason;

    const Branch parallel = pull_down({device("X0", "Y", "A", "VGND", n055, "0.55/0.15"),
                                       device("X1", "VGND", "B", "Y", n055, "0.55/0.15")});
    EXPECT_FALSE(parallel.in_relation);
    EXPECT_TRUE(mentions(parallel.reason, "X1 is gated by B")) << parallel.reason;
}

TEST(VinvNetwork, DeviceOffThePathIsDropped) {
    const Branch branch = pull_down({device("X0", "Y", "A", "VGND", n065, "0.65/0.15"),
                                     device("X1", "n9", "B", "VGND", n042, "0.42/0.15"),
                                     device("X2", "n9", "A", "n8", n042, "0.42/0.15")});
    ASSERT_TRUE(branch.in_relation) << branch.reason;
    EXPECT_DOUBLE_EQ(branch.k, n065.k);
    EXPECT_EQ(branch.form, "1");
}

TEST(VinvNetwork, NoPathIsOutside) {
    const Branch open = pull_down({device("X0", "Y", "A", "n1", n055, "0.55/0.15"),
                                   device("X1", "n2", "A", "VGND", n055, "0.55/0.15")});
    EXPECT_FALSE(open.in_relation);
    EXPECT_TRUE(mentions(open.reason, "no path from Y to VGND")) << open.reason;

    const Branch empty = pull_down({});
    EXPECT_FALSE(empty.in_relation);
    EXPECT_TRUE(mentions(empty.reason, "no path")) << empty.reason;

    const Branch shorted = pull_down({device("X0", "Y", "A", "Y", n055, "0.55/0.15")});
    EXPECT_FALSE(shorted.in_relation);
    EXPECT_TRUE(mentions(shorted.reason, "no path")) << shorted.reason;
}

TEST(VinvNetwork, BridgeIsOutside) {
    const Branch branch = pull_down({device("X0", "Y", "A", "n1", n055, "0.55/0.15"),
                                     device("X1", "Y", "A", "n2", n055, "0.55/0.15"),
                                     device("X2", "n1", "A", "n2", n055, "0.55/0.15"),
                                     device("X3", "n1", "A", "VGND", n055, "0.55/0.15"),
                                     device("X4", "n2", "A", "VGND", n055, "0.55/0.15")});
    EXPECT_FALSE(branch.in_relation);
    EXPECT_TRUE(mentions(branch.reason, "not series-parallel")) << branch.reason;
}

TEST(VinvNetwork, NodeNamesIgnoreCase) {
    const Branch branch = reduce_network({device("X0", "y", "a", "vgnd", n065, "0.65/0.15")}, "A", "Y", "VGND", 0.005);
    ASSERT_TRUE(branch.in_relation) << branch.reason;
    EXPECT_DOUBLE_EQ(branch.k, n065.k);
}

TEST(VinvNetwork, GarbledDeviceFails) {
    const auto good = device("X0", "Y", "A", "VGND", n065, "0.65/0.15");
    auto zero_k = good;
    zero_k.strength.k = 0;
    EXPECT_TRUE(mentions(error_of([&] { pull_down({zero_k}); }), "X0 K"));
    auto no_vth = good;
    no_vth.strength.vth = nan_value;
    EXPECT_TRUE(mentions(error_of([&] { pull_down({no_vth}); }), "X0 |Vth|"));
    auto half_m = good;
    half_m.m = 1.5;
    EXPECT_TRUE(mentions(error_of([&] { pull_down({half_m}); }), "whole number"));
    auto zero_m = good;
    zero_m.m = 0;
    EXPECT_TRUE(mentions(error_of([&] { pull_down({zero_m}); }), "X0 m"));
    auto no_gate = good;
    no_gate.gate.clear();
    EXPECT_TRUE(mentions(error_of([&] { pull_down({no_gate}); }), "lacks a drain, gate or source"));
    EXPECT_TRUE(mentions(error_of([&] { pull_down({good}, -0.001); }), "negative"));
    EXPECT_TRUE(mentions(error_of([&] { reduce_network({good}, "A", "Y", "y", 0.005); }), "same node"));
}

// Vout = Vin on the transfer curve

TEST(VinvCrossing, OffTheGrid) {
    // Vout - Vin is 0.6 V at 0.5 V and -0.8 V at 1.0 V, so 0.5 + 0.5 x 0.6 / 1.4 = 0.714286 V
    const double crossing = transfer_crossing({0.0, 0.5, 1.0, 1.5}, {1.5, 1.1, 0.2, 0.0});
    EXPECT_NEAR(crossing, 0.5 + 0.5 * 0.6 / 1.4, 1e-12);
}

TEST(VinvCrossing, InTheLastInterval) {
    // Vout - Vin is 1.1 V at 0.5 V and -0.3 V at 1.0 V, so 0.5 + 0.5 x 1.1 / 1.4 = 0.892857 V
    const double crossing = transfer_crossing({0.0, 0.5, 1.0}, {1.8, 1.6, 0.7});
    EXPECT_NEAR(crossing, 0.5 + 0.5 * 1.1 / 1.4, 1e-12);
}

TEST(VinvCrossing, OnAGridPoint) {
    EXPECT_DOUBLE_EQ(transfer_crossing({0.0, 0.5, 1.0, 1.5}, {1.8, 1.2, 1.0, 0.1}), 1.0);
}

TEST(VinvCrossing, FirstCrossingFromAbove) {
    // Vout - Vin of 0.5, -0.1, 0.3 and -0.3 V crosses twice, and the first is taken
    const double first = transfer_crossing({0.0, 0.5, 1.0, 1.5}, {0.5, 0.4, 1.3, 1.2});
    EXPECT_NEAR(first, 0.5 * 0.5 / 0.6, 1e-12);

    // Vout - Vin of -0.1, 0.1, 0.2 and -0.2 V starts below, so only the later fall counts
    const double later = transfer_crossing({0.0, 0.5, 1.0, 1.5}, {-0.1, 0.6, 1.2, 1.3});
    EXPECT_NEAR(later, 1.0 + 0.5 * 0.2 / 0.4, 1e-12);
}

TEST(VinvCrossing, FineGridOfSmoothCurve) {
    // Vout = 0.9 (1 - tanh((Vin - 0.8) / 0.05)) crosses Vout = Vin near 0.8 V
    std::vector<double> vin, vout;
    for (int i = 0; i <= 1800; ++i) {
        vin.push_back(i * 0.001);
        vout.push_back(0.9 * (1 - std::tanh((vin.back() - 0.8) / 0.05)));
    }
    double low = 0.7, high = 0.9;
    for (int i = 0; i < 100; ++i) {
        const double middle = 0.5 * (low + high);
        (0.9 * (1 - std::tanh((middle - 0.8) / 0.05)) > middle ? low : high) = middle;
    }
    const double crossing = transfer_crossing(vin, vout);
    std::cout << "tanh curve crosses at " << crossing << " V against " << low << " V" << std::endl;
    EXPECT_NEAR(crossing, low, 1e-5);
}

TEST(VinvCrossing, NoCrossingFails) {
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({0.0, 0.9, 1.8}, {1.8, 1.7, 1.81}); }), "never crosses"));
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({0.0, 0.9, 1.8}, {-0.1, 0.2, 0.3}); }), "never crosses"));
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({0.0, 0.9, 1.8}, {0.0, 0.9, 1.8}); }), "never crosses"));
}

TEST(VinvCrossing, GarbledCurveFails) {
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({0.0, 0.9, 1.8}, {1.8, 0.0}); }), "3 Vin and 2 Vout"));
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({0.9}, {0.0}); }), "fewer than 2"));
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({}, {}); }), "fewer than 2"));
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({0.0, 0.9, 0.9}, {1.8, 1.0, 0.0}); }), "does not rise"));
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({0.0, 1.0, 0.9}, {1.8, 1.0, 0.0}); }), "does not rise"));
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({0.0, nan_value, 1.8}, {1.8, 1.0, 0.0}); }), "Vin"));
    EXPECT_TRUE(mentions(error_of([] { transfer_crossing({0.0, 0.9, 1.8}, {1.8, infinity, 0.0}); }), "Vout"));
}

// Overdrive, sign and bound checks

TEST(VinvChecks, OverdrivesByHand) {
    EXPECT_NEAR(overdrive_nmos(0.79, 0.63), 0.16, 1e-12);
    EXPECT_NEAR(overdrive_pmos(1.8, 0.79, 0.81), 0.20, 1e-12);
    EXPECT_NEAR(overdrive_pmos(1.44, 0.79, 0.81), -0.16, 1e-12);
    EXPECT_TRUE(mentions(error_of([] { overdrive_pmos(1.8, 0.79, -0.81); }), "negative"));
    EXPECT_TRUE(mentions(error_of([] { overdrive_nmos(nan_value, 0.63); }), "Vinv"));
    EXPECT_TRUE(mentions(error_of([] { overdrive_pmos(1.8, 0.79, infinity); }), "|Vthp|"));
}

TEST(VinvChecks, SignsAgreeInBothOrders) {
    EXPECT_TRUE(signs_agree(0.030, 0.035));
    EXPECT_TRUE(signs_agree(0.035, 0.030));
    EXPECT_TRUE(signs_agree(-0.030, -0.035));
    EXPECT_TRUE(signs_agree(-0.035, -0.030));
    EXPECT_TRUE(signs_agree(1e-200, 1e-200));
}

TEST(VinvChecks, OppositeOrZeroSignsDisagree) {
    EXPECT_FALSE(signs_agree(0.030, -0.033));
    EXPECT_FALSE(signs_agree(-0.033, 0.030));
    EXPECT_FALSE(signs_agree(0.0, 0.030));
    EXPECT_FALSE(signs_agree(0.030, 0.0));
    EXPECT_FALSE(signs_agree(0.0, 0.0));
    EXPECT_FALSE(signs_agree(nan_value, 0.030));
}

TEST(VinvChecks, WithinBoundAroundTheLimit) {
    EXPECT_TRUE(within_bound(2.999, 3.0));
    EXPECT_TRUE(within_bound(-2.999, 3.0));
    EXPECT_TRUE(within_bound(3.0, 3.0));
    EXPECT_FALSE(within_bound(3.001, 3.0));
    EXPECT_FALSE(within_bound(-3.001, 3.0));
    EXPECT_FALSE(within_bound(-3.1, 3.0));
    EXPECT_FALSE(within_bound(nan_value, 3.0));
    EXPECT_TRUE(within_bound(0.0, 0.0));
}

TEST(VinvChecks, NegativeBoundThrows) {
    EXPECT_TRUE(mentions(error_of([] { within_bound(1.0, -3.0); }), "negative"));
    EXPECT_TRUE(mentions(error_of([] { within_bound(1.0, nan_value); }), "bound"));
}

TEST(VinvChecks, OverdriveRangeAroundTheLimit) {
    EXPECT_TRUE(in_range({0.1001, 0.2}, 0.1));
    EXPECT_TRUE(in_range({0.2, 0.1001}, 0.1));
    EXPECT_TRUE(in_range({0.1}, 0.1));
    EXPECT_FALSE(in_range({0.0999, 0.2}, 0.1));
    EXPECT_FALSE(in_range({0.2, 0.0999}, 0.1));
    EXPECT_FALSE(in_range({-0.05, 0.3}, 0.1));
    EXPECT_FALSE(in_range({0.3, -0.05}, 0.1));
}

TEST(VinvChecks, GarbledOverdrivesFail) {
    EXPECT_TRUE(mentions(error_of([] { in_range({}, 0.1); }), "no overdrive"));
    EXPECT_TRUE(mentions(error_of([] { in_range({0.2, nan_value}, 0.1); }), "overdrive"));
    EXPECT_TRUE(mentions(error_of([] { in_range({0.2}, nan_value); }), "minimum overdrive"));
}

// Class bound

TEST(VinvBound, LargerErrorInBothOrders) {
    const ClassBound forward = class_bound({{"clkinv_1", 2.0, true}, {"clkinv_2", 3.5, true}});
    EXPECT_DOUBLE_EQ(forward.bound, 3.5);
    EXPECT_EQ(forward.largest, 1u);
    EXPECT_EQ(forward.used, 2u);

    const ClassBound backward = class_bound({{"clkinv_2", 3.5, true}, {"clkinv_1", 2.0, true}});
    EXPECT_DOUBLE_EQ(backward.bound, 3.5);
    EXPECT_EQ(backward.largest, 0u);
}

TEST(VinvBound, NegativeErrorLargerInSizeWins) {
    const ClassBound forward = class_bound({{"clkinv_1", 3.0, true}, {"clkinv_2", -4.2, true}});
    EXPECT_DOUBLE_EQ(forward.bound, 4.2);
    EXPECT_EQ(forward.largest, 1u);

    const ClassBound backward = class_bound({{"clkinv_2", -4.2, true}, {"clkinv_1", 3.0, true}});
    EXPECT_DOUBLE_EQ(backward.bound, 4.2);
    EXPECT_EQ(backward.largest, 0u);
}

TEST(VinvBound, OutOfRangeCasesIgnored) {
    const ClassBound bound = class_bound({{"clkinv_1", 1.0, true},
                                          {"clkinvlp_2", -9.0, false},
                                          {"clkinv_2", 2.0, true},
                                          {"clkinvlp_2 x2", 12.0, false}});
    EXPECT_DOUBLE_EQ(bound.bound, 2.0);
    EXPECT_EQ(bound.largest, 2u);
    EXPECT_EQ(bound.used, 2u);
}

TEST(VinvBound, TiePicksTheFirst) {
    const ClassBound bound =
        class_bound({{"clkinv_1", 2.5, true}, {"clkinv_2", -2.5, true}, {"clkinvlp_2", 2.5, true}});
    EXPECT_DOUBLE_EQ(bound.bound, 2.5);
    EXPECT_EQ(bound.largest, 0u);
    EXPECT_EQ(bound.used, 3u);
}

TEST(VinvBound, NoCaseInRangeThrows) {
    EXPECT_TRUE(mentions(error_of([] { class_bound({{"clkinvlp_2", 1.0, false}, {"clkinv_1", 2.0, false}}); }),
                         "no class case inside the range"));
    EXPECT_TRUE(mentions(error_of([] { class_bound({}); }), "no class case"));
    EXPECT_TRUE(mentions(error_of([] { class_bound({{"clkinv_1", nan_value, true}}); }), "clkinv_1"));
}
