// Flow configuration
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include "app/config.h"
#include "app/lists.h"

namespace fs = std::filesystem;
using namespace probecap;

namespace {

const fs::path source_dir = PROBECAP_SOURCE_DIR;

// The tests' own copies of the project's lists, two corners and three
const fs::path two_corners = source_dir / "tests/cases/config/probecap.toml";
const fs::path three_corners = source_dir / "tests/cases/config/three_corners.toml";

std::string read(const fs::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// words of a "NAME := a b c" line
std::vector<std::string> make_list(const std::string& text, const std::string& name) {
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind(name + " :=", 0) != 0) continue;
        std::istringstream words(line.substr(name.size() + 3));
        std::vector<std::string> out;
        for (std::string word; words >> word;) out.push_back(word);
        return out;
    }
    return {};
}

}  // namespace

TEST(Config, ProjectConfigurationLoads) {
    const auto shipped = app::load_config(source_dir / "config/probecap.toml");
    for (const auto& library : shipped.libraries)
        EXPECT_EQ(library.liberty_for(shipped.corners.front()).find("{corner}"), std::string::npos) << library.name;

    const auto config = app::load_config(two_corners);
    ASSERT_EQ(config.libraries.size(), 2u);
    EXPECT_EQ(config.library("hdll").name, "sky130_fd_sc_hdll");
    EXPECT_EQ(config.library("sky130_fd_sc_hd").netlist_format, "spice");
    EXPECT_EQ(config.library("hd").liberty_for("tt_025C_1v80").find("{corner}"), std::string::npos);
    EXPECT_THROW(config.library("nokit"), std::runtime_error);
}

// The Makefile writes no list of its own and includes the one that probecap list writes.
TEST(Config, MakefileTakesListsFromConfiguration) {
    const std::string makefile = read(source_dir / "Makefile");
    for (const std::string name : {"LIBRARIES", "CORNERS", "SCENARIOS", "CELLS", "AGEING_SCENARIOS", "EXTRACTED_SCENARIO"})
        EXPECT_TRUE(make_list(makefile, name).empty()) << "the Makefile sets " << name << " by hand";
    EXPECT_NE(makefile.find("include $(LISTS)"), std::string::npos);
    EXPECT_NE(makefile.find("$(PROBECAP) list --make > $@.tmp"), std::string::npos);

    const auto config = app::load_config(source_dir / "config/probecap.toml");
    const std::string lists = app::list_text(config, "config/probecap.toml", true);
    std::vector<std::string> libraries;
    for (const auto& library : config.libraries) libraries.push_back(library.name);
    EXPECT_EQ(make_list(lists, "LIBRARIES"), libraries);
    EXPECT_EQ(make_list(lists, "CORNERS"), config.corners);
    EXPECT_EQ(make_list(lists, "SCENARIOS"), config.scenarios);
    EXPECT_EQ(make_list(lists, "CELLS"), config.cells);
    ASSERT_TRUE(config.ageing.has_value());
    EXPECT_EQ(make_list(lists, "AGEING_SCENARIOS"), config.ageing->scenarios);
    ASSERT_TRUE(config.extracted.has_value());
    EXPECT_EQ(make_list(lists, "EXTRACTED_SCENARIO"), std::vector<std::string>{config.extracted->scenario});
}

TEST(Config, ListCommandPrintsMakeLists) {
    const fs::path output = fs::temp_directory_path() / ("probecap_lists_" + std::to_string(::getpid()) + ".mk");
    const std::string command = "cd '" + source_dir.string() + "' && '" + std::string(PROBECAP_BINARY) +
                                "' list --make > '" + output.string() + "'";
    std::cout << "running " << command << std::endl;
    ASSERT_EQ(std::system(command.c_str()), 0);
    const auto config = app::load_config(source_dir / "config/probecap.toml");
    EXPECT_EQ(read(output), app::list_text(config, "config/probecap.toml", true));
    fs::remove(output);
}

TEST(Config, ListRefusesNamesThatMakeSplits) {
    auto config = app::load_config(two_corners);
    EXPECT_NO_THROW(app::list_text(config, "probecap.toml", false));

    auto spaced = config;
    spaced.corners.push_back("tt_025C 1v80");
    EXPECT_THROW(app::list_text(spaced, "probecap.toml", true), std::runtime_error);

    auto variable = config;
    variable.cells.push_back("$(inv_2)");
    EXPECT_THROW(app::list_text(variable, "probecap.toml", true), std::runtime_error);

    auto twice = config;
    twice.cells.push_back(config.cells.front());
    EXPECT_THROW(app::list_text(twice, "probecap.toml", true), std::runtime_error);

    auto empty = config;
    empty.scenarios.clear();
    EXPECT_THROW(app::list_text(empty, "probecap.toml", true), std::runtime_error);

    auto no_ageing = config;
    no_ageing.ageing->scenarios.clear();
    EXPECT_THROW(app::list_text(no_ageing, "probecap.toml", true), std::runtime_error);
}

