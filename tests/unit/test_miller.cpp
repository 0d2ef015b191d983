// Written cases and the Miller part
#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "measure/miller.h"

using namespace probecap::measure;

namespace {

BenchCase make_case(const std::string& pin, std::map<std::string, bool> side, CaseMode mode) {
    BenchCase out;
    out.pin = pin;
    out.side = std::move(side);
    out.mode = mode;
    out.written = mode == CaseMode::switching;
    out.label = pin + (mode == CaseMode::held ? " held" : " switching");
    return out;
}

// nand3_2 B: switching with A = C = 1, held by the three other side vectors
std::vector<BenchCase> nand3_b_cases() {
    return {make_case("B", {{"A", false}, {"C", false}}, CaseMode::held),
            make_case("B", {{"A", false}, {"C", true}}, CaseMode::held),
            make_case("B", {{"A", true}, {"C", false}}, CaseMode::held),
            make_case("B", {{"A", true}, {"C", true}}, CaseMode::switching)};
}

// hd tt figures in fF; A = C = 0 is two inputs away and must not count
std::vector<EdgeValues> nand3_b_values() {
    return {{1.0, 1.0}, {3.783, 3.685}, {2.938, 2.859}, {4.172, 3.776}};
}

}  // namespace

TEST(WrittenPicks, EachEdgeOnItsOwnInBothOrders) {
    const std::vector<BenchCase> cases = {make_case("A", {{"B", false}}, CaseMode::switching),
                                          make_case("A", {{"B", true}}, CaseMode::switching)};
    auto picks = written_picks(cases, {{2, 5}, {3, 4}}, {"A"});
    EXPECT_EQ(picks.at("A").rise, 1u);
    EXPECT_EQ(picks.at("A").fall, 0u);
    picks = written_picks(cases, {{3, 4}, {2, 5}}, {"A"});
    EXPECT_EQ(picks.at("A").rise, 0u);
    EXPECT_EQ(picks.at("A").fall, 1u);

    // a tie goes to the first case
    picks = written_picks(cases, {{3, 4}, {3, 4}}, {"A"});
    EXPECT_EQ(picks.at("A").rise, 0u);
    EXPECT_EQ(picks.at("A").fall, 0u);
}

TEST(WrittenPicks, HeldCasesNeverWrite) {
    const auto picks = written_picks(nand3_b_cases(), {{9, 9}, {8, 8}, {7, 7}, {4.172, 3.776}}, {"B"});
    EXPECT_EQ(picks.at("B").rise, 3u);
    EXPECT_EQ(picks.at("B").fall, 3u);
}

TEST(WrittenPicks, MissingPinLengthOrNonFiniteFails) {
    const auto cases = nand3_b_cases();
    EXPECT_THROW(written_picks(cases, nand3_b_values(), {"B", "C"}), std::runtime_error);
    EXPECT_THROW(written_picks(cases, {{1, 1}}, {"B"}), std::invalid_argument);
    auto values = nand3_b_values();
    values[3].fall = NAN;
    EXPECT_THROW(written_picks(cases, values, {"B"}), std::runtime_error);
}

TEST(SideVectors, LibertyOrderAndDistance) {
    const auto cases = nand3_b_cases();
    EXPECT_EQ(side_vector(cases[1], {"A", "B", "C"}), "A=0 C=1");
    EXPECT_EQ(side_vector(cases[1], {"C", "B", "A"}), "C=1 A=0");
    EXPECT_EQ(side_distance(cases[3], cases[0]), 2u);
    EXPECT_EQ(side_distance(cases[3], cases[1]), 1u);
    EXPECT_EQ(side_distance(cases[3], cases[3]), 0u);

    // cases that tie other side inputs can't be compared
    const auto other = make_case("B", {{"A", true}, {"D", true}}, CaseMode::held);
    EXPECT_THROW(side_distance(cases[3], other), std::invalid_argument);
    const auto shorter = make_case("B", {{"A", true}}, CaseMode::held);
    EXPECT_THROW(side_distance(cases[3], shorter), std::invalid_argument);
}

// Hand calculation on hd tt nand3_2 B: rise 4.172 - 3.783 = 0.389 fF against A = 0, C = 1 and
// 4.172 - 2.938 = 1.234 fF against A = 1, C = 0; fall 0.091 and 0.917 fF.
TEST(Miller, NearestHoldingVectorsGiveLeastAndGreatest) {
    const auto cases = nand3_b_cases();
    const auto values = nand3_b_values();
    const auto picks = written_picks(cases, values, {"B"});
    const auto parts = miller_parts(cases, values, picks, {"A", "B", "C"});
    ASSERT_TRUE(parts.at("B").has_value());
    const PinMiller& part = *parts.at("B");

    EXPECT_EQ(part.rise.written, "A=1 C=1");
    EXPECT_EQ(part.rise.distance, 1u);
    EXPECT_NEAR(part.rise.least, 0.389, 1e-12);
    EXPECT_EQ(part.rise.least_held, "A=0 C=1");
    EXPECT_NEAR(part.rise.greatest, 1.234, 1e-12);
    EXPECT_EQ(part.rise.greatest_held, "A=1 C=0");

    EXPECT_NEAR(part.fall.least, 0.091, 1e-12);
    EXPECT_EQ(part.fall.least_held, "A=0 C=1");
    EXPECT_NEAR(part.fall.greatest, 0.917, 1e-12);
    EXPECT_EQ(part.fall.greatest_held, "A=1 C=0");
}

