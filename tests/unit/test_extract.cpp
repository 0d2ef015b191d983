// Extraction tests
#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <unistd.h>

#include "app/commands.h"
#include "app/config.h"
#include "app/extract.h"
#include "kit/extracted.h"
#include "kit/netlist.h"
#include "paths.h"

namespace fs = std::filesystem;
using namespace probecap;
using probecap::test::kit_path;
using probecap::test::source_path;

namespace {

class Scratch {
public:
    Scratch() {
        static int count = 0;
        path_ = fs::temp_directory_path() /
                ("probecap-extract-" + std::to_string(::getpid()) + "-" + std::to_string(count++));
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~Scratch() { fs::remove_all(path_); }
    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

std::string read(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

kit::Subcircuit case_subckt(const std::string& name) {
    return kit::extract_spice_subckt(read(source_path("tests/cases/extract/" + name + ".sp")), "case_cell");
}

std::vector<std::string> compare_case(const std::string& name, const std::string& plain = "plain") {
    return kit::compare_extracted(case_subckt(plain), case_subckt(name));
}

std::string joined(const std::vector<std::string>& errors) {
    std::string text;
    for (const auto& error : errors) text += error + "\n";
    return text;
}

bool has(const std::vector<std::string>& errors, const std::string& part) {
    for (const auto& error : errors)
        if (error.find(part) != std::string::npos) return true;
    return false;
}

app::ExtractSource source_of(const std::string& library) {
    const auto config = app::load_config(source_path("tests/cases/config/probecap.toml"));
    return app::extract_source(config, config.library(library));
}

app::ExtractOptions script_options() {
    app::ExtractOptions options;
    options.script = source_path("scripts/magic/extract.tcl");
    return options;
}

const std::string hd_inv_2 = "sky130_fd_sc_hd__inv_2";
const std::string hdll_inv_2 = "sky130_fd_sc_hdll__inv_2";

std::string hd_plain() { return read(kit_path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")); }

std::string hdll_plain(const std::string& cell_name) {
    std::vector<kit::Rewrite> rewrites;
    return kit::convert_cdl_subckt(read(kit_path("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")), cell_name, rewrites)
        .text;
}

// Files under folder written at or after the mark
std::vector<std::string> newer_than(const fs::path& folder, fs::file_time_type mark) {
    std::vector<std::string> newer;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        if (entry.is_regular_file() && entry.last_write_time() >= mark) newer.push_back(entry.path().string());
    return newer;
}

}  // namespace

// Device comparison
TEST(ExtractCompare, EqualSetsPass) {
    EXPECT_TRUE(compare_case("same_m").empty()) << joined(compare_case("same_m"));
}

TEST(ExtractCompare, FingersMatchMultiplierInAnotherOrder) {
    EXPECT_TRUE(compare_case("fingers").empty()) << joined(compare_case("fingers"));
}

TEST(ExtractCompare, ChangedWidthFailsNamingIt) {
    const auto errors = compare_case("changed_w");
    ASSERT_EQ(errors.size(), 2u) << joined(errors);
    EXPECT_TRUE(has(errors, "case_cell: sky130_fd_pr__nfet_01v8 W/L 0.65/0.15 um: 2 in the plain netlist, 1 extracted"))
        << joined(errors);
    EXPECT_TRUE(has(errors, "case_cell: sky130_fd_pr__nfet_01v8 W/L 0.64/0.15 um: 0 in the plain netlist, 1 extracted"))
        << joined(errors);
}

TEST(ExtractCompare, ChangedLengthFailsNamingIt) {
    const auto errors = compare_case("changed_l");
    ASSERT_EQ(errors.size(), 2u) << joined(errors);
    EXPECT_TRUE(has(errors, "sky130_fd_pr__pfet_01v8_hvt W/L 1/0.18 um: 2 in the plain netlist, 1 extracted"))
        << joined(errors);
    EXPECT_TRUE(has(errors, "sky130_fd_pr__pfet_01v8_hvt W/L 1/0.15 um: 0 in the plain netlist, 1 extracted"))
        << joined(errors);
}

TEST(ExtractCompare, ChangedModelFailsNamingIt) {
    const auto errors = compare_case("changed_model");
    ASSERT_EQ(errors.size(), 2u) << joined(errors);
    EXPECT_TRUE(has(errors, "sky130_fd_pr__special_nfet_01v8 W/L 0.36/0.15 um: 1 in the plain netlist, 0 extracted"))
        << joined(errors);
    EXPECT_TRUE(has(errors, "sky130_fd_pr__nfet_01v8 W/L 0.36/0.15 um: 0 in the plain netlist, 1 extracted"))
        << joined(errors);
}

TEST(ExtractCompare, MissingDeviceFailsNamingIt) {
    const auto errors = compare_case("missing_device");
    ASSERT_EQ(errors.size(), 1u) << joined(errors);
    EXPECT_TRUE(has(errors, "sky130_fd_pr__nfet_01v8 W/L 0.65/0.15 um: 2 in the plain netlist, 1 extracted"))
        << joined(errors);
}

TEST(ExtractCompare, WidthAtToleranceIsTheSameDevice) {
    EXPECT_TRUE(compare_case("w_within").empty()) << joined(compare_case("w_within"));
}

TEST(ExtractCompare, WidthJustPastToleranceFails) {
    const auto errors = compare_case("w_past");
    ASSERT_EQ(errors.size(), 2u) << joined(errors);
    EXPECT_TRUE(has(errors, "pfet_01v8_hvt W/L 1/0.18 um: 2 in the plain netlist, 1 extracted")) << joined(errors);
    EXPECT_TRUE(has(errors, "pfet_01v8_hvt W/L 1.006/0.18 um: 0 in the plain netlist, 1 extracted")) << joined(errors);
}

TEST(ExtractCompare, LengthAtToleranceIsTheSameDevice) {
    EXPECT_TRUE(compare_case("l_within").empty()) << joined(compare_case("l_within"));
}

TEST(ExtractCompare, LengthJustPastToleranceFails) {
    const auto errors = compare_case("l_past");
    ASSERT_EQ(errors.size(), 2u) << joined(errors);
    EXPECT_TRUE(has(errors, "pfet_01v8_hvt W/L 1/0.18 um: 2 in the plain netlist, 1 extracted")) << joined(errors);
    EXPECT_TRUE(has(errors, "pfet_01v8_hvt W/L 1/0.18108 um: 0 in the plain netlist, 1 extracted")) << joined(errors);
}

// plain widths 1 and 1.008 um, both within the tolerance of a finger between them
TEST(ExtractCompare, SizeGoesToTheNearestPlainSizeInEitherOrder) {
    std::cout << "[ extract ] finger nearer the first plain width" << std::endl;
    EXPECT_TRUE(compare_case("nearest_first", "nearest_plain").empty())
        << joined(compare_case("nearest_first", "nearest_plain"));
    std::cout << "[ extract ] finger nearer the second plain width" << std::endl;
    EXPECT_TRUE(compare_case("nearest_second", "nearest_plain").empty())
        << joined(compare_case("nearest_second", "nearest_plain"));
}

TEST(ExtractCompare, PortOrderMustMatch) {
    const auto errors = compare_case("ports_swapped");
    ASSERT_EQ(errors.size(), 1u) << joined(errors);
    EXPECT_TRUE(has(errors, "extracted ports (VPB VNB VPWR VGND Y A) differ from the plain netlist's (A VGND VNB VPB VPWR Y)"))
        << joined(errors);
}

// Contents of an extracted subcircuit
TEST(ExtractContents, CountsFingersAndCapacitors) {
    const auto contents = kit::extracted_contents(case_subckt("fingers").text);
    EXPECT_EQ(contents.devices, 5);
    EXPECT_EQ(contents.capacitors, 3);
    EXPECT_NEAR(contents.capacitance_ff, 0.08244 + 0.15625 + 0.20591, 1e-9);
}

TEST(ExtractContents, MultiplierCountsEachDevice) {
    EXPECT_EQ(kit::extracted_contents(case_subckt("plain").text).devices, 5);
}

TEST(ExtractContents, OtherElementsFail) {
    for (const std::string name : {"resistor", "garbled_capacitor", "subcell_call"}) {
        std::cout << "[ extract ] contents of " << name << std::endl;
        EXPECT_THROW(kit::extracted_contents(case_subckt(name).text), std::runtime_error) << name;
    }
    try {
        kit::extracted_contents(case_subckt("resistor").text);
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("R0 is neither"), std::string::npos) << error.what();
    }
}

TEST(ExtractContents, CapacitorBelowZeroFails) {
    const auto zero = kit::extracted_contents(case_subckt("zero_capacitor").text);
    EXPECT_EQ(zero.capacitors, 3);
    EXPECT_NEAR(zero.capacitance_ff, 0.08244 + 0.20591, 1e-9);

    try {
        kit::extracted_contents(case_subckt("negative_capacitor").text);
        ADD_FAILURE() << "a capacitor of -0.001 fF was taken";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("C1 is not"), std::string::npos) << error.what();
    }
}

TEST(ExtractContents, WrittenFileStartsWithItsComment) {
    const auto subckt = case_subckt("fingers");
    const std::string text = kit::extracted_netlist_text("Extracted by probecap extract", subckt);
    EXPECT_EQ(text, "* Extracted by probecap extract\n" + subckt.text);
    EXPECT_THROW(kit::extracted_netlist_text("two\nlines", subckt), std::invalid_argument);
}

// Layout settings
TEST(ExtractConfig, LayoutNeedsAKnownFormat) {
    Scratch scratch;
    const std::string text = read(source_path("tests/cases/extract/probecap.toml"));
    const auto load_with = [&](const std::string& from, const std::string& to) {
        std::string changed = text;
        const auto at = changed.find(from);
        if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the test configuration");
        changed.replace(at, from.size(), to);
        const fs::path path = scratch.path() / "probecap.toml";
        std::ofstream(path) << changed;
        return app::load_config(path);
    };

    EXPECT_EQ(load_with("", "").libraries.front().layout_format, "mag");
    EXPECT_THROW(load_with("layout_format = \"mag\"", "layout_format = \"oas\""), std::runtime_error);
    EXPECT_THROW(load_with("layout_format = \"mag\"", ""), std::runtime_error);
    EXPECT_THROW(load_with("magicrc =", "rcfile ="), std::runtime_error);

    // a library without a layout can't be extracted
    const auto config =
        load_with("layout = \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag\"\nlayout_format = \"mag\"\n", "");
    try {
        app::extract_source(config, config.library("hd"));
        ADD_FAILURE() << "a library without a layout gave an extraction source";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("sky130_fd_sc_hd has no layout"), std::string::npos) << error.what();
    }
}

// Failures of the Magic run
TEST(ExtractMagic, MissingMagFails) {
    Scratch scratch;
    const auto result = app::extract_cell(source_of("hd"), "sky130_fd_sc_hd", "nokit_cell", "sky130_fd_sc_hd__nokit_cell",
                                          read(source_path("tests/cases/extract/nokit_cell.sp")), scratch.path() / "run",
                                          script_options());
    ASSERT_FALSE(result.ok());
    EXPECT_TRUE(has(result.errors, "sky130_fd_sc_hd__nokit_cell: Magic exited with status 2: no layout "
                                   "sky130_fd_sc_hd__nokit_cell.mag in"))
        << joined(result.errors);
    EXPECT_TRUE(result.netlist.empty());
}

TEST(ExtractMagic, CellAbsentFromGdsFails) {
    Scratch scratch;
    const auto result = app::extract_cell(source_of("hdll"), "sky130_fd_sc_hdll", "nokit_cell",
                                          "sky130_fd_sc_hdll__nokit_cell",
                                          read(source_path("tests/cases/extract/nokit_cell.sp")), scratch.path() / "run",
                                          script_options());
    ASSERT_FALSE(result.ok());
    EXPECT_TRUE(has(result.errors, "sky130_fd_sc_hdll__nokit_cell: Magic exited with status 2: cell "
                                   "sky130_fd_sc_hdll__nokit_cell is not in"))
        << joined(result.errors);
}

TEST(ExtractMagic, RunWithoutNetlistFails) {
    Scratch scratch;
    const fs::path stub = scratch.path() / "bin" / "magic";
    fs::create_directories(stub.parent_path());
    std::ofstream(stub) << "#!/bin/sh\necho \"Magic 8.3 revision 0 - stub\"\nexit 0\n";
    fs::permissions(stub, fs::perms::owner_all);

    // the stub is first on PATH, as a replaced magic would be
    const std::string old_path = std::getenv("PATH");
    setenv("PATH", (stub.parent_path().string() + ":" + old_path).c_str(), 1);
    const auto result = app::extract_cell(source_of("hd"), "sky130_fd_sc_hd", "inv_2", hd_inv_2, hd_plain(),
                                          scratch.path() / "run", script_options());
    setenv("PATH", old_path.c_str(), 1);

    ASSERT_FALSE(result.ok());
    EXPECT_TRUE(has(result.errors, "sky130_fd_sc_hd__inv_2: Magic wrote no netlist")) << joined(result.errors);
}

TEST(ExtractMagic, RunThatWritesIntoTheKitFails) {
    Scratch scratch;
    const fs::path netlist = scratch.path() / "inv_2.spice";
    std::ofstream(netlist) << kit::extract_spice_subckt(hd_plain(), hd_inv_2).text;
    const fs::path stub = scratch.path() / "bin" / "magic";
    fs::create_directories(stub.parent_path());
    std::ofstream(stub) << "#!/bin/sh\ntouch \"$EXTRACT_LAYOUT/" << hd_inv_2 << ".ext\"\ncp " << netlist
                        << " \"$EXTRACT_OUTPUT\"\n";
    fs::permissions(stub, fs::perms::owner_all);

    // a copy of the kit's folder stands in for it
    app::ExtractSource source = source_of("hd");
    source.layout = (scratch.path() / "mag").string();
    fs::create_directories(source.layout);
    app::ExtractOptions options = script_options();
    options.magic = stub.string();
    const auto result = app::extract_cell(source, "sky130_fd_sc_hd", "inv_2", hd_inv_2, hd_plain(),
                                          scratch.path() / "run", options);

    ASSERT_EQ(result.errors.size(), 1u) << joined(result.errors);
    EXPECT_TRUE(has(result.errors, "sky130_fd_sc_hd__inv_2: Magic wrote " + source.layout + "/" + hd_inv_2 +
                                       ".ext inside the kit"))
        << joined(result.errors);
}

// Real extractions, which must leave the kit untouched
TEST(ExtractMagic, Inv2OfBothLibrariesMatchesPlain) {
    Scratch scratch;
    const fs::path marker = scratch.path() / "start";
    std::ofstream(marker) << "start\n";
    const auto mark = fs::last_write_time(marker);

    const auto hd = app::extract_cell(source_of("hd"), "sky130_fd_sc_hd", "inv_2", hd_inv_2, hd_plain(),
                                      scratch.path() / "hd", script_options());
    std::cout << "[ extract ] hd inv_2 " << hd.contents.devices << " devices, " << hd.contents.capacitors
              << " capacitors, " << hd.seconds << " s" << std::endl;
    const auto hdll = app::extract_cell(source_of("hdll"), "sky130_fd_sc_hdll", "inv_2", hdll_inv_2,
                                        hdll_plain(hdll_inv_2), scratch.path() / "hdll", script_options());
    std::cout << "[ extract ] hdll inv_2 " << hdll.contents.devices << " devices, " << hdll.contents.capacitors
              << " capacitors, " << hdll.seconds << " s" << std::endl;

    for (const auto* result : {&hd, &hdll}) {
        ASSERT_TRUE(result->ok()) << joined(result->errors);
        EXPECT_EQ(result->contents.devices, 4);
        EXPECT_GT(result->contents.capacitors, 0);
        EXPECT_GT(result->contents.capacitance_ff, 0);
        EXPECT_NE(result->netlist.find("\nC0 "), std::string::npos);
        EXPECT_NE(result->netlist.find(" ad="), std::string::npos);
    }
    EXPECT_EQ(hd.netlist.rfind("* Extracted by probecap extract (Magic ", 0), 0u) << hd.netlist;
    EXPECT_NE(hd.netlist.find("from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_2.mag\n"),
              std::string::npos)
        << hd.netlist;
    EXPECT_NE(hdll.netlist.find("\n.subckt sky130_fd_sc_hdll__inv_2 A VGND VNB VPB VPWR Y\n"), std::string::npos)
        << hdll.netlist;

    // Magic writes only into the run folders
    EXPECT_TRUE(fs::exists(scratch.path() / "hd" / (hd_inv_2 + ".ext")));
    const auto written = newer_than(kit_path("sky130A/libs.ref/sky130_fd_sc_hd/mag"), mark);
    EXPECT_TRUE(written.empty()) << joined(written);
    const auto written_hdll = newer_than(kit_path("sky130_fd_sc_hdll"), mark);
    EXPECT_TRUE(written_hdll.empty()) << joined(written_hdll);
}

// The command tries every cell, writes what passed and names what failed
TEST(ExtractCommand, FailingCellIsNamedAfterEveryCellIsTried) {
    Scratch scratch;
    app::CommonOptions options;
    options.config = source_path("tests/cases/extract/probecap.toml");
    options.build = scratch.path() / "build";
    app::write_file_atomic(app::netlist_file(options, "sky130_fd_sc_hd", hd_inv_2),
                           kit::extract_spice_subckt(hd_plain(), hd_inv_2).text);
    app::write_file_atomic(app::netlist_file(options, "sky130_fd_sc_hd", "sky130_fd_sc_hd__nokit_cell"),
                           read(source_path("tests/cases/extract/nokit_cell.sp")));
    const fs::path stale = app::extracted_netlist_file(options, "sky130_fd_sc_hd", "sky130_fd_sc_hd__nokit_cell");
    app::write_file_atomic(stale, "* stale\n");

    EXPECT_EQ(app::run_extract(options, script_options()), 1);

    const std::string written = read(app::extracted_netlist_file(options, "sky130_fd_sc_hd", hd_inv_2));
    EXPECT_EQ(written.rfind("* Extracted by probecap extract (", 0), 0u);
    EXPECT_FALSE(fs::exists(stale));
    const std::string report = read(options.build / "reports" / "extract.md");
    EXPECT_NE(report.find("| sky130_fd_sc_hd | inv_2 | 4 | "), std::string::npos) << report;
    EXPECT_NE(report.find("| sky130_fd_sc_hd | nokit_cell | | | | "), std::string::npos) << report;
    EXPECT_NE(report.find("- sky130_fd_sc_hd sky130_fd_sc_hd__nokit_cell: Magic exited with status 2"), std::string::npos)
        << report;
    EXPECT_TRUE(fs::is_directory(options.build / "extract" / "sky130_fd_sc_hd" / "inv_2"));
}

// Magic's capacitor order changes from run to run; the written order does not
TEST(ExtractContents, CapacitorOrderIsCanonical) {
    const std::string head = ".subckt cell A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
    const std::string first = head + "C0 Y VPWR 0.2f\nC1 VGND A 0.0686f\nC2 A Y 0.089f\n.ends\n";
    const std::string second = head + "C0 A VGND 0.0686f\nC1 A Y 0.089f\nC2 Y VPWR 0.2f\n.ends\n";
    const std::string canonical = kit::canonical_capacitors(first);
    EXPECT_EQ(canonical, kit::canonical_capacitors(second));
    EXPECT_EQ(canonical, head + "C0 A VGND 0.0686f\nC1 A Y 0.089f\nC2 VPWR Y 0.2f\n.ends\n");

    // the devices and capacitors count as before
    const auto before = kit::extracted_contents(first);
    const auto after = kit::extracted_contents(canonical);
    EXPECT_EQ(before.devices, after.devices);
    EXPECT_EQ(before.capacitors, after.capacitors);
    EXPECT_DOUBLE_EQ(before.capacitance_ff, after.capacitance_ff);

    // a garbled capacitor or a missing .ends fails
    EXPECT_THROW(kit::canonical_capacitors(head + "C0 A Y\n.ends\n"), std::runtime_error);
    EXPECT_THROW(kit::canonical_capacitors(head + "C0 A Y 1f\n"), std::runtime_error);
}
