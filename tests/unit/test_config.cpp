// Flow configuration
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "app/config.h"

namespace fs = std::filesystem;
using namespace probecap;

namespace {

const fs::path source_dir = PROBECAP_SOURCE_DIR;

// words of a "NAME := a b c" line of the Makefile
std::vector<std::string> makefile_list(const std::string& name) {
    std::ifstream in(source_dir / "Makefile");
    std::string line;
    while (std::getline(in, line)) {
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

TEST(Config, MakefileListsMatchConfiguration) {
    const auto config = app::load_config(source_dir / "config/probecap.toml");
    std::vector<std::string> libraries;
    for (const auto& library : config.libraries) libraries.push_back(library.name);
    EXPECT_EQ(makefile_list("LIBRARIES"), libraries);
    EXPECT_EQ(makefile_list("CORNERS"), config.corners);
    EXPECT_EQ(makefile_list("SCENARIOS"), config.scenarios);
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
