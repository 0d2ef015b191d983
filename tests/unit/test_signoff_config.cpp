// Sign-off configuration from the flow's lists
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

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

app::SignoffPaths aged_paths() {
    app::SignoffPaths out = paths();
    out.config = cases / "probecap_aged.toml";
    out.bound = cases / "vinv_bound.toml";
    return out;
}

app::ProjectConfig aged_config() { return app::load_config(cases / "probecap_aged.toml"); }

const std::string scenario = "aged_nmos_dominant";

// Names of the [[spec]] rows that begin with prefix
std::vector<std::string> spec_rows(const toml::table& root, const std::string& prefix) {
    std::vector<std::string> names;
    if (const toml::array* rows = root["spec"].as_array())
        for (const auto& row : *rows) {
            const std::string name = row.as_table()->get_as<std::string>("name")->get();
            if (name.rfind(prefix, 0) == 0) names.push_back(name);
        }
    return names;
}

const toml::table* spec_row(const toml::table& root, const std::string& name) {
    for (const auto& row : *root["spec"].as_array())
        if (row.as_table()->get_as<std::string>("name")->get() == name) return row.as_table();
    return nullptr;
}

// Message of what a call throws, or empty when it throws nothing
template <typename Call>
std::string thrown(Call call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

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

TEST_F(SignoffConfig, ScenarioPaths) {
    const app::SignoffPaths defaults;
    EXPECT_EQ(defaults.bound, fs::path("config/vinv_bound.toml"));
    EXPECT_EQ(defaults.committed_for("fresh"), fs::path("signoff/probecap.toml"));
    EXPECT_EQ(defaults.committed_for(scenario), fs::path("signoff/aged_nmos_dominant.toml"));
    EXPECT_EQ(defaults.fresh_for(scenario), fs::path("build/signoff-config/aged_nmos_dominant.toml"));
    EXPECT_EQ(defaults.faults_for(scenario), fs::path("signoff/faults_aged_nmos_dominant.toml"));
    EXPECT_NO_THROW(app::read_faults(defaults.faults_for(scenario)));
}

TEST_F(SignoffConfig, AgedConfigurationText) {
    std::cout << "writing the aged configuration of " << aged_paths().config << std::endl;
    const std::string text = app::aged_signoff_config_text(aged_config(), scenario, aged_paths());
    const std::string expected = read(cases / "expected_aged.toml");
    ASSERT_FALSE(expected.empty());

    // The expected file's first line says that it is a test input.
    EXPECT_EQ(text, expected.substr(expected.find('\n') + 1));
    EXPECT_NO_THROW(toml::parse(text));
}

TEST_F(SignoffConfig, FreshTextOfAgedConfigNeedsNoBound) {
    auto no_bound = aged_paths();
    no_bound.bound = cases / "no_such_bound.toml";
    const std::string text = app::signoff_config_text(aged_config(), no_bound);
    EXPECT_FALSE(contains(text, "[[bench]]"));
    EXPECT_FALSE(contains(text, "[[spec]]"));
    EXPECT_FALSE(contains(text, "unlike_kit"));
    EXPECT_FALSE(contains(text, scenario));
}

TEST_F(SignoffConfig, MissingBoundFailsByName) {
    auto missing = aged_paths();
    missing.bound = cases / "no_such_bound.toml";
    const std::string message = thrown([&] { app::aged_signoff_config_text(aged_config(), scenario, missing); });
    std::cout << "missing bound: " << message << std::endl;
    EXPECT_TRUE(contains(message, "tests/cases/signoff_config/no_such_bound.toml")) << message;
}

TEST_F(SignoffConfig, GarbledBoundFails) {
    for (const std::string name : {"vinv_bound_garbled.toml", "vinv_bound_text.toml", "vinv_bound_zero.toml",
                                   "vinv_bound_no_table.toml", "vinv_bound_no_cases.toml",
                                   "vinv_bound_missing_case.toml"}) {
        auto garbled = aged_paths();
        garbled.bound = cases / name;
        const std::string message = thrown([&] { app::aged_signoff_config_text(aged_config(), scenario, garbled); });
        std::cout << name << ": " << message << std::endl;
        EXPECT_TRUE(contains(message, name)) << name << ": " << message;
    }
    EXPECT_DOUBLE_EQ(app::read_vinv_bound(cases / "vinv_bound.toml").percent, 4.5);
}

TEST_F(SignoffConfig, HeldCellGetsSixRowsClassCellOne) {
    const toml::table root = toml::parse(app::aged_signoff_config_text(aged_config(), scenario, aged_paths()));
    const std::vector<std::string> held = {"a_inv_1_shift_error",        "a_inv_1_sign",
                                           "a_inv_1_overdrive_n_fresh",  "a_inv_1_overdrive_p_fresh",
                                           "a_inv_1_overdrive_n_aged",   "a_inv_1_overdrive_p_aged"};
    EXPECT_EQ(spec_rows(root, "a_inv_1_"), held);
    EXPECT_EQ(spec_rows(root, "b_inv_1_").size(), 6u);
    EXPECT_EQ(spec_rows(root, "a_clkinv_1_"), std::vector<std::string>{"a_clkinv_1_shift_error"});
    EXPECT_EQ(spec_rows(root, "b_clkinv_1_"), std::vector<std::string>{"b_clkinv_1_shift_error"});

    // a class case outside the range at one corner is held at the others only, with the reason
    const toml::array* rows = root["spec"].as_array();
    ASSERT_NE(rows, nullptr);
    for (const auto& node : *rows) {
        const toml::table& row = *node.as_table();
        const std::string name = row["name"].value_or(std::string());
        if (name == "b_clkinv_1_shift_error") {
            const toml::array* corners = row["corners"].as_array();
            ASSERT_NE(corners, nullptr);
            ASSERT_EQ(corners->size(), 1u);
            EXPECT_EQ((*corners)[0].value_or(std::string()), "tt_025C_1v80");
            EXPECT_NE(row["reason"].value_or(std::string()).find("ss_n40C_1v44"), std::string::npos);
            EXPECT_FALSE(row["stretch"].value_or(false));
        }
        if (name == "a_clkinv_1_shift_error") {
            EXPECT_EQ(row["corners"].as_array(), nullptr);
            EXPECT_EQ(row["min"].value_or(0.0), -4.5);
            EXPECT_EQ(row["max"].value_or(0.0), 4.5);
            EXPECT_EQ(row["figure"].value_or(std::string()), "vinv_a_clkinv_1.shift_error_pct");
        }
    }
    EXPECT_TRUE(spec_rows(root, "a_nand2_1").empty());

    // limits of each kind of row
    const toml::table* shift = spec_row(root, "b_clkinv_1_shift_error");
    ASSERT_NE(shift, nullptr);
    EXPECT_EQ(shift->get_as<std::string>("figure")->get(), "vinv_b_clkinv_1.shift_error_pct");
    EXPECT_DOUBLE_EQ((*shift)["min"].value<double>().value_or(0), -4.5);
    EXPECT_DOUBLE_EQ((*shift)["max"].value<double>().value_or(0), 4.5);
    const toml::table* sign = spec_row(root, "a_inv_1_sign");
    ASSERT_NE(sign, nullptr);
    EXPECT_EQ((*sign)["min"].value<double>(), 1.0);
    EXPECT_FALSE(sign->contains("max"));
    const toml::table* overdrive = spec_row(root, "b_inv_1_overdrive_p_aged");
    ASSERT_NE(overdrive, nullptr);
    EXPECT_EQ(overdrive->get_as<std::string>("figure")->get(), "vinv_b_inv_1.overdrive_p_aged_v");
    EXPECT_DOUBLE_EQ((*overdrive)["min"].value<double>().value_or(0), 0.1);
    EXPECT_FALSE(overdrive->contains("max"));

    // every row's figure comes from a bench of the file
    for (const auto& row : *root["spec"].as_array()) {
        const std::string figure = row.as_table()->get_as<std::string>("figure")->get();
        const std::string bench = figure.substr(0, figure.find('.'));
        bool found = false;
        for (const auto& entry : *root["bench"].as_array())
            found = found || entry.as_table()->get_as<std::string>("name")->get() == bench;
        EXPECT_TRUE(found) << figure;
    }
}

TEST_F(SignoffConfig, AddedLibraryReachesAgedCornersCellsAndNetlists) {
    app::ProjectConfig config = aged_config();
    app::LibraryConfig added = config.library("nokit_b");
    added.name = "nokit_c";
    added.short_name = "c";
    config.libraries.push_back(added);

    // Only the kit Liberty of a corner outside the limits file is read, and nokit_c has none.
    config.corners = {"tt_025C_1v80"};
    auto paths = aged_paths();
    paths.bound = cases / "vinv_bound_three.toml";
    const std::string text = app::aged_signoff_config_text(config, scenario, paths);

    EXPECT_TRUE(contains(text, "  \"build/lib/aged_nmos_dominant/nokit_b__tt_025C_1v80.lib\",\n"
                               "  \"build/lib/aged_nmos_dominant/nokit_c__tt_025C_1v80.lib\",\n]\n"));
    EXPECT_TRUE(contains(text, "  \"nokit_c__nand2_1\",\n"));
    EXPECT_TRUE(contains(text, "[[cell]]\nname = \"nokit_c__nand2_1\"\n"
                               "netlist = \"build/netlists/aged_nmos_dominant/nokit_c__{corner}/nokit_c__nand2_1.sp\"\n"));
    EXPECT_TRUE(contains(text, "[[bench]]\nname = \"vinv_c_clkinv_1\"\n"
                               "command = \"build/cmake/probecap vinv --bench --cell nokit_c__clkinv_1\"\n"
                               "cell = \"nokit_c__clkinv_1\"\n"));
    const toml::table root = toml::parse(text);
    EXPECT_EQ(spec_rows(root, "c_inv_1_").size(), 6u);
    EXPECT_EQ(spec_rows(root, "c_clkinv_1_").size(), 1u);
}

TEST_F(SignoffConfig, UnlikeKitOnlyOnOwnCorners) {
    const toml::table root = toml::parse(app::aged_signoff_config_text(aged_config(), scenario, aged_paths()));
    for (const auto& corner : *root["corner"].as_array()) {
        const std::string name = corner.as_table()->get_as<std::string>("name")->get();
        std::cout << "corner " << name << (corner.as_table()->contains("unlike_kit") ? " sets" : " leaves out")
                  << " unlike_kit" << std::endl;
        EXPECT_EQ(corner.as_table()->contains("unlike_kit"), name != "tt_025C_1v80") << name;
    }
}

TEST_F(SignoffConfig, AgedFaultsOnlyWhenTheirFileExists) {
    const std::string with = app::aged_signoff_config_text(aged_config(), scenario, aged_paths());
    EXPECT_TRUE(contains(with, "# copied from tests/cases/signoff_config/faults_aged_nmos_dominant.toml\n"));
    EXPECT_TRUE(contains(with, "fails = \"spec:a_inv_1_sign\"\n"));
    EXPECT_FALSE(contains(with, "name = \"one\""));

    auto without = aged_paths();
    without.faults = cases / "no_faults_here" / "faults.toml";
    const std::string text = app::aged_signoff_config_text(aged_config(), scenario, without);
    EXPECT_FALSE(contains(text, "[[fault]]"));
    EXPECT_FALSE(contains(text, "faults_aged_nmos_dominant"));
}

TEST_F(SignoffConfig, UncharacterisedOrFreshScenarioFails) {
    EXPECT_THROW(app::aged_signoff_config_text(aged_config(), "fresh", aged_paths()), std::runtime_error);
    EXPECT_THROW(app::aged_signoff_config_text(aged_config(), "aged_other", aged_paths()), std::runtime_error);
    EXPECT_THROW(app::aged_signoff_config_text(small_config(), scenario, aged_paths()), std::runtime_error);
}

// Extracted libraries

namespace {

app::SignoffPaths extracted_paths() {
    app::SignoffPaths out = paths();
    out.config = cases / "probecap_extracted.toml";
    return out;
}

app::ProjectConfig extracted_config() { return app::load_config(cases / "probecap_extracted.toml"); }

}  // namespace

TEST_F(SignoffConfig, ExtractedConfigurationText) {
    std::cout << "writing the extracted configuration of " << extracted_paths().config << std::endl;
    const std::string text = app::extracted_signoff_config_text(extracted_config(), "fresh_extracted", extracted_paths());
    const std::string expected = read(cases / "expected_extracted.toml");
    ASSERT_FALSE(expected.empty());

    // The expected file's first line says that it is a test input.
    EXPECT_EQ(text, expected.substr(expected.find('\n') + 1));
    EXPECT_NO_THROW(toml::parse(text));
    EXPECT_EQ(text.rfind("# Generated by probecap signoff-config from ", 0), 0u);
}

TEST_F(SignoffConfig, ExtractedPaths) {
    const app::SignoffPaths defaults;
    EXPECT_EQ(defaults.extracted_committed(), fs::path("signoff/probecap_extracted.toml"));
    EXPECT_EQ(defaults.extracted_fresh(), fs::path("build/signoff-config/probecap_extracted.toml"));
}

TEST_F(SignoffConfig, EveryCellOfEveryLibraryFromItsExtractedNetlist) {
    app::ProjectConfig config = extracted_config();
    config.cells.push_back("buf_1");
    const toml::table root = toml::parse(app::extracted_signoff_config_text(config, "fresh_extracted", extracted_paths()));

    // one [[cell]] a cell and library, with extracted and nothing else
    const toml::array* cells = root["cell"].as_array();
    ASSERT_NE(cells, nullptr);
    std::vector<std::string> names;
    for (const auto& node : *cells) {
        const toml::table& cell = *node.as_table();
        const std::string name = cell["name"].value_or(std::string());
        const std::string library = name.substr(0, name.find("__"));
        names.push_back(name);
        EXPECT_EQ(cell.size(), 2u) << name;
        EXPECT_EQ(cell["extracted"].value_or(std::string()),
                  "build/netlists/extracted/" + library + "/" + name + ".sp");
    }
    EXPECT_EQ(names, (std::vector<std::string>{"nokit_a__inv_1", "nokit_a__nand2_1", "nokit_a__buf_1", "nokit_b__inv_1",
                                               "nokit_b__nand2_1", "nokit_b__buf_1"}));
    EXPECT_EQ(root["library"]["cells"].as_array()->size(), 6u);

    // corners read the extracted libraries only
    for (const auto& corner : *root["corner"].as_array())
        for (const auto& lib : *(*corner.as_table())["lib"].as_array())
            EXPECT_EQ(lib.value_or(std::string()).rfind("build/lib/fresh_extracted/", 0), 0u);
    EXPECT_FALSE(root.contains("fault"));
}

TEST_F(SignoffConfig, ExtractedTextOnlyForTheExtractedScenario) {
    std::cout << "extracted configuration of fresh, of another scenario and without the table" << std::endl;
    EXPECT_THROW(app::extracted_signoff_config_text(extracted_config(), "fresh", extracted_paths()), std::runtime_error);
    EXPECT_THROW(app::extracted_signoff_config_text(extracted_config(), "aged_nmos_dominant", extracted_paths()),
                 std::runtime_error);
    EXPECT_THROW(app::extracted_signoff_config_text(small_config(), "fresh_extracted", extracted_paths()),
                 std::runtime_error);

    // listed in [extracted] but not characterised
    app::ProjectConfig unlisted = extracted_config();
    unlisted.scenarios = {"fresh"};
    EXPECT_THROW(app::extracted_signoff_config_text(unlisted, "fresh_extracted", extracted_paths()),
                 std::runtime_error);

    // the aged writer refuses it, and the fresh text does not name it
    EXPECT_THROW(app::aged_signoff_config_text(extracted_config(), "fresh_extracted", extracted_paths()),
                 std::runtime_error);
    const std::string fresh = app::signoff_config_text(extracted_config(), extracted_paths());
    EXPECT_FALSE(contains(fresh, "fresh_extracted"));
    EXPECT_FALSE(contains(fresh, "extracted = "));
}

TEST_F(SignoffConfig, MissingLimitsFailsForExtracted) {
    auto missing = extracted_paths();
    missing.limits = cases / "no_such_limits.toml";
    EXPECT_THROW(app::extracted_signoff_config_text(extracted_config(), "fresh_extracted", missing),
                 std::runtime_error);
}

// A corner of vinv.outside_range_corners: the held rows hold at the other corners, the range row
// alone at the listed one, and the fault's sign row stays.
TEST_F(SignoffConfig, ListedCornerHoldsHeldRowsElsewhere) {
    auto listed_paths = aged_paths();
    listed_paths.config = cases / "probecap_aged_outside.toml";
    const app::ProjectConfig config = app::load_config(listed_paths.config);
    const std::string text = app::aged_signoff_config_text(config, scenario, listed_paths);
    std::cout << "writing the aged configuration of " << listed_paths.config << std::endl;
    const toml::table root = toml::parse(text);

    const auto corners_of = [](const toml::table& row) {
        std::vector<std::string> names;
        if (const toml::array* corners = row["corners"].as_array())
            for (const auto& corner : *corners) names.push_back(corner.value_or(std::string()));
        return names;
    };
    const std::vector<std::string> tt = {"tt_025C_1v80"};
    const std::vector<std::string> ss = {"ss_n40C_1v44"};
    for (const std::string library : {"a", "b"}) {
        const std::string prefix = library + "_inv_1_";
        EXPECT_EQ(spec_rows(root, prefix),
                  (std::vector<std::string>{prefix + "shift_error", prefix + "sign", prefix + "overdrive_n_fresh",
                                            prefix + "overdrive_p_fresh", prefix + "overdrive_n_aged",
                                            prefix + "overdrive_p_aged", prefix + "range"}));

        // every check of the held cell, at tt only, with a reason that names ss and the range row
        for (const auto& name : spec_rows(root, prefix)) {
            if (name == prefix + "range") continue;
            const toml::table* row = spec_row(root, name);
            ASSERT_NE(row, nullptr);
            EXPECT_EQ(corners_of(*row), tt) << name;
            const std::string reason = (*row)["reason"].value_or(std::string());
            EXPECT_TRUE(contains(reason, "outside the relation's range at ss_n40C_1v44")) << name << ": " << reason;
            EXPECT_TRUE(contains(reason, prefix + "range stands in signoff/pending")) << name << ": " << reason;
            EXPECT_FALSE((*row)["stretch"].value_or(false)) << name;
        }
        const toml::table* shift = spec_row(root, prefix + "shift_error");
        ASSERT_NE(shift, nullptr);
        EXPECT_DOUBLE_EQ((*shift)["min"].value<double>().value_or(0), -4.5);
        EXPECT_DOUBLE_EQ((*shift)["max"].value<double>().value_or(0), 4.5);

        // the range row holds the least overdrive at ss alone, and gates
        const toml::table* range = spec_row(root, prefix + "range");
        ASSERT_NE(range, nullptr);
        EXPECT_EQ((*range)["figure"].value_or(std::string()), "vinv_" + library + "_inv_1.overdrive_least_v");
        EXPECT_DOUBLE_EQ((*range)["min"].value<double>().value_or(0), 0.1);
        EXPECT_FALSE(range->contains("max"));
        EXPECT_EQ(corners_of(*range), ss);
        EXPECT_FALSE(range->contains("stretch"));
        EXPECT_FALSE((*range)["reason"].value_or(std::string()).empty());
    }

    // the class rows follow the bound file as before, and the fault still names the sign row
    EXPECT_EQ(corners_of(*spec_row(root, "b_clkinv_1_shift_error")), tt);
    EXPECT_TRUE(corners_of(*spec_row(root, "a_clkinv_1_shift_error")).empty());
    EXPECT_TRUE(contains(text, "fails = \"spec:a_inv_1_sign\"\n"));

    // without the list, no range row and no corners on the held rows
    const toml::table plain = toml::parse(app::aged_signoff_config_text(aged_config(), scenario, aged_paths()));
    EXPECT_EQ(spec_row(plain, "a_inv_1_range"), nullptr);
    EXPECT_TRUE(corners_of(*spec_row(plain, "a_inv_1_sign")).empty());
}
