// probecap vinv on hd inv_2 and clkinv_1
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <stdexcept>
#include <string>

#include "app/commands.h"
#include "paths.h"
#include "spice/models.h"
#include "util/text.h"

namespace fs = std::filesystem;
using namespace probecap;

namespace {

// Figures printed as "name = number"
std::map<std::string, double> printed_figures(const std::string& output) {
    std::map<std::string, double> figures;
    static const std::regex line(R"(^(\w+) = (\S+)$)");
    std::istringstream lines(output);
    for (std::string text; std::getline(lines, text);) {
        std::smatch match;
        double value = 0;
        if (std::regex_match(text, match, line) && probecap::text::parse_finite(match[2], value))
            figures[match[1]] = value;
    }
    return figures;
}

// The report's line that starts with start
std::string report_row(const std::string& report, const std::string& start) {
    std::istringstream lines(report);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(start, 0) == 0) return line;
    return "";
}

// The text with its first "key = value" line given another value
std::string with_value(const std::string& text, const std::string& key, const std::string& value) {
    const std::size_t start = text.find("\n" + key + " = ");
    if (start == std::string::npos) throw std::runtime_error("no " + key + " line");
    const std::size_t end = text.find('\n', start + 1);
    return text.substr(0, start + 1) + key + " = " + value + text.substr(end);
}

// A scratch project with a configuration of tests/cases/vinv and the project's limits and scenario
class Scratch {
public:
    Scratch(const std::string& name, const std::string& config)
        : root_(fs::temp_directory_path() / ("probecap_" + name + "_" + std::to_string(::getpid()))) {
        fs::remove_all(root_);
        fs::create_directories(root_ / "config");
        fs::create_directories(root_ / "scenarios");
        fs::copy_file(test::source_path("tests/cases/vinv/" + config), root_ / "config/probecap.toml");
        fs::copy_file(test::source_path("config/spec.toml"), root_ / "config/spec.toml");
        fs::copy_file(test::source_path("scenarios/aged_nmos_dominant.toml"),
                      root_ / "scenarios/aged_nmos_dominant.toml");
    }
    ~Scratch() { fs::remove_all(root_); }

    const fs::path& root() const { return root_; }
    fs::path bound() const { return root_ / "config/vinv_bound.toml"; }
    std::string vinv() const {
        return "vinv --output-dir '" + (root_ / "reports").string() + "' --bound-file '" + bound().string() + "'";
    }

    // Run a probecap step into log.txt and return its exit status
    int run(const std::string& step) const {
        std::cout << "running probecap " << step << std::endl;
        return std::system((command(step) + " > '" + (root_ / "log.txt").string() + "' 2>&1").c_str());
    }
    std::string log() const { return app::read_file(root_ / "log.txt"); }
    std::string report() const { return app::read_file(root_ / "reports/vinv.md"); }

    // Run vinv --bench on hd inv_2's aged netlist at a corner, in signoff's kind of environment,
    // into bench.txt
    int bench(const std::string& corner, const std::string& vdd) const {
        const std::string environment = "SIGNOFF_CORNER=" + corner + " SIGNOFF_VDD=" + vdd + " SIGNOFF_HEADER='" +
                                        header(corner).string() + "' SIGNOFF_NETLIST='" + cells(corner).string() + "' ";
        std::cout << "running probecap vinv --bench at " << corner << " with SIGNOFF_VDD=" << vdd << std::endl;
        return std::system((std::string("cd '") + PROBECAP_SOURCE_DIR + "' && " + environment + binary() +
                            "vinv --bench --cell sky130_fd_sc_hd__inv_2 > '" + (root_ / "bench.txt").string() +
                            "' 2>&1")
                               .c_str());
    }
    std::string bench_output() const { return app::read_file(root_ / "bench.txt"); }

    // Write the project's configuration with its [vinv] outside_range_corners set
    void list_outside(const std::string& list) const {
        const fs::path path = root_ / "config/probecap.toml";
        const std::string text = app::read_file(path);
        std::ofstream(path) << with_value(text, "outside_range_corners", list);
    }

private:
    std::string binary() const {
        return std::string("'") + PROBECAP_BINARY + "' --config '" + (root_ / "config/probecap.toml").string() +
               "' --build '" + (root_ / "build").string() + "' ";
    }
    std::string command(const std::string& step) const {
        return std::string("cd '") + PROBECAP_SOURCE_DIR + "' && " + binary() + step;
    }

    // signoff's model header of a corner: the section lines, temperature and supply
    fs::path header(const std::string& corner) const {
        const bool ss = corner.rfind("ss_", 0) == 0;
        const fs::path path = root_ / ("header_" + corner + ".spice");
        std::ofstream(path) << "* " << corner << "\n"
                            << spice::model_section_lines(
                                   test::kit_path("sky130A/libs.tech/combined/sky130.lib.spice"), ss ? "ss" : "tt")
                            << (ss ? ".temp -40\n.param vdd=1.44\n" : ".temp 25\n.param vdd=1.8\n");
        return path;
    }

