// Benchmark comparison
#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "app/benchmark.h"
#include "app/config.h"
#include "paths.h"

using namespace probecap;
using app::WrittenValues;
namespace fs = std::filesystem;

namespace {

constexpr double tolerance = 0.001;  // fF

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST(Benchmark, LargestDifferenceInEitherOrder) {
    std::cout << "[ benchmark ] larger difference on the first key, then on the second" << std::endl;
    const WrittenValues probecap = {{"hd inv_2 A fall", 2.0}, {"hd inv_2 A rise", 2.0}};
    auto first = app::compare_values(probecap, {{"hd inv_2 A fall", 2.0007}, {"hd inv_2 A rise", 1.9998}}, tolerance);
    EXPECT_EQ(first.largest_at, "hd inv_2 A fall");
    EXPECT_NEAR(first.largest_ff, 0.0007, 1e-12);
    auto second = app::compare_values(probecap, {{"hd inv_2 A fall", 2.0002}, {"hd inv_2 A rise", 1.9993}}, tolerance);
    EXPECT_EQ(second.largest_at, "hd inv_2 A rise");
    EXPECT_NEAR(second.largest_ff, 0.0007, 1e-12);
    EXPECT_EQ(first.values, 2u);
    EXPECT_TRUE(first.beyond.empty());
    EXPECT_TRUE(second.beyond.empty());

    // equal differences (2^-11 fF, exact in binary) name the first key
    const auto tie =
        app::compare_values(probecap, {{"hd inv_2 A fall", 2.00048828125}, {"hd inv_2 A rise", 1.99951171875}}, tolerance);
    EXPECT_EQ(tie.largest_at, "hd inv_2 A fall");
}

TEST(Benchmark, DifferenceJustPastTheToleranceFails) {
    std::cout << "[ benchmark ] 0.0009 fF and 0.0011 fF against 0.001 fF" << std::endl;
    const WrittenValues probecap = {{"hd nand3_2 A rise", 4.5}, {"hd nand3_2 B rise", 4.5}};
    const auto inside = app::compare_values(probecap, {{"hd nand3_2 A rise", 4.5009}, {"hd nand3_2 B rise", 4.5}},
                                            tolerance);
    EXPECT_TRUE(inside.beyond.empty());
    const auto past = app::compare_values(probecap, {{"hd nand3_2 A rise", 4.5}, {"hd nand3_2 B rise", 4.4989}},
                                          tolerance);
    ASSERT_EQ(past.beyond.size(), 1u);
    EXPECT_EQ(past.beyond.front(), "hd nand3_2 B rise");
    EXPECT_EQ(past.largest_at, "hd nand3_2 B rise");
}

TEST(Benchmark, FactorOfTwoFailsAndIsNamed) {
    std::cout << "[ benchmark ] one value twice the other, each way" << std::endl;
    const WrittenValues probecap = {{"hdll dfrtp_1 CLK fall", 1.7}, {"hdll dfrtp_1 D rise", 1.9}};
    const auto comparison =
        app::compare_values(probecap, {{"hdll dfrtp_1 CLK fall", 3.4}, {"hdll dfrtp_1 D rise", 0.95}}, tolerance);
    EXPECT_EQ(comparison.beyond, (std::vector<std::string>{"hdll dfrtp_1 CLK fall", "hdll dfrtp_1 D rise"}));
    EXPECT_EQ(comparison.largest_at, "hdll dfrtp_1 CLK fall");
    EXPECT_NEAR(comparison.largest_ff, 1.7, 1e-12);

    const std::string text = app::agreement_text(comparison, tolerance);
    std::cout << text << std::endl;
    EXPECT_TRUE(holds(text, "2 of them differ by more than the tolerance of 0.001 fF")) << text;
    EXPECT_TRUE(holds(text, ": hdll dfrtp_1 CLK fall, hdll dfrtp_1 D rise.")) << text;
    EXPECT_FALSE(holds(text, "agrees")) << text;

    const auto agreeing = app::compare_values(probecap, probecap, tolerance);
    EXPECT_TRUE(holds(app::agreement_text(agreeing, tolerance), "Every pair agrees within the tolerance of 0.001 fF"));
}

TEST(Benchmark, NonFiniteOrMissingValueFails) {
    std::cout << "[ benchmark ] NaN, infinity, a missing and an extra value" << std::endl;
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    const WrittenValues probecap = {{"hd inv_2 A fall", 2.0}, {"hd inv_2 A rise", 2.1}};
    EXPECT_THROW(app::compare_values(probecap, {{"hd inv_2 A fall", nan}, {"hd inv_2 A rise", 2.1}}, tolerance),
                 std::runtime_error);
    EXPECT_THROW(app::compare_values({{"hd inv_2 A fall", 2.0}, {"hd inv_2 A rise", nan}}, probecap, tolerance),
                 std::runtime_error);
    EXPECT_THROW(app::compare_values(probecap, {{"hd inv_2 A fall", 2.0}, {"hd inv_2 A rise", infinity}}, tolerance),
                 std::runtime_error);
    EXPECT_THROW(app::compare_values(probecap, {{"hd inv_2 A fall", 2.0}}, tolerance), std::runtime_error);
    EXPECT_THROW(app::compare_values({{"hd inv_2 A fall", 2.0}}, probecap, tolerance), std::runtime_error);
    EXPECT_THROW(app::compare_values(probecap, {{"hd inv_2 A fall", 2.0}, {"hd inv_2 A rose", 2.1}}, tolerance),
                 std::runtime_error);
    EXPECT_THROW(app::compare_values({}, {}, tolerance), std::runtime_error);
    EXPECT_THROW(app::compare_values(probecap, probecap, 0), std::invalid_argument);
    EXPECT_THROW(app::compare_values(probecap, probecap, nan), std::invalid_argument);
}

TEST(Benchmark, SampleConfigurationLoads) {
    std::cout << "[ benchmark ] sample of a configuration with every optional table" << std::endl;
    const fs::path folder = fs::temp_directory_path() / ("probecap-benchmark-" + std::to_string(::getpid()));
    fs::remove_all(folder);
    app::BenchmarkOptions options;
    options.cells = {"nand3_2"};
    app::write_sample_config(test::source_path("tests/cases/benchmark/probecap.toml"), folder, options);

    const app::ProjectConfig sample = app::load_config(folder / "probecap.toml");
    EXPECT_EQ(sample.scenarios, std::vector<std::string>{"fresh"});
    EXPECT_EQ(sample.corners, std::vector<std::string>{"tt_025C_1v80"});
    EXPECT_EQ(sample.cells, std::vector<std::string>{"nand3_2"});
    EXPECT_FALSE(sample.ageing || sample.vinv || sample.extract || sample.extracted);
    EXPECT_DOUBLE_EQ(app::benchmark_settings(sample).max_difference_ff, 0.001);
    EXPECT_TRUE(fs::is_regular_file(folder / "cells.toml"));
    fs::remove_all(folder);
}
