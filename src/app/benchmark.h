// probecap benchmark
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "app/commands.h"

namespace probecap::app {

struct BenchmarkOptions {
    std::vector<std::string> cells = {"nand3_2", "dfrtp_1"};
    std::string corner = "tt_025C_1v80";
    std::filesystem::path output = "reports/benchmark.md";
};

// Time ProbeCap's characterise on the sample with an empty cache against one ngspice run per
// case and edge that loads the models through .lib, compare their written values, and write
// the report. Works in BUILD/benchmark, which it empties first.
int run_benchmark(const CommonOptions& options, const BenchmarkOptions& benchmark);

}  // namespace probecap::app
