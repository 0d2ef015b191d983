// probecap vinv on hd inv_2 and clkinv_1 at tt
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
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

// A figure of the report's held row: the columns after the corner and scale
std::string report_row(const std::string& report, const std::string& start) {
    std::istringstream lines(report);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(start, 0) == 0) return line;
    return "";
}

}  // namespace

TEST(VinvFlow, BoundHeldCellAndBench) {
    const fs::path root = fs::temp_directory_path() / ("probecap_vinv_" + std::to_string(::getpid()));
    fs::remove_all(root);
    fs::create_directories(root / "config");
    fs::create_directories(root / "scenarios");
    fs::copy_file(test::source_path("tests/cases/vinv/probecap.toml"), root / "config/probecap.toml");
    fs::copy_file(test::source_path("config/spec.toml"), root / "config/spec.toml");
    fs::copy_file(test::source_path("scenarios/aged_nmos_dominant.toml"), root / "scenarios/aged_nmos_dominant.toml");
    const fs::path bound = root / "config/vinv_bound.toml";
    const std::string probecap = std::string("cd '") + PROBECAP_SOURCE_DIR + "' && '" + PROBECAP_BINARY +
                                 "' --config '" + (root / "config/probecap.toml").string() + "' --build '" +
                                 (root / "build").string() + "' ";
    const std::string vinv = "vinv --output-dir '" + (root / "reports").string() + "' --bound-file '" + bound.string() + "'";
    const auto run = [&](const std::string& step) {
        std::cout << "running probecap " << step << std::endl;
        return std::system((probecap + step + " > '" + (root / "log.txt").string() + "' 2>&1").c_str());
    };

    // prepare, age and state the bound
    ASSERT_EQ(run("prepare"), 0) << app::read_file(root / "log.txt");
    ASSERT_EQ(run("age --scenario aged_nmos_dominant"), 0) << app::read_file(root / "log.txt");
    ASSERT_EQ(run(vinv + " --write-bound"), 0) << app::read_file(root / "log.txt");
    const std::string stated = app::read_file(bound);
    EXPECT_NE(stated.find("shift_error_pct = "), std::string::npos) << stated;
    EXPECT_NE(stated.find("cell = \"clkinv_1\""), std::string::npos) << stated;

    // the held inverter passes against it
    ASSERT_EQ(run(vinv), 0) << app::read_file(root / "log.txt");
    const std::string report = app::read_file(root / "reports/vinv.md");
    const std::string held = report_row(report, "| held | hd | inv_2 | tt_025C_1v80 | 1 |");
    ASSERT_FALSE(held.empty()) << report;
    EXPECT_NE(held.find("| yes |"), std::string::npos) << held;

    // a stated bound under the held error and the class's own fails both ways
    std::ofstream(bound) << "[bound]\nshift_error_pct = 0.5\nrun = \"test\"\n\n[[case]]\nlibrary = \"sky130_fd_sc_hd\"\n"
                            "cell = \"clkinv_1\"\ncorner = \"tt_025C_1v80\"\nin_range = true\nshift_error_pct = 0.1\n";
    EXPECT_NE(run(vinv), 0);
    const std::string log = app::read_file(root / "log.txt");
    EXPECT_NE(log.find("measure it again with make vinv-bound"), std::string::npos) << log;
    EXPECT_NE(log.find("beyond the bound of 0.5 %"), std::string::npos) << log;

    // a missing bound fails by name
    fs::remove(bound);
    EXPECT_NE(run(vinv), 0);
    EXPECT_NE(app::read_file(root / "log.txt").find("vinv_bound.toml"), std::string::npos);

    // the bench on signoff's kind of header and a wrapper netlist gives the report's figures
    const std::string model_lines = spice::model_section_lines(
        test::kit_path("sky130A/libs.tech/combined/sky130.lib.spice"), "tt");
    std::ofstream(root / "header.spice") << "* tt_025C_1v80\n" << model_lines << ".temp 25\n.param vdd=1.8\n";
    const fs::path aged =
        root / "build/netlists/aged_nmos_dominant/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__inv_2.sp";
    std::ofstream(root / "cells.spice") << "* cells\n.include \"" << aged.string() << "\"\n";
    const std::string environment = "SIGNOFF_CORNER=tt_025C_1v80 SIGNOFF_VDD=1.8 SIGNOFF_HEADER='" +
                                    (root / "header.spice").string() + "' SIGNOFF_NETLIST='" +
                                    (root / "cells.spice").string() + "' ";
    const std::string bench = std::string("cd '") + PROBECAP_SOURCE_DIR + "' && " + environment + "'" +
                              PROBECAP_BINARY + "' --config '" + (root / "config/probecap.toml").string() +
                              "' --build '" + (root / "build").string() +
                              "' vinv --bench --cell sky130_fd_sc_hd__inv_2 > '" + (root / "bench.txt").string() +
                              "' 2>&1";
    std::cout << "running probecap vinv --bench" << std::endl;
    ASSERT_EQ(std::system(bench.c_str()), 0) << app::read_file(root / "bench.txt");
    const auto figures = printed_figures(app::read_file(root / "bench.txt"));
    for (const std::string name : {"vinv_fresh_predicted_v", "vinv_aged_simulated_v", "shift_error_pct", "sign_agrees",
                                   "overdrive_p_aged_v"})
        ASSERT_TRUE(figures.count(name)) << name;
    EXPECT_EQ(figures.at("sign_agrees"), 1.0);

    // the report's fresh and aged simulated Vinv, to the 0.1 mV it prints
    const std::string fresh_text = probecap::text::number(figures.at("vinv_fresh_simulated_v"), 4, 'f');
    const std::string aged_text = probecap::text::number(figures.at("vinv_aged_simulated_v"), 4, 'f');
    EXPECT_NE(held.find(" / " + fresh_text + " |"), std::string::npos) << fresh_text << " in " << held;
    EXPECT_NE(held.find(" / " + aged_text + " |"), std::string::npos) << aged_text << " in " << held;

    // a bench without signoff's environment fails
    const std::string bare = std::string("cd '") + PROBECAP_SOURCE_DIR + "' && '" + PROBECAP_BINARY + "' --config '" +
                             (root / "config/probecap.toml").string() + "' --build '" + (root / "build").string() +
                             "' vinv --bench --cell sky130_fd_sc_hd__inv_2 > /dev/null 2>&1";
    EXPECT_NE(std::system(bare.c_str()), 0);
    fs::remove_all(root);
}
