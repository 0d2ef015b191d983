// Direct check on aged netlists
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "app/ageing.h"
#include "app/commands.h"
#include "app/config.h"
#include "check/common.h"
#include "check/conditions.h"
#include "check/deck.h"
#include "check/direct.h"
#include "check/header.h"
#include "check/measures.h"
#include "fixtures.h"
#include "paths.h"
#include "spice/runner.h"

using namespace probecap::check;
using probecap::app::ScenarioKind;
using probecap::test::source_path;
using probecap::test::nokit_header;

namespace fs = std::filesystem;

namespace {

CellConditions nand2_conditions() {
    return parse_conditions("[nand2_1]\nA = [{ B = 1 }]\nB = [{ A = 1 }]\n", "nand2.toml").at("nand2_1");
}

DirectDeck aged_nand2_deck(const CellNetlist& netlist) {
    return build_direct_deck(probecap::app::read_file(source_path("check/direct_charge.sp.in")), netlist,
                             "nokit__nand2_1", nand2_conditions(), nokit_header(),
                             model_section_lines(source_path("tests/cases/models_small.lib"), "tt"));
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::string thrown_message(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(DirectAged, SubcircuitWithItsNestedDevices) {
    std::cout << "direct: aged nand2 subcircuit from tests/cases/direct/aged_nand2.sp" << std::endl;
    const CellNetlist netlist = aged_netlist(source_path("tests/cases/direct/aged_nand2.sp"), "nokit__nand2_1");

    // ports across the continuation line, text from .subckt to the cell's own .ends
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(netlist.text.rfind(".subckt nokit__nand2_1 A B VGND VNB\n+ VPB VPWR Y\n", 0), 0u) << netlist.text;
    EXPECT_TRUE(holds(netlist.text, ".ends sky130_fd_pr__pfet_01v8_hvt_aged\nX0 n1 A VGND VNB"));
    EXPECT_EQ(netlist.text.substr(netlist.text.size() - 7), "\n.ends\n");
    EXPECT_FALSE(holds(netlist.text, "nokit__inv_1"));
    EXPECT_FALSE(holds(netlist.text, "* Aged netlist"));
}

TEST(DirectAged, DeckInlinesTheAgedSubcircuit) {
    std::cout << "direct: aged nand2 deck" << std::endl;
    const fs::path file = source_path("tests/cases/direct/aged_nand2.sp");
    const DirectDeck deck = aged_nand2_deck(aged_netlist(file, "nokit__nand2_1"));

    // the aged devices are in the deck itself, and no path of the file is
    EXPECT_TRUE(holds(deck.body, ".subckt  sky130_fd_pr__nfet_01v8_aged  d g s b  mult=1 dvth=0 u0_ratio=1\n"));
    EXPECT_TRUE(holds(deck.body, "X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_aged w=0.65 l=0.15 dvth=0.03 u0_ratio=0.65\n"));
    EXPECT_TRUE(holds(deck.body, "xc0 c0_a vpwr vgnd vnb vpb vpwr c0_y nokit__nand2_1\n"));
    EXPECT_FALSE(holds(deck.body, file.string()));
    EXPECT_FALSE(holds(deck.body, ".include \"" + source_path("tests/cases/direct").string()));

    // ngspice takes the nested devices, and both edges of both pins give a capacitance
    probecap::spice::Job job;
    job.label = "direct aged nand2";
    job.key = "direct-aged-nand2";
    job.body = deck.body;
    const fs::path folder = fs::temp_directory_path() / ("probecap-direct-aged-" + std::to_string(::getpid()));
    const auto result = probecap::spice::run_job(job, folder, probecap::spice::RunSettings{});
    fs::remove_all(folder);
    ASSERT_TRUE(result.ok) << (result.errors.empty() ? result.log : result.errors.front());
    const auto values = direct_values(result.log, deck);
    ASSERT_EQ(values.size(), 2u);
    for (const auto& value : values) {
        std::cout << "aged nand2: rise " << value.rise << " fF, fall " << value.fall << " fF" << std::endl;
        EXPECT_GT(value.rise, 0.1);
        EXPECT_GT(value.fall, 0.1);
        EXPECT_LT(value.rise, 10.0);
        EXPECT_LT(value.fall, 10.0);
    }
}

TEST(DirectAged, MissingOrBrokenAgedNetlistFails) {
    std::cout << "direct: aged netlist missing, without the cell, or never closed" << std::endl;
    const fs::path cases = source_path("tests/cases/direct");

    std::string message = thrown_message([&] { aged_netlist(cases / "no_such_aged.sp", "nokit__nand2_1"); });
    EXPECT_TRUE(holds(message, (cases / "no_such_aged.sp").string())) << message;
    EXPECT_TRUE(holds(message, "probecap age")) << message;

    message = thrown_message([&] { aged_netlist(cases / "aged_nand2.sp", "nokit__nor2_1"); });
    EXPECT_TRUE(holds(message, "has no subcircuit nokit__nor2_1")) << message;

    message = thrown_message([&] { aged_netlist(cases / "aged_unclosed.sp", "nokit__nand2_1"); });
    EXPECT_TRUE(holds(message, "has no closing .ends")) << message;
}

// The check takes an aged scenario's cells from build/netlists/SCENARIO/LIB__CORNER, never
// from the kit, and refuses to run without them.
TEST(DirectAged, AgedScenarioReadsTheAgedNetlistFile) {
    std::cout << "direct: netlist of an aged scenario from the build folder" << std::endl;
    probecap::app::CommonOptions options;
    options.build = fs::temp_directory_path() / ("probecap-direct-aged-build-" + std::to_string(::getpid()));
    fs::remove_all(options.build);
    probecap::app::LibraryConfig library;
    library.name = "nokit";
    library.netlist = source_path("tests/cases/direct/no_such_kit.spice").string();
    library.netlist_format = "spice";

    const fs::path aged =
        probecap::app::aged_netlist_file(options, "aged_case", "nokit", "tt_025C_1v80", "nokit__nand2_1");
    const std::string message = thrown_message(
        [&] { direct_netlist(options, library, ScenarioKind::aged, "aged_case", "tt_025C_1v80", "nokit__nand2_1"); });
    EXPECT_TRUE(holds(message, aged.string())) << message;

    fs::create_directories(aged.parent_path());
    fs::copy_file(source_path("tests/cases/direct/aged_nand2.sp"), aged);
    const CellNetlist netlist =
        direct_netlist(options, library, ScenarioKind::aged, "aged_case", "tt_025C_1v80", "nokit__nand2_1");
    EXPECT_TRUE(holds(netlist.text, "sky130_fd_pr__nfet_01v8_aged"));
    EXPECT_EQ(netlist.ports.size(), 7u);

    // the other corner has no aged netlist, and fresh reads the kit file
    EXPECT_THROW(
        direct_netlist(options, library, ScenarioKind::aged, "aged_case", "ff_100C_1v95", "nokit__nand2_1"),
        CheckError);
    EXPECT_THROW(direct_netlist(options, library, ScenarioKind::fresh, "fresh", "tt_025C_1v80", "nokit__nand2_1"),
                 std::exception);
    fs::remove_all(options.build);
}
