// Aged libraries
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "app/ageing.h"
#include "app/commands.h"
#include "check/liberty.h"
#include "kit/corner.h"
#include "kit/liberty_reader.h"
#include "liberty/writer.h"
#include "fixtures.h"
#include "paths.h"

using namespace probecap;
using test::source_path;
using test::hd_tt_record;

namespace fs = std::filesystem;

namespace {

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string thrown_message(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// Scratch project with the hd inv_2 configuration of tests/cases/ageing, both scenarios listed
struct Scratch {
    fs::path root;
    app::CommonOptions options;

    explicit Scratch(const std::string& name) {
        root = fs::temp_directory_path() / ("probecap-aged-" + name + "-" + std::to_string(::getpid()));
        fs::remove_all(root);
        fs::create_directories(root / "config");
        fs::create_directories(root / "scenarios");
        std::string config = app::read_file(source_path("tests/cases/ageing/probecap.toml"));
        const std::string listed = "scenarios = [\"fresh\"]";
        const std::size_t at = config.find(listed);
        if (at == std::string::npos) throw std::runtime_error("tests/cases/ageing/probecap.toml has no " + listed);
        config.replace(at, listed.size(), "scenarios = [\"fresh\", \"aged_nmos_dominant\"]");
        std::ofstream(root / "config/probecap.toml") << config;
        fs::copy_file(source_path("config/spec.toml"), root / "config/spec.toml");
        fs::copy_file(source_path("config/cells.toml"), root / "config/cells.toml");
        for (const std::string scenario : {"scenarios/aged_nmos_dominant.toml", "tests/cases/scenarios/hot_stress.toml"})
            fs::copy_file(source_path(scenario), root / "scenarios" / fs::path(scenario).filename());
        options.config = root / "config/probecap.toml";
        options.build = root / "build";
    }
    ~Scratch() { fs::remove_all(root); }
};

}  // namespace

// Netlist of each scenario

TEST(AgedLibrary, AgedScenarioReadsTheAgedNetlist) {
    std::cout << "aged library: netlist file of fresh and of an aged scenario" << std::endl;
    app::CommonOptions options;
    options.build = fs::temp_directory_path() / ("probecap-aged-netlist-" + std::to_string(::getpid()));
    fs::remove_all(options.build);
    const std::string cell = "sky130_fd_sc_hd__inv_2";
    app::ProjectConfig config;
    config.scenarios = {"fresh", "aged_case"};
    config.ageing = app::AgeingSettings{};
    config.ageing->scenarios = {"aged_case"};

    EXPECT_EQ(app::characterised_netlist_file(options, config, "fresh", "sky130_fd_sc_hd", "tt_025C_1v80", cell),
              app::netlist_file(options, "sky130_fd_sc_hd", cell));

    // missing, then written
    const fs::path aged = app::aged_netlist_file(options, "aged_case", "sky130_fd_sc_hd", "tt_025C_1v80", cell);
    const std::string message = thrown_message(
        [&] { app::characterised_netlist_file(options, config, "aged_case", "sky130_fd_sc_hd", "tt_025C_1v80", cell); });
    EXPECT_TRUE(holds(message, aged.string())) << message;
    EXPECT_TRUE(holds(message, "probecap age --scenario aged_case")) << message;
    fs::create_directories(aged.parent_path());
    std::ofstream(aged) << ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n";
    EXPECT_EQ(app::characterised_netlist_file(options, config, "aged_case", "sky130_fd_sc_hd", "tt_025C_1v80", cell),
              aged);

    // each corner has its own
    EXPECT_THROW(
        app::characterised_netlist_file(options, config, "aged_case", "sky130_fd_sc_hd", "ff_100C_1v95", cell),
        std::runtime_error);
    fs::remove_all(options.build);
}

TEST(AgedLibrary, CharacteriseRefusesAnAgedScenarioWithoutItsNetlists) {
    std::cout << "aged library: probecap characterise before probecap age" << std::endl;
    const Scratch scratch("refuse");
    ASSERT_EQ(app::run_prepare(scratch.options), 0);

    const fs::path first = app::aged_netlist_file(scratch.options, "aged_nmos_dominant", "sky130_fd_sc_hd",
                                                  "tt_025C_1v80", "sky130_fd_sc_hd__inv_2");
    const std::string message =
        thrown_message([&] { app::run_characterise(scratch.options, "aged_nmos_dominant", {}); });
    std::cout << message << std::endl;
    EXPECT_TRUE(holds(message, first.string())) << message;
    EXPECT_TRUE(holds(message, "run probecap age --scenario aged_nmos_dominant (make age)")) << message;
    EXPECT_FALSE(fs::exists(scratch.options.build / "cells/aged_nmos_dominant"));

    // a scenario outside the list is refused too
    const std::string unlisted = thrown_message([&] { app::run_characterise(scratch.options, "hot_stress", {}); });
    EXPECT_TRUE(holds(unlisted, "scenario hot_stress is not in scenarios")) << unlisted;
}

// Name and comment

TEST(AgedLibrary, FreshNameAndCommentStayAsTheyWere) {
    const std::string text = liberty::write_header(hd_tt_record(), "fresh", "generated by a test");
    EXPECT_EQ(text.rfind("/* generated by a test */\nlibrary (\"sky130_fd_sc_hd__tt_025C_1v80__probecap\") {\n", 0), 0u)
        << text.substr(0, 200);
}

TEST(AgedLibrary, NameAndCommentCarryTheScenario) {
    std::cout << "aged library: header of aged_nmos_dominant at tt" << std::endl;
    const std::vector<std::string> comment = app::aged_library_comment(
        source_path("scenarios/aged_nmos_dominant.toml"), source_path("config/spec.toml"), "tt_025C_1v80", 25);
    const std::string text = liberty::write_header(hd_tt_record(), "aged_nmos_dominant", "generated by a test", comment);

    EXPECT_EQ(liberty::library_name(hd_tt_record(), "aged_nmos_dominant"),
              "sky130_fd_sc_hd__tt_025C_1v80__aged_nmos_dominant");
    EXPECT_TRUE(holds(text, " * Scenario aged_nmos_dominant (scenario, not a prediction for sky130)\n")) << text;
    EXPECT_TRUE(holds(text, " * nmos: |Vth| +6 % of fresh, mobility -35 %, from Modeling of the degradation"));
    EXPECT_FALSE(holds(text, "Extrapolated")) << text;

    // both readers take the comment and the name
    const kit::LibertyGroup group = kit::parse_liberty(text + "}\n", "aged header");
    EXPECT_EQ(group.name(), "sky130_fd_sc_hd__tt_025C_1v80__aged_nmos_dominant");
    EXPECT_DOUBLE_EQ(*group.number("slew_derate_from_library"), 1.0);
    const check::liberty::Group checked = check::liberty::parse(text + "}\n", "aged header");
    EXPECT_EQ(checked.name(), "sky130_fd_sc_hd__tt_025C_1v80__aged_nmos_dominant");
}

TEST(AgedLibrary, StressAt130CarriesItsExtrapolationNote) {
    std::cout << "aged library: hot_stress with an NMOS stress temperature of 130 C" << std::endl;
    const std::vector<std::string> comment = app::aged_library_comment(
        source_path("tests/cases/scenarios/hot_stress.toml"), source_path("config/spec.toml"), "tt_025C_1v80", 25);
    const std::string text = liberty::write_header(hd_tt_record(), "hot_stress", "generated by a test", comment);
    EXPECT_TRUE(holds(text, "library (\"sky130_fd_sc_hd__tt_025C_1v80__hot_stress\")"));
    EXPECT_TRUE(holds(text, " * Scenario hot_stress (test case, not a prediction for sky130)\n")) << text;
    EXPECT_TRUE(holds(text, " * Extrapolated: The nmos stress temperature of 130 C lies outside -40 to 125 C and its "
                            "power-law shift is extrapolated.\n"))
        << text;
    EXPECT_EQ(kit::parse_liberty(text + "}\n", "hot header").name(), "sky130_fd_sc_hd__tt_025C_1v80__hot_stress");

    // a corner at 126 C adds its own note, one at 125 C does not
    const auto hot_corner = app::aged_library_comment(source_path("scenarios/aged_nmos_dominant.toml"),
                                                      source_path("config/spec.toml"), "ff_126C_1v95", 126);
    ASSERT_FALSE(hot_corner.empty());
    EXPECT_EQ(hot_corner.back(),
              "Extrapolated: Corner ff_126C_1v95 at 126 C lies outside -40 to 125 C and its aged figures are extrapolated.");
    const auto edge_corner = app::aged_library_comment(source_path("scenarios/aged_nmos_dominant.toml"),
                                                       source_path("config/spec.toml"), "ff_125C_1v95", 125);
    for (const auto& line : edge_corner) EXPECT_FALSE(holds(line, "Extrapolated")) << line;
}

TEST(AgedLibrary, MissingScenarioOrCommentBreakFails) {
    EXPECT_THROW(app::aged_library_comment(source_path("tests/cases/scenarios/no_such.toml"),
                                           source_path("config/spec.toml"), "tt_025C_1v80", 25),
                 std::exception);
    EXPECT_THROW(liberty::write_header(hd_tt_record(), "aged_case", "note", {"closes */ early"}), std::invalid_argument);
    EXPECT_THROW(liberty::write_header(hd_tt_record(), "aged_case", "note", {"two\nlines"}), std::invalid_argument);
}

// probecap header on a prepared corner record
TEST(AgedLibrary, HeaderCommandWritesTheAgedHeader) {
    std::cout << "aged library: probecap header --scenario hot_stress" << std::endl;
    const Scratch scratch("header");
    app::write_file_atomic(app::corner_file(scratch.options, "sky130_fd_sc_hd", "tt_025C_1v80"),
                           nlohmann::json{{"record", kit::to_json(hd_tt_record())}}.dump(1) + "\n");
    const fs::path output = scratch.root / "header.lib";
    ASSERT_EQ(app::run_header(scratch.options, "hot_stress", "sky130_fd_sc_hd", "tt_025C_1v80", output), 0);
    const std::string text = app::read_file(output);
    EXPECT_TRUE(holds(text, "on the aged netlists of probecap age --scenario hot_stress.\n")) << text.substr(0, 400);
    EXPECT_TRUE(holds(text, " * Extrapolated: The nmos stress temperature of 130 C")) << text.substr(0, 800);
    EXPECT_TRUE(holds(text, "library (\"sky130_fd_sc_hd__tt_025C_1v80__hot_stress\")"));

    // the fresh header names no scenario
    ASSERT_EQ(app::run_header(scratch.options, "fresh", "sky130_fd_sc_hd", "tt_025C_1v80", output), 0);
    const std::string fresh = app::read_file(output);
    EXPECT_FALSE(holds(fresh, "Scenario")) << fresh.substr(0, 400);
    EXPECT_TRUE(holds(fresh, "library (\"sky130_fd_sc_hd__tt_025C_1v80__probecap\")"));

    // an aged header without its scenario file fails
    fs::remove(scratch.root / "scenarios/hot_stress.toml");
    EXPECT_THROW(app::run_header(scratch.options, "hot_stress", "sky130_fd_sc_hd", "tt_025C_1v80", output),
                 std::exception);
}