TEST(Config, AgeingTableLoads) {
    const auto config = app::load_config(two_corners);
    const app::AgeingSettings& ageing = app::ageing_settings(config);
    EXPECT_EQ(ageing.scenarios, std::vector<std::string>{"aged_nmos_dominant"});
    EXPECT_DOUBLE_EQ(ageing.vth_shift_tolerance_mv, 2.0);
    EXPECT_DOUBLE_EQ(ageing.k_window_offset_v, 0.1);
    EXPECT_EQ(ageing.k_fit_min_points, 5);

    // a configuration without the table ages nothing, and asking for it fails
    app::ProjectConfig fresh_only = config;
    fresh_only.ageing.reset();
    EXPECT_THROW(app::ageing_settings(fresh_only), std::runtime_error);
}

TEST(Config, AgeingTableFaultsFail) {
    const std::string base = read(two_corners);
    const auto fails = [&](const std::string& from, const std::string& to) {
        const std::size_t at = base.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        std::string text = base;
        text.replace(at, from.size(), to);
        const fs::path path = fs::temp_directory_path() / ("probecap_ageing_" + std::to_string(::getpid()) + ".toml");
        std::ofstream(path) << text;
        EXPECT_THROW(app::load_config(path), std::runtime_error) << to;
        fs::remove(path);
    };
    fails("k_fit_min_points = 5", "k_fit_min_points = 1");
    fails("k_fit_min_points = 5", "k_fit_min_points = 5.5");
    fails("k_fit_min_r2 = 0.9", "k_fit_min_r2 = 1.0");
    fails("sweep_step_v = 0.005", "sweep_step_v = 0");
    fails("vth_shift_tolerance_mv = 2.0", "vth_shift_tolerance_mv = 2.0\nvth_shift_tolerance = 2.0");
    fails("scenarios = [\"aged_nmos_dominant\"]", "scenarios = [\"fresh\"]");
    fails("linear_vds_v = 0.05", "");
    fails("proof_u0_ratio = 0.65", "proof_u0_ratio = 1.0");
    fails("proof_u0_ratio = 0.65", "proof_u0_ratio = -0.65");
}

TEST(Config, MissingBenchTableFails) {
    EXPECT_THROW(app::load_config(source_dir / "tests/cases/config_no_bench.toml"), std::runtime_error);
}

TEST(Config, BenchmarkTableLoadsOrFails) {
    const std::string base = read(source_dir / "tests/cases/config_no_bench.toml") +
                             "\n[bench]\nlead_ns = 0.1\nsettle_ns = 1.5\ntail_ns = 1.0\nmax_step_per_ramp = 0.01\n"
                             "release_ns = 0.3\npulse_width_ns = 0.5\n";
    const auto load = [&](const std::string& table) {
        const fs::path path = fs::temp_directory_path() / ("probecap_benchmark_" + std::to_string(::getpid()) + ".toml");
        std::ofstream(path) << base << table;
        std::cout << "benchmark table case: " << (table.empty() ? "none" : table.substr(12)) << std::endl;
        try {
            const auto config = app::load_config(path);
            fs::remove(path);
            return config;
        } catch (...) {
            fs::remove(path);
            throw;
        }
    };
    EXPECT_DOUBLE_EQ(app::benchmark_settings(load("\n[benchmark]\nmax_difference_ff = 0.001\n")).max_difference_ff,
                     0.001);
    EXPECT_THROW(app::benchmark_settings(load("")), std::runtime_error);
    for (const std::string table : {"max_difference_ff = 0", "max_difference_ff = -0.001", "max_difference_ff = nan",
                                    "max_difference_ff = inf", "max_difference_ff = \"0.001\"",
                                    "max_difference = 0.001", "max_difference_ff = 0.001\nrelative = true"})
        EXPECT_THROW(load("\n[benchmark]\n" + table + "\n"), std::runtime_error) << table;

    // the project's own configuration states it
    EXPECT_GT(app::benchmark_settings(app::load_config(source_dir / "config/probecap.toml")).max_difference_ff, 0);
}

TEST(Config, MissingFileFails) {
    EXPECT_THROW(app::load_config(source_dir / "tests/cases/no_such_config.toml"), std::runtime_error);
}

TEST(Config, UnsetVariableFails) {
    EXPECT_THROW(app::expand_environment("$PROBECAP_UNSET_VARIABLE/x"), std::runtime_error);
    EXPECT_EQ(app::expand_environment("plain/path"), "plain/path");
}

