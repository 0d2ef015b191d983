// probecap benchmark
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "app/commands.h"

namespace probecap::app {

struct BenchmarkOptions {
    std::vector<std::string> cells = {"nand3_2", "dfrtp_1"};
    std::string corner = "tt_025C_1v80";
    std::filesystem::path output = "reports/benchmark.md";
};

// Write FOLDER/probecap.toml, the configuration cut to the sample's cells and corner and to the
// fresh scenario, and copy the cells.toml beside the configuration into FOLDER.
void write_sample_config(const std::filesystem::path& config, const std::filesystem::path& folder,
                         const BenchmarkOptions& benchmark);

// Written value of each pin and edge in fF, keyed "LIB CELL PIN EDGE"
using WrittenValues = std::map<std::string, double>;

struct ValueComparison {
    std::size_t values = 0;
    double largest_ff = 0;            // largest absolute difference
    std::string largest_at;           // its key, the first in key order on a tie
    std::vector<std::string> beyond;  // keys whose difference exceeds the tolerance
};

// Compare the two methods' values key by key. Throws when either method lacks a key of the
// other or holds a value that is not a finite number.
ValueComparison compare_values(const WrittenValues& probecap, const WrittenValues& reference, double tolerance_ff);

// Report paragraph on the comparison, naming every value past the tolerance
std::string agreement_text(const ValueComparison& comparison, double tolerance_ff);

// Time ProbeCap's characterise on the sample with an empty cache against one ngspice run per
// case and edge that loads the models through .lib, compare their written values, and write
// the report. Works in BUILD/benchmark, which it empties first. Returns 1 when a value differs by
// more than benchmark.max_difference_ff of the configuration.
int run_benchmark(const CommonOptions& options, const BenchmarkOptions& benchmark);

}  // namespace probecap::app
