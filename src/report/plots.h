// Report runs and error histograms
#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

namespace probecap::report {

struct FindingsOptions {
    std::string scenario = "fresh";
    std::filesystem::path output_dir = "reports";
    std::string gnuplot = "gnuplot";
    std::filesystem::path script = "scripts/findings/histogram.gp";
};

struct RunInfo {
    std::string scenario;
    std::string commit;   // git describe, or "no git checkout"
    std::string ngspice;
    std::string digest;
    std::size_t result_files = 0;
    std::string library_folder;  // build/lib/SCENARIO
};

struct Histogram {
    std::string library;  // short name
    std::string corner;
    std::string link;     // relative to the report
};

// Command line named in the report and the histograms
std::string generator_command(const std::string& scenario);

// Bin width of the error histograms, in percent
constexpr double histogram_bin_percent = 5.0;

// SVG text with a <desc> naming the command and its sources, in place of gnuplot's own.
// Throws FindingsError when the text has no <svg> start tag.
std::string name_generator(const std::string& svg, const std::string& scenario, const std::string& sources);

// SVG text whose <desc> holds the description, followed by gnuplot's own text where it had one.
// Throws FindingsError when the text has no <svg> start tag or an unclosed <desc>.
std::string svg_with_description(const std::string& svg, const std::string& description);

// Plot signed errors against the kit as a histogram in histogram_bin_percent bins and name the
// command and its sources in the SVG. The bins go to the data file, which is removed once
// plotted. Throws FindingsError on a failed gnuplot run or an empty plot, which is removed.
void plot_error_histogram(const FindingsOptions& findings, const std::vector<double>& errors,
                          const std::filesystem::path& data, const std::filesystem::path& plot,
                          const std::string& title, const std::string& sources);

}  // namespace probecap::report