TEST(Config, ScenarioKinds) {
    const auto config = app::load_config(two_corners);
    ASSERT_TRUE(config.extracted.has_value());
    EXPECT_EQ(config.extracted->scenario, "fresh_extracted");
    EXPECT_EQ(app::scenario_kind(config, "fresh"), app::ScenarioKind::fresh);
    EXPECT_EQ(app::scenario_kind(config, "aged_nmos_dominant"), app::ScenarioKind::aged);
    EXPECT_EQ(app::scenario_kind(config, "fresh_extracted"), app::ScenarioKind::extracted);
    EXPECT_THROW(app::scenario_kind(config, "hot_stress"), std::runtime_error);

    // listed, but neither aged nor extracted
    auto unknown = config;
    unknown.scenarios.push_back("hot_stress");
    EXPECT_THROW(app::scenario_kind(unknown, "hot_stress"), std::runtime_error);
}

TEST(Config, ExtractedTableFaultsFail) {
    const std::string base = read(two_corners);
    const auto loads = [&](const std::string& from, const std::string& to) {
        const std::size_t at = base.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        std::string text = base;
        text.replace(at, from.size(), to);
        const fs::path path = fs::temp_directory_path() / ("probecap_extracted_" + std::to_string(::getpid()) + ".toml");
        std::ofstream(path) << text;
        std::string message;
        try {
            app::load_config(path);
        } catch (const std::runtime_error& error) {
            message = error.what();
        }
        fs::remove(path);
        std::cout << "extracted table case: " << (message.empty() ? "loads" : message) << std::endl;
        return message;
    };
    const std::string table =
        "[extracted]\nscenario = \"fresh_extracted\"\n"
        "# Left out of the extracted libraries until their models pass; each stands in signoff/pending\n"
        "# with its measured error.\n"
        "left_out_corners = [\"ff_100C_1v95\"]\n"
        "left_out_cells = [\"sky130_fd_sc_hdll__a21oi_2\"]\n";

    // a characterised scenario must be fresh, aged or extracted
    EXPECT_NE(loads(table, "").find("scenario fresh_extracted is characterised but is neither"), std::string::npos);
    EXPECT_NE(loads("\"fresh_extracted\"]", "\"fresh_extracted\", \"hot_stress\"]").find("hot_stress"),
              std::string::npos);
    EXPECT_TRUE(loads("\"fresh_extracted\"]", "\"fresh_extracted\"]\n").empty());

    // the extracted scenario is neither fresh nor aged, and the table holds nothing else
    EXPECT_NE(loads(table, "[extracted]\nscenario = \"fresh\"\n").find("names fresh"), std::string::npos);
    EXPECT_NE(loads(table, "[extracted]\nscenario = \"aged_nmos_dominant\"\n").find("ageing.scenarios too"),
              std::string::npos);
    EXPECT_NE(loads(table, table + "netlists = \"build/netlists/extracted\"\n").find("unknown key"),
              std::string::npos);
    EXPECT_NE(loads(table, "[extracted]\n").find("missing string 'scenario'"), std::string::npos);

    // what is left out must be configured, and at least one corner must stay
    const std::string scenario_line = "[extracted]\nscenario = \"fresh_extracted\"\n";
    EXPECT_NE(loads(table, scenario_line + "left_out_corners = [\"ss_n40C_1v44\"]\n").find("which is not a corner"),
              std::string::npos);
    EXPECT_NE(loads(table, scenario_line + "left_out_cells = [\"nokit__inv_2\"]\n").find("which is not a cell"),
              std::string::npos);
    EXPECT_NE(loads(table, scenario_line + "left_out_corners = [\"tt_025C_1v80\", \"ff_100C_1v95\"]\n")
                  .find("leaves no corner"),
              std::string::npos);
    EXPECT_NE(loads(table, scenario_line + "left_out_cells = \"sky130_fd_sc_hdll__a21oi_2\"\n").find("not a list"),
              std::string::npos);
}

TEST(Config, ExtractedLeavesOutCornersAndCells) {
    const auto config = app::load_config(two_corners);
    EXPECT_TRUE(app::written_in(config, "fresh_extracted", "tt_025C_1v80"));
    EXPECT_FALSE(app::written_in(config, "fresh_extracted", "ff_100C_1v95"));
    EXPECT_FALSE(app::written_in(config, "fresh_extracted", "tt_025C_1v80", "sky130_fd_sc_hdll__a21oi_2"));
    EXPECT_TRUE(app::written_in(config, "fresh_extracted", "tt_025C_1v80", "sky130_fd_sc_hd__a21oi_2"));

    // the other scenarios write everything
    EXPECT_TRUE(app::written_in(config, "fresh", "ff_100C_1v95", "sky130_fd_sc_hdll__a21oi_2"));
    EXPECT_TRUE(app::written_in(config, "aged_nmos_dominant", "ff_100C_1v95", "sky130_fd_sc_hdll__a21oi_2"));
    EXPECT_EQ(app::written_corners(config, "fresh_extracted"), std::vector<std::string>{"tt_025C_1v80"});
    EXPECT_EQ(app::written_corners(config, "fresh").size(), 2u);
}