    // A wrapper netlist that includes the aged netlist of the corner
    fs::path cells(const std::string& corner) const {
        const fs::path path = root_ / ("cells_" + corner + ".spice");
        const fs::path aged =
            root_ / "build/netlists/aged_nmos_dominant" / ("sky130_fd_sc_hd__" + corner) / "sky130_fd_sc_hd__inv_2.sp";
        std::ofstream(path) << "* cells\n.include \"" << aged.string() << "\"\n";
        return path;
    }

    fs::path root_;
};

}  // namespace

TEST(VinvFlow, BoundHeldCellAndBench) {
    const Scratch scratch("vinv", "probecap.toml");
    const std::string vinv = scratch.vinv();

    // prepare, age and state the bound
    ASSERT_EQ(scratch.run("prepare"), 0) << scratch.log();
    ASSERT_EQ(scratch.run("age --scenario aged_nmos_dominant"), 0) << scratch.log();
    ASSERT_EQ(scratch.run(vinv + " --write-bound"), 0) << scratch.log();
    const std::string stated = app::read_file(scratch.bound());
    EXPECT_NE(stated.find("shift_error_pct = "), std::string::npos) << stated;
    EXPECT_NE(stated.find("cell = \"clkinv_1\""), std::string::npos) << stated;

    // the held inverter passes against it
    ASSERT_EQ(scratch.run(vinv), 0) << scratch.log();
    const std::string report = scratch.report();
    const std::string held = report_row(report, "| held | hd | inv_2 | tt_025C_1v80 | 1 |");
    ASSERT_FALSE(held.empty()) << report;
    EXPECT_NE(held.find("| yes |"), std::string::npos) << held;

    // A stated bound 0.06 % off the class cases' own is stale in either direction, and one
    // 0.04 % off is the same bound rounded.
    double measured = 0;
    const std::size_t at = stated.find("shift_error_pct = ");
    ASSERT_TRUE(probecap::text::parse_finite(stated.substr(at + 18, stated.find('\n', at) - at - 18), measured));
    for (const double offset : {0.06, -0.06, 0.04}) {
        const std::string value = probecap::text::number(measured + offset, 6);
        std::ofstream(scratch.bound()) << with_value(stated, "shift_error_pct", value);
        const int status = scratch.run(vinv);
        const std::string log = scratch.log();
        std::cout << "stated " << value << " % against " << measured << " %: exit " << status << std::endl;
        const bool stale = log.find("states " + value + " %, but the class cases give") != std::string::npos;
        EXPECT_EQ(status != 0, offset != 0.04) << log;
        EXPECT_EQ(stale, offset != 0.04) << log;
    }

    // a stated bound under the held error and the class's own fails both ways
    std::ofstream(scratch.bound())
        << "[bound]\nshift_error_pct = 0.5\nrun = \"test\"\n\n[[case]]\nlibrary = \"sky130_fd_sc_hd\"\n"
           "cell = \"clkinv_1\"\ncorner = \"tt_025C_1v80\"\nin_range = true\nshift_error_pct = 0.1\n";
    EXPECT_NE(scratch.run(vinv), 0);
    const std::string log = scratch.log();
    EXPECT_NE(log.find("measure it again with make vinv-bound"), std::string::npos) << log;
    EXPECT_NE(log.find("beyond the bound of 0.5 %"), std::string::npos) << log;

    // a missing bound fails by name
    fs::remove(scratch.bound());
    EXPECT_NE(scratch.run(vinv), 0);
    EXPECT_NE(scratch.log().find("vinv_bound.toml"), std::string::npos);

    // the bench on signoff's kind of header and a wrapper netlist gives the report's figures
    ASSERT_EQ(scratch.bench("tt_025C_1v80", "1.8"), 0) << scratch.bench_output();
    const auto figures = printed_figures(scratch.bench_output());
    for (const std::string name : {"vinv_fresh_predicted_v", "vinv_aged_simulated_v", "shift_error_pct", "sign_agrees",
                                   "overdrive_p_aged_v", "overdrive_least_v"})
        ASSERT_TRUE(figures.count(name)) << name;
    EXPECT_EQ(figures.at("sign_agrees"), 1.0);
    EXPECT_DOUBLE_EQ(figures.at("overdrive_least_v"),
                     std::min({figures.at("overdrive_n_fresh_v"), figures.at("overdrive_p_fresh_v"),
                               figures.at("overdrive_n_aged_v"), figures.at("overdrive_p_aged_v")}));

    // the report's fresh and aged simulated Vinv, to the 0.1 mV it prints
    const std::string fresh_text = probecap::text::number(figures.at("vinv_fresh_simulated_v"), 4, 'f');
    const std::string aged_text = probecap::text::number(figures.at("vinv_aged_simulated_v"), 4, 'f');
    EXPECT_NE(held.find(" / " + fresh_text + " |"), std::string::npos) << fresh_text << " in " << held;
    EXPECT_NE(held.find(" / " + aged_text + " |"), std::string::npos) << aged_text << " in " << held;

    // a supply other than the corner's fails, even just past the 1 nV tolerance
    for (const std::string vdd : {"1.62", "1.800000002"}) {
        EXPECT_NE(scratch.bench("tt_025C_1v80", vdd), 0) << vdd;
        const std::string output = scratch.bench_output();
        EXPECT_NE(output.find("SIGNOFF_VDD is " + vdd + " V, but sky130_fd_sc_hd tt_025C_1v80 is at 1.8 V"),
                  std::string::npos)
            << output;
        EXPECT_EQ(output.find("shift_error_pct = "), std::string::npos) << output;
    }

    // a bench without signoff's environment fails
    const std::string bare = std::string("cd '") + PROBECAP_SOURCE_DIR + "' && '" + PROBECAP_BINARY + "' --config '" +
                             (scratch.root() / "config/probecap.toml").string() + "' --build '" +
                             (scratch.root() / "build").string() +
                             "' vinv --bench --cell sky130_fd_sc_hd__inv_2 > /dev/null 2>&1";
    EXPECT_NE(std::system(bare.c_str()), 0);
}

