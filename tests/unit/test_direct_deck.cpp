// Direct check deck tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "app/commands.h"
#include "paths.h"
#include "check/common.h"
#include "check/conditions.h"
#include "check/deck.h"
#include "check/header.h"
#include "check/measures.h"
#include "fixtures.h"
#include "spice/runner.h"

using namespace probecap::check;
using probecap::test::source_path;
using probecap::test::kit_path;
using probecap::test::nokit_header;

namespace fs = std::filesystem;

namespace {

std::string template_text() {
    return probecap::app::read_file(source_path("check/direct_charge.sp.in"));
}

ModelSection small_models() {
    return model_section_lines(source_path("tests/cases/models_small.lib"), "tt");
}

CellConditions nand2_conditions() {
    return parse_conditions("[nand2_1]\nA = [{ B = 1 }]\nB = [{ A = 1 }]\n", "nand2.toml").at("nand2_1");
}

bool holds(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

}  // namespace

// Models and template

TEST(DirectModels, SectionLinesWithAbsoluteIncludes) {
    std::cout << "direct: model section lines" << std::endl;
    const ModelSection tt = small_models();
    const fs::path folder = source_path("tests/cases");
    EXPECT_EQ(tt.section, "tt");
    EXPECT_EQ(tt.lines, ".param probecap_section = 1\n.include \"" +
                            (folder / "devices_small.spice").lexically_normal().string() + "\"\n");
    EXPECT_EQ(model_section_lines(folder / "models_small.lib", "ff").lines, ".param probecap_other = 2\n");

    EXPECT_THROW(model_section_lines(folder / "models_small.lib", "ss"), CheckError);
    EXPECT_THROW(model_section_lines(folder / "absent.lib", "tt"), CheckError);
}

TEST(DirectModels, CombinedKitLibraryHasNoNestedCall) {
    const fs::path combined = kit_path("sky130A/libs.tech/combined/sky130.lib.spice");
    for (const std::string section : {"tt", "ff"}) {
        const ModelSection models = model_section_lines(combined, section);
        EXPECT_TRUE(holds(models.lines, ".include \"" + (combined.parent_path() / "corners" / section).string() +
                                            ".spice\"\n"))
            << section;
        EXPECT_FALSE(holds(models.lines, ".lib")) << section;
    }
}

TEST(DirectModels, TemplateExpansion) {
    EXPECT_EQ(expand("a {{X}} b {{Y}}", {{"X", "1"}, {"Y", "{{X}}"}}), "a 1 b {{X}}");
    EXPECT_THROW(expand("a {{X}} b {{Z}}", {{"X", "1"}}), CheckError);
    EXPECT_THROW(expand("a {{X}}", {{"X", "1"}, {"Y", "2"}}), CheckError);
    EXPECT_THROW(expand("a {{X", {{"X", "1"}}), CheckError);
}

// Decks

TEST(DirectDeck, EachEdgeFromItsOwnDcPoint) {
    std::cout << "direct: nand2 deck with DC starts" << std::endl;
    const CellNetlist netlist{".subckt nokit__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n",
                              {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}};
    const DirectDeck deck =
        build_direct_deck(template_text(), netlist, "nokit__nand2_1", nand2_conditions(), nokit_header(), small_models());

    // two instances per condition, the rising one first
    ASSERT_EQ(deck.conditions.size(), 2u);
    ASSERT_EQ(deck.instances.size(), 4u);
    EXPECT_TRUE(deck.instances[0].rise && !deck.instances[0].fall);
    EXPECT_TRUE(deck.instances[1].fall && !deck.instances[1].rise);
    EXPECT_EQ(deck.instances[3].condition, 1u);
    EXPECT_TRUE(deck.probes.empty());
    EXPECT_DOUBLE_EQ(deck.supply, 1.8);

    // the rising source starts at 0 V, the falling one at VDD, both ramps at 0.2 ns
    EXPECT_TRUE(holds(deck.body, "* A B=1, rise from DC\nvc0 c0_a 0 pwl(0 0 2e-10 0 3.5e-10 1.8 1.425e-09 1.8)\n"));
    EXPECT_TRUE(holds(deck.body, "* A B=1, fall from DC\nvc1 c1_a 0 pwl(0 1.8 2e-10 1.8 4.25e-10 0 1.425e-09 0)\n"));
    EXPECT_TRUE(holds(deck.body, "xc0 c0_a vpwr vgnd vnb vpb vpwr c0_y nokit__nand2_1\n"));
    EXPECT_TRUE(holds(deck.body, "xc3 vpwr c3_b vgnd vnb vpb vpwr c3_y nokit__nand2_1\n"));

    // each instance measures its own edge only
    EXPECT_TRUE(holds(deck.body, "meas tran c0_rise_t1 when v(c0_a)=0.36 rise=1\n"));
    EXPECT_TRUE(holds(deck.body, "meas tran c0_rise_t2 when v(c0_a)=1.44 rise=1\n"));
    EXPECT_TRUE(holds(deck.body, "meas tran c3_fall_t1 when v(c3_b)=1.26 fall=1\n"));
    EXPECT_TRUE(holds(deck.body, "meas tran c3_fall_q integ i(vc3) from=$&c3_fall_t1 to=$&c3_fall_t2\n"));
    EXPECT_FALSE(holds(deck.body, "c0_fall"));
    EXPECT_FALSE(holds(deck.body, "c1_rise"));
    EXPECT_FALSE(holds(deck.body, " uic"));

    EXPECT_TRUE(holds(deck.body, "tran 1.5e-12 1.425e-09 0 1.5e-12\n"));
    EXPECT_TRUE(holds(deck.body, ".option scale=1e-6\n"));
    EXPECT_TRUE(holds(deck.body, ".param probecap_section = 1\n"));
    EXPECT_TRUE(holds(deck.body, ".temp 25\n"));

    // A port of the conditions that the netlist lacks
    const CellNetlist short_ports{"", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}};
    EXPECT_THROW(
        build_direct_deck(template_text(), short_ports, "nokit__nand2_1", nand2_conditions(), nokit_header(), small_models()),
        CheckError);