// ss_n40C_1v44 added to the corners reaches every list
TEST(Config, ThirdCornerReachesEveryList) {
    const auto config = app::load_config(three_corners);
    const std::vector<std::string> corners = {"tt_025C_1v80", "ff_100C_1v95", "ss_n40C_1v44"};
    EXPECT_EQ(config.corners, corners);
    EXPECT_EQ(make_list(app::list_text(config, "three_corners.toml", true), "CORNERS"), corners);
    EXPECT_EQ(app::written_corners(config, "fresh"), corners);
    EXPECT_EQ(app::written_corners(config, "aged_nmos_dominant"), corners);
    EXPECT_EQ(app::written_corners(config, "fresh_extracted"),
              (std::vector<std::string>{"tt_025C_1v80", "ss_n40C_1v44"}));
    EXPECT_EQ(app::vinv_settings(config).outside_range_corners, std::vector<std::string>{"ss_n40C_1v44"});
}

namespace {

// Message of load_config on text with from replaced by to, or empty when it loads
std::string load_edited(const fs::path& path, const std::string& from, const std::string& to) {
    std::string text = read(path);
    const std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at == std::string::npos) return "not found";
    text.replace(at, from.size(), to);
    const fs::path edited = fs::temp_directory_path() / ("probecap_edited_" + std::to_string(::getpid()) + ".toml");
    std::ofstream(edited) << text;
    std::string message;
    try {
        app::load_config(edited);
    } catch (const std::runtime_error& error) {
        message = error.what();
    }
    fs::remove(edited);
    std::cout << to << ": " << (message.empty() ? "loads" : message) << std::endl;
    return message;
}

bool mentions(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

}  // namespace

// At least one corner must stay written when a third one is added
TEST(Config, ExtractedLeftOutCornersOfThree) {
    const std::string line = "left_out_corners = [\"ff_100C_1v95\"]";
    EXPECT_TRUE(load_edited(three_corners, line, "left_out_corners = [\"ff_100C_1v95\", \"tt_025C_1v80\"]").empty());
    EXPECT_TRUE(mentions(
        load_edited(three_corners, line, "left_out_corners = [\"ff_100C_1v95\", \"tt_025C_1v80\", \"ss_n40C_1v44\"]"),
        "leaves no corner"));
}

TEST(Config, OutsideRangeCornersFaultsFail) {
    const std::string empty = "outside_range_corners = []";
    const auto with = [&](const fs::path& path, const std::string& list) {
        return load_edited(path, empty, "outside_range_corners = " + list);
    };

    // listed corners must be corners, once each, and leave one corner to the held cells
    EXPECT_TRUE(with(two_corners, "[\"ff_100C_1v95\"]").empty());
    EXPECT_TRUE(mentions(with(two_corners, "[\"ss_n40C_1v44\"]"), "names ss_n40C_1v44, which is not a corner"));
    EXPECT_TRUE(mentions(with(two_corners, "[\"ff_100C_1v95\", \"tt_025C_1v80\"]"), "leaves the held cells no corner"));
    EXPECT_TRUE(mentions(with(two_corners, "[\"ff_100C_1v95\", \"ff_100C_1v95\"]"), "names ff_100C_1v95 twice"));
    EXPECT_TRUE(mentions(with(two_corners, "\"ff_100C_1v95\""), "is not a list"));
    EXPECT_TRUE(mentions(with(two_corners, "[1]"), "holds a non-string"));
    EXPECT_TRUE(load_edited(two_corners, empty, "").empty());
    EXPECT_TRUE(app::vinv_settings(app::load_config(two_corners)).outside_range_corners.empty());

    // with three corners, two may be listed
    const std::string listed = "outside_range_corners = [\"ss_n40C_1v44\"]";
    EXPECT_TRUE(
        load_edited(three_corners, listed, "outside_range_corners = [\"ss_n40C_1v44\", \"ff_100C_1v95\"]").empty());
    EXPECT_TRUE(mentions(load_edited(three_corners, listed,
                                     "outside_range_corners = [\"ss_n40C_1v44\", \"ff_100C_1v95\", \"tt_025C_1v80\"]"),
                         "leaves the held cells no corner"));
}
