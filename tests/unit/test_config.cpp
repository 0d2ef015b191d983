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
    const auto config = app::load_config(source_dir / "config/probecap.toml");
    ASSERT_EQ(config.libraries.size(), 2u);
    EXPECT_EQ(config.library("hdll").name, "sky130_fd_sc_hdll");
    EXPECT_EQ(config.library("sky130_fd_sc_hd").netlist_format, "spice");
    EXPECT_EQ(config.library("hd").liberty_for("tt_025C_1v80").find("{corner}"), std::string::npos);
    EXPECT_THROW(config.library("nokit"), std::runtime_error);
}

// The Makefile writes no list of its own and includes the one that probecap list writes.
TEST(Config, MakefileTakesListsFromConfiguration) {
    const std::string makefile = read(source_dir / "Makefile");
    for (const std::string name : {"LIBRARIES", "CORNERS", "SCENARIOS", "CELLS", "AGEING_SCENARIOS"})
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
    auto config = app::load_config(source_dir / "config/probecap.toml");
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
    const auto config = app::load_config(source_dir / "config/probecap.toml");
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
    const std::string base = read(source_dir / "config/probecap.toml");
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

TEST(Config, MissingFileFails) {
    EXPECT_THROW(app::load_config(source_dir / "tests/cases/no_such_config.toml"), std::runtime_error);
}

TEST(Config, UnsetVariableFails) {
    EXPECT_THROW(app::expand_environment("$PROBECAP_UNSET_VARIABLE/x"), std::runtime_error);
    EXPECT_EQ(app::expand_environment("plain/path"), "plain/path");
}