    // Models of another section than the corner's
    const ModelSection ff = model_section_lines(source_path("tests/cases/models_small.lib"), "ff");
    EXPECT_THROW(build_direct_deck(template_text(), netlist, "nokit__nand2_1", nand2_conditions(), nokit_header(), ff),
                 CheckError);
}

TEST(DirectDeck, FlopKeepsOneInstanceAndProbesQ) {
    std::cout << "direct: dfrtp_1 deck with release, pulse and Q probes" << std::endl;
    const CellNetlist netlist{"", {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}};
    const auto cells = read_conditions(source_path("check/conditions.toml"));
    const DirectDeck deck = build_direct_deck(template_text(), netlist, "sky130_fd_sc_hd__dfrtp_1", cells.at("dfrtp_1"),
                                              nokit_header(), small_models());

    // one instance per condition, with both edges
    ASSERT_EQ(deck.conditions.size(), 6u);
    ASSERT_EQ(deck.instances.size(), 6u);
    for (const auto& instance : deck.instances) EXPECT_TRUE(instance.rise && instance.fall);

    // Ramps of 0.15 ns and 0.225 ns: measured rise at 1.5 ns, pulse from 2.65 ns to
    // 4.025 ns, measured fall at 5.025 ns, release of a side pin at 0.2 ns
    EXPECT_TRUE(holds(deck.body, "vc4 c4_reset_b 0 pwl(0 0 1.5e-09 0 1.65e-09 1.8 5.025e-09 1.8 5.25e-09 0 6.25e-09 0)\n"));
    EXPECT_TRUE(holds(deck.body, "vc5_clk c5_clk 0 pwl(0 0 2.65e-09 0 2.8e-09 1.8 3.8e-09 1.8 4.025e-09 0 6.25e-09 0)\n"));
    EXPECT_TRUE(holds(deck.body, "xc5 c5_clk vpwr c5_reset_b vgnd vnb vpb vpwr c5_q sky130_fd_sc_hd__dfrtp_1\n"));
    EXPECT_TRUE(holds(deck.body, "vc0_reset_b c0_reset_b 0 pwl(0 0 2e-10 0 3.5e-10 1.8 6.25e-09 1.8)\n"));
    EXPECT_TRUE(holds(deck.body, "xc0 c0_clk vgnd c0_reset_b vgnd vnb vpb vpwr c0_q sky130_fd_sc_hd__dfrtp_1\n"));
    EXPECT_TRUE(holds(deck.body, "xc3 vpwr c3_d c3_reset_b vgnd vnb vpb vpwr c3_q sky130_fd_sc_hd__dfrtp_1\n"));
    EXPECT_TRUE(holds(deck.body, "meas tran c5_fall_t1 when v(c5_reset_b)=1.26 fall=1 td=5.025e-09\n"));
    EXPECT_TRUE(holds(deck.body, "tran 1.5e-12 6.25e-09 0 1.5e-12\n"));

    // Q read where each measured ramp begins, high only where D = 1 was loaded
    ASSERT_EQ(deck.probes.size(), 12u);
    EXPECT_TRUE(holds(deck.body, "meas tran c1_rise_level find v(c1_q) at=1.5e-09\n"));
    EXPECT_TRUE(holds(deck.body, "meas tran c1_fall_level find v(c1_q) at=5.025e-09\n"));
    EXPECT_TRUE(holds(deck.body, "meas tran c5_fall_level find v(c5_q) at=5.025e-09\n"));
    std::size_t high = 0;
    for (const auto& probe : deck.probes) high += probe.high ? 1 : 0;
    EXPECT_EQ(high, 2u);
    EXPECT_TRUE(deck.probes[3].high && !deck.probes[3].rising && deck.probes[3].instance == 1u);
    EXPECT_TRUE(deck.probes[11].high && deck.probes[11].instance == 5u);

    // Tied side pins get no source
    EXPECT_FALSE(holds(deck.body, "vc3_clk"));

    // A netlist without the probed output
    const CellNetlist no_q{"", {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR"}};
    EXPECT_THROW(build_direct_deck(template_text(), no_q, "sky130_fd_sc_hd__dfrtp_1", cells.at("dfrtp_1"),
                                   nokit_header(), small_models()),
                 CheckError);
}

TEST(DirectDeck, ThreeStateOutputDrivenWithTheDriverOff) {
    std::cout << "direct: ebufn_4 deck with Z driven" << std::endl;
    const CellNetlist netlist{"", {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"}};
    const auto cells = read_conditions(source_path("check/conditions.toml"));
    const DirectDeck deck = build_direct_deck(template_text(), netlist, "sky130_fd_sc_hd__ebufn_4", cells.at("ebufn_4"),
                                              nokit_header(), small_models());
    ASSERT_EQ(deck.instances.size(), 10u);

    // A with TE_B at VPWR; Z driven with TE_B at VPWR, its fall from VDD
    EXPECT_TRUE(holds(deck.body, "xc0 c0_a vpwr vgnd vnb vpb vpwr c0_z sky130_fd_sc_hd__ebufn_4\n"));
    EXPECT_TRUE(holds(deck.body, "xc1 c1_a vpwr vgnd vnb vpb vpwr c1_z sky130_fd_sc_hd__ebufn_4\n"));
    EXPECT_TRUE(holds(deck.body, "xc6 vgnd vpwr vgnd vnb vpb vpwr c6_z sky130_fd_sc_hd__ebufn_4\n"));
    EXPECT_TRUE(holds(deck.body, "xc9 vpwr vpwr vgnd vnb vpb vpwr c9_z sky130_fd_sc_hd__ebufn_4\n"));
    EXPECT_TRUE(holds(deck.body, "vc7 c7_z 0 pwl(0 1.8 2e-10 1.8 4.25e-10 0 1.425e-09 0)\n"));
    EXPECT_TRUE(holds(deck.body, "meas tran c8_rise_q integ i(vc8) from=$&c8_rise_t1 to=$&c8_rise_t2\n"));

    // A netlist without the three-state port
    const CellNetlist no_output{"", {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR"}};
    EXPECT_THROW(build_direct_deck(template_text(), no_output, "sky130_fd_sc_hd__ebufn_4", cells.at("ebufn_4"),
                                   nokit_header(), small_models()),
                 CheckError);
}

// A linear 5 fF capacitor in the check's own deck, through ngspice and the check's log
// reading: Q = C x 0.6 x VDD on the rise and C x 0.4 x VDD on the fall, so both edges
// must come back as 5 fF, with the sign of each edge.
TEST(DirectDeck, LinearCapacitorGivesFiveFemtofarad) {
    std::cout << "direct: 5 fF capacitor through ngspice" << std::endl;
    const std::string text = probecap::app::read_file(source_path("tests/cases/direct/cap_5f.sp"));
    const CellNetlist netlist{text, {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}};
    const CellConditions load = parse_conditions("[cap_5f]\nA = [{}]\n", "cap.toml").at("cap_5f");
    const DirectDeck deck = build_direct_deck(template_text(), netlist, "nokit__cap_5f", load, nokit_header(), small_models());

    probecap::spice::Job job;
    job.label = "direct 5 fF";
    job.key = "direct-cap5f";
    job.body = deck.body;
    const fs::path folder = fs::temp_directory_path() / ("probecap-direct-cap5f-" + std::to_string(::getpid()));
    const auto result = probecap::spice::run_job(job, folder, probecap::spice::RunSettings{});
    fs::remove_all(folder);
    ASSERT_TRUE(result.ok) << (result.errors.empty() ? result.log : result.errors.front());

    const auto values = direct_values(result.log, deck);
    ASSERT_EQ(values.size(), 1u);
    std::cout << "5 fF load: rise " << values[0].rise << " fF, fall " << values[0].fall << " fF" << std::endl;
    EXPECT_NEAR(values[0].rise, 5.0, 0.005 * 5.0);
    EXPECT_NEAR(values[0].fall, 5.0, 0.005 * 5.0);

    // 5.4 fC into the pin on the rise, 3.6 fC out of it on the fall
    EXPECT_NEAR(measure_value(result.log, "c0_rise_q"), -5.4e-15, 0.005 * 5.4e-15);
    EXPECT_NEAR(measure_value(result.log, "c1_fall_q"), 3.6e-15, 0.005 * 3.6e-15);

    // the windows lie on the ramps, which start at 0.2 ns
    EXPECT_NEAR(measure_value(result.log, "c0_rise_t1"), 0.2e-9 + 0.2 * 0.15e-9, 1e-13);
    EXPECT_NEAR(measure_value(result.log, "c1_fall_t2"), 0.2e-9 + 0.7 * 0.225e-9, 1e-13);
}

// Netlists

TEST(DirectNetlist, HdPortsFromTheKitFile) {
    const fs::path spice = kit_path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    const CellNetlist netlist = spice_netlist(spice, "sky130_fd_sc_hd__inv_2");
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(netlist.text, ".include \"" + spice.string() + "\"\n");
    EXPECT_THROW(spice_netlist(spice, "sky130_fd_sc_hd__nokit_1"), CheckError);
}

TEST(DirectNetlist, AwkRewriteOfHdllInverter) {
    std::cout << "direct: awk rewrite of hdll inv_2" << std::endl;
    const fs::path cdl = kit_path("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl");
    const CellNetlist netlist = cdl_netlist(source_path("check/hdll_cdl.awk"), cdl, "sky130_fd_sc_hdll__inv_2");
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(netlist.text,
              ".SUBCKT sky130_fd_sc_hdll__inv_2 A VGND VNB VPB VPWR Y\n"
              "XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\n"
              "XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=2\n"
              ".ENDS sky130_fd_sc_hdll__inv_2\n");
    EXPECT_EQ(netlist.text.find("sa="), std::string::npos);
}

TEST(DirectNetlist, AwkNarrowNfetLimitJustPastAndAt) {
    std::cout << "direct: awk narrow-nfet limit at 0.42 um" << std::endl;
    const probecap::spice::ProgramOutput run = probecap::spice::run_program(
        {"awk", "-v", "cell=nokit__narrow", "-f", source_path("check/hdll_cdl.awk").string(),
         source_path("tests/cases/direct/narrow.cdl").string()});
    ASSERT_EQ(run.exit_status, 0) << run.output;

    // 0.419 um is moved, 0.42 um stays, and a narrow pfet is left alone
    EXPECT_TRUE(holds(run.output, "XMN3 n2 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.419 l=0.15 m=1\n"));
    EXPECT_TRUE(holds(run.output, "XMN2 n1 A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1\n"));
    EXPECT_TRUE(holds(run.output, "XMN1 Y A n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 m=1\n"));
    EXPECT_TRUE(holds(run.output, "XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.36 l=0.18\n"));
    EXPECT_FALSE(holds(run.output, "sa="));
}

TEST(DirectNetlist, AwkRejectsGarbledOrMissingCells) {
    const fs::path awk = source_path("check/hdll_cdl.awk");
    const fs::path cases = source_path("tests/cases/direct/narrow.cdl");
    EXPECT_NO_THROW(cdl_netlist(awk, cases, "nokit__narrow"));
    EXPECT_THROW(cdl_netlist(awk, cases, "nokit__garbled"), CheckError);
    EXPECT_THROW(cdl_netlist(awk, cases, "nokit__inv_1"), CheckError);
}