TEST(Miller, HeldCasesInTheOtherOrderGiveTheSameParts) {
    auto cases = nand3_b_cases();
    auto values = nand3_b_values();
    std::swap(cases[1], cases[2]);
    std::swap(values[1], values[2]);
    const auto parts = miller_parts(cases, values, written_picks(cases, values, {"B"}), {"A", "B", "C"});
    EXPECT_NEAR(parts.at("B")->rise.least, 0.389, 1e-12);
    EXPECT_EQ(parts.at("B")->rise.least_held, "A=0 C=1");
    EXPECT_NEAR(parts.at("B")->rise.greatest, 1.234, 1e-12);
    EXPECT_EQ(parts.at("B")->rise.greatest_held, "A=1 C=0");
}

// a21oi_2 B1 writes its fall from A1 = A2 = 0, whose only holding vector is two inputs away.
TEST(Miller, WrittenFallTwoInputsFromItsHoldingVector) {
    const std::vector<BenchCase> cases = {make_case("B1", {{"A1", false}, {"A2", false}}, CaseMode::switching),
                                          make_case("B1", {{"A1", false}, {"A2", true}}, CaseMode::switching),
                                          make_case("B1", {{"A1", true}, {"A2", false}}, CaseMode::switching),
                                          make_case("B1", {{"A1", true}, {"A2", true}}, CaseMode::held)};
    const std::vector<EdgeValues> values = {{4.60, 3.871}, {4.707, 3.683}, {4.65, 3.429}, {2.630, 2.883}};
    const auto parts = miller_parts(cases, values, written_picks(cases, values, {"B1"}), {"A1", "A2", "B1"});
    ASSERT_TRUE(parts.at("B1").has_value());
    EXPECT_EQ(parts.at("B1")->fall.written, "A1=0 A2=0");
    EXPECT_EQ(parts.at("B1")->fall.distance, 2u);
    EXPECT_NEAR(parts.at("B1")->fall.least, 0.988, 1e-12);
    EXPECT_EQ(parts.at("B1")->fall.least_held, "A1=1 A2=1");
    EXPECT_NEAR(parts.at("B1")->fall.greatest, 0.988, 1e-12);
    EXPECT_EQ(parts.at("B1")->rise.written, "A1=0 A2=1");
    EXPECT_EQ(parts.at("B1")->rise.distance, 1u);
    EXPECT_NEAR(parts.at("B1")->rise.least, 2.077, 1e-12);
}

TEST(Miller, PinWithoutHoldingVectorIsNone) {
    // xor2_1 A switches under both values of B, and a state case is never held
    std::vector<BenchCase> cases = {make_case("A", {{"B", false}}, CaseMode::switching),
                                    make_case("A", {{"B", true}}, CaseMode::switching),
                                    make_case("TE_B", {{"A", false}}, CaseMode::state)};
    cases[2].written = true;
    const std::vector<EdgeValues> values = {{4.0, 3.6}, {3.9, 3.7}, {6.0, 5.6}};
    const auto parts = miller_parts(cases, values, written_picks(cases, values, {"A", "TE_B"}), {"A", "B"});
    EXPECT_FALSE(parts.at("A").has_value());
    EXPECT_FALSE(parts.at("TE_B").has_value());
}

TEST(Miller, NegativePartIsKept) {
    const std::vector<BenchCase> cases = {make_case("S", {{"A0", false}, {"A1", true}}, CaseMode::switching),
                                          make_case("S", {{"A0", true}, {"A1", true}}, CaseMode::held)};
    const std::vector<EdgeValues> values = {{4.349, 3.708}, {4.104, 3.734}};
    const auto parts = miller_parts(cases, values, written_picks(cases, values, {"S"}), {"A0", "A1", "S"});
    EXPECT_NEAR(parts.at("S")->fall.least, -0.026, 1e-12);
    EXPECT_NEAR(parts.at("S")->rise.greatest, 0.245, 1e-12);
}

TEST(Miller, GarbledPickOrLengthFails) {
    const auto cases = nand3_b_cases();
    const auto values = nand3_b_values();
    EXPECT_THROW(miller_parts(cases, {{1, 1}}, {{"B", {3, 3}}}, {"A", "B", "C"}), std::invalid_argument);
    EXPECT_THROW(miller_parts(cases, values, {{"B", {7, 3}}}, {"A", "B", "C"}), std::invalid_argument);
    EXPECT_THROW(miller_parts(cases, values, {{"C", {3, 3}}}, {"A", "B", "C"}), std::invalid_argument);
}