// hd inv_2 at tt and ss_n40C_1v44, where both devices switch below threshold: a listed corner
// is a range miss with its figures, the other corner keeps every check, and a listed corner
// inside the range fails as stale.
TEST(VinvFlow, CornerOutsideTheRange) {
    const Scratch scratch("vinv_outside", "outside_range.toml");
    const std::string vinv = scratch.vinv();
    ASSERT_EQ(scratch.run("prepare"), 0) << scratch.log();
    ASSERT_EQ(scratch.run("age --scenario aged_nmos_dominant"), 0) << scratch.log();

    // ss listed: the run passes, and reports the miss with its overdrives and shifts
    ASSERT_EQ(scratch.run(vinv + " --write-bound"), 0) << scratch.log();
    const std::string listed_log = scratch.log();
    EXPECT_NE(listed_log.find("vinv: LISTED hd inv_2 ss_n40C_1v44 x1: outside the range (NMOS -"), std::string::npos)
        << listed_log;
    EXPECT_EQ(listed_log.find("MISS"), std::string::npos) << listed_log;
    const std::string report = scratch.report();
    const std::string ss_row = report_row(report, "| held | hd | inv_2 | ss_n40C_1v44 | 1 |");
    const std::string tt_row = report_row(report, "| held | hd | inv_2 | tt_025C_1v80 | 1 |");
    EXPECT_NE(ss_row.find("| no, listed |"), std::string::npos) << report;
    EXPECT_NE(tt_row.find("| yes |"), std::string::npos) << report;
    EXPECT_NE(report.find("- hd inv_2 ss_n40C_1v44 x1: outside the range (NMOS "), std::string::npos) << report;
    EXPECT_NE(report.find("mV simulated, error "), std::string::npos) << report;
    EXPECT_NE(app::read_file(scratch.bound()).find("corner = \"ss_n40C_1v44\"\nin_range = false"), std::string::npos);

    // the bench still prints every figure at ss, for the range row that signoff holds there
    ASSERT_EQ(scratch.bench("ss_n40C_1v44", "1.44"), 0) << scratch.bench_output();
    const auto figures = printed_figures(scratch.bench_output());
    ASSERT_TRUE(figures.count("overdrive_least_v")) << scratch.bench_output();
    std::cout << "hd inv_2 at ss: least overdrive " << figures.at("overdrive_least_v") << " V, shift error "
              << figures.at("shift_error_mv") << " mV" << std::endl;
    EXPECT_LT(figures.at("overdrive_least_v"), 0.1);

    // not listed: the ss case misses the range and fails the run, while tt passes
    scratch.list_outside("[]");
    EXPECT_NE(scratch.run(vinv), 0);
    const std::string unlisted_log = scratch.log();
    EXPECT_NE(unlisted_log.find("MISS hd inv_2 ss_n40C_1v44 x1: overdrive under 0.1 V (NMOS -"), std::string::npos)
        << unlisted_log;
    EXPECT_EQ(unlisted_log.find("MISS hd inv_2 tt_025C_1v80"), std::string::npos) << unlisted_log;

    // tt listed while inside the range: stale, and ss, no longer listed, still misses
    scratch.list_outside("[\"tt_025C_1v80\"]");
    EXPECT_NE(scratch.run(vinv), 0);
    const std::string stale_log = scratch.log();
    EXPECT_NE(stale_log.find("MISS hd inv_2 tt_025C_1v80 x1: inside the range (NMOS "), std::string::npos) << stale_log;
    EXPECT_NE(stale_log.find("take the corner off the list"), std::string::npos) << stale_log;
    EXPECT_NE(stale_log.find("MISS hd inv_2 ss_n40C_1v44 x1: overdrive under"), std::string::npos) << stale_log;
}
