// Sign-off configuration from the flow's lists
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include <toml++/toml.hpp>

#include "app/config.h"
#include "app/signoff_config.h"

namespace fs = std::filesystem;
using namespace probecap;

namespace {

const fs::path cases = "tests/cases/signoff_config";

std::string read(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

app::SignoffPaths paths() {
    app::SignoffPaths out;
    out.config = cases / "probecap.toml";
    out.limits = cases / "limits.toml";
    out.faults = cases / "faults.toml";
    return out;
}

app::ProjectConfig small_config() { return app::load_config(cases / "probecap.toml"); }

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

// The tests name their cases relative to the project's root, as the written paths are.
class SignoffConfig : public ::testing::Test {
protected:
    void SetUp() override { fs::current_path(PROBECAP_SOURCE_DIR); }
};

TEST_F(SignoffConfig, SmallConfigurationText) {
    std::cout << "writing the configuration of " << paths().config << std::endl;
    const std::string text = app::signoff_config_text(small_config(), paths());
    EXPECT_EQ(text, read(cases / "expected.toml"));
    EXPECT_NO_THROW(toml::parse(text));
}

TEST_F(SignoffConfig, CornerOutsideLimitsGetsKitConditions) {
    const std::string text = app::signoff_config_text(small_config(), paths());
    EXPECT_TRUE(contains(text, "name = \"ss_n40C_1v44\"\nprocess = \"ss\"\nvdd = 1.44\ntemp = -40\n"));
    EXPECT_TRUE(contains(text, "[[corner]]\nname = \"tt_025C_1v80\"\nlib = ["));
    EXPECT_FALSE(contains(text, "process = \"tt\""));
}

TEST_F(SignoffConfig, AddedCellReachesLibraryAndNetlists) {
    app::ProjectConfig config = small_config();
    config.cells.push_back("buf_1");
    const std::string text = app::signoff_config_text(config, paths());
    EXPECT_TRUE(contains(text, "  \"nokit_a__buf_1\",\n"));
    EXPECT_TRUE(contains(text, "  \"nokit_b__buf_1\",\n"));
    EXPECT_TRUE(contains(text, "[[cell]]\nname = \"nokit_b__buf_1\"\nnetlist = \"build/netlists/nokit_b/nokit_b__buf_1.sp\"\n"));
    EXPECT_FALSE(contains(text, "name = \"nokit_a__buf_1\""));
}

TEST_F(SignoffConfig, AddedCornerReachesCorners) {
    app::ProjectConfig config = small_config();
    config.corners = {"tt_025C_1v80"};
    EXPECT_FALSE(contains(app::signoff_config_text(config, paths()), "ss_n40C_1v44"));
    config.corners.push_back("ss_n40C_1v44");
    EXPECT_TRUE(contains(app::signoff_config_text(config, paths()), "\"build/lib/fresh/nokit_b__ss_n40C_1v44.lib\""));
}

TEST_F(SignoffConfig, UnknownCornerCodeFails) {
    app::ProjectConfig config = small_config();
    config.corners.push_back("xx_025C_1v80");
    EXPECT_THROW(app::signoff_config_text(config, paths()), std::invalid_argument);
}

TEST_F(SignoffConfig, MissingKitLibertyFails) {
    app::ProjectConfig config = small_config();
    config.corners.push_back("ff_100C_1v95");
    EXPECT_ANY_THROW(app::signoff_config_text(config, paths()));
}

TEST_F(SignoffConfig, LibrariesDisagreeingOnSupplyFail) {
    app::ProjectConfig config = small_config();
    config.corners.push_back("ss_n40C_1v60");
    try {
        app::signoff_config_text(config, paths());
        FAIL() << "a corner with two supplies was written";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "nokit_a gives 1.6 V")) << error.what();
        EXPECT_TRUE(contains(error.what(), "nokit_b 1.62 V")) << error.what();
    }
}

TEST_F(SignoffConfig, GarbledFaultsFail) {
    auto garbled = paths();
    garbled.faults = cases / "faults_garbled.toml";
    EXPECT_THROW(app::signoff_config_text(small_config(), garbled), std::runtime_error);
}

TEST_F(SignoffConfig, FaultsWithAnotherTableFail) {
    auto other = paths();
    other.faults = cases / "faults_other_table.toml";
    try {
        app::signoff_config_text(small_config(), other);
        FAIL() << "a faults file with a [[corner]] was copied";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "'corner'")) << error.what();
    }
}

TEST_F(SignoffConfig, MissingFaultsOrLimitsFail) {
    auto missing = paths();
    missing.faults = cases / "no_such_faults.toml";
    EXPECT_THROW(app::signoff_config_text(small_config(), missing), std::runtime_error);
    missing = paths();
    missing.limits = cases / "no_such_limits.toml";
    EXPECT_THROW(app::signoff_config_text(small_config(), missing), std::runtime_error);
}

TEST_F(SignoffConfig, FaultsWithoutFaultFail) {
    EXPECT_THROW(app::read_faults(cases / "faults_empty.toml"), std::runtime_error);
    EXPECT_NO_THROW(app::read_faults("signoff/faults.toml"));
}
