// Netlist preparation tests
#include <gtest/gtest.h>

#include "app/config.h"

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/netlist.h"

using probecap::kit::convert_cdl_device;
using probecap::kit::convert_cdl_subckt;
using probecap::kit::extract_spice_subckt;
using probecap::kit::Rewrite;
using probecap::kit::rewrites_markdown;

namespace {

const std::string kDropped = "dropped sa, sb, sd, mult, topography, area, perim";

std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string fixture(const std::string& name) {
    return read_text(std::string(PROBECAP_SOURCE_DIR) + "/tests/fixtures/" + name);
}

std::string kit_file(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') {
        throw std::runtime_error("PDK_ROOT is not set, cannot read " + relative);
    }
    return read_text(std::string(root) + "/" + relative);
}

const std::string& hd_spice() {
    static const std::string text =
        kit_file("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    return text;
}

const std::string& hdll_cdl() {
    static const std::string text = kit_file("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl");
    return text;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) lines.push_back(line);
    return lines;
}

std::string drop_first_line(const std::string& text) {
    return text.substr(text.find('\n') + 1);
}

// Join each statement of a CDL fixture with its continuation lines
std::vector<std::string> fixture_statements(const std::string& name) {
    std::vector<std::string> statements;
    for (const auto& line : lines_of(fixture(name))) {
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            statements.back() += " " + line.substr(1);
        } else {
            statements.push_back(line);
        }
    }
    return statements;
}

int device_count(const std::string& subckt_text) {
    int count = 0;
    for (const auto& line : lines_of(subckt_text)) {
        if (!line.empty() && line[0] == 'X') ++count;
    }
    return count;
}

template <typename Call>
std::string error_of(Call call) {
    try {
        call();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

// Fixture conversion

TEST(Netlist, ConvertsFixtureInverter) {
    std::vector<Rewrite> rewrites;
    const auto subckt =
        convert_cdl_subckt(fixture("hdll_inv_2.cdl"), "sky130_fd_sc_hdll__inv_2", rewrites);
    std::cout << subckt.text;

    EXPECT_EQ(subckt.name, "sky130_fd_sc_hdll__inv_2");
    EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(subckt.text,
              ".subckt sky130_fd_sc_hdll__inv_2 A VGND VNB VPB VPWR Y\n"
              "XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15\n"
              "XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.18\n"
              ".ends sky130_fd_sc_hdll__inv_2\n");
    EXPECT_EQ(subckt.text.find("sa="), std::string::npos);
    EXPECT_EQ(subckt.text.find("PININFO"), std::string::npos);

    ASSERT_EQ(rewrites.size(), 2u);
    EXPECT_EQ(rewrites[0].cell, "sky130_fd_sc_hdll__inv_2");
    EXPECT_EQ(rewrites[0].device, "MMIN1");
    EXPECT_EQ(rewrites[0].change, kDropped);
    EXPECT_EQ(rewrites[1].device, "MMIP1");
}

TEST(Netlist, RemapsNarrowFixtureNfet) {
    const auto statements = fixture_statements("hdll_dfrtp_1_nfets.cdl");
    ASSERT_EQ(statements.size(), 2u);

    std::vector<Rewrite> rewrites;
    const auto line = convert_cdl_device(statements[1], "sky130_fd_sc_hdll__dfrtp_1", rewrites);
    std::cout << line << "\n";

    EXPECT_EQ(line, "XI42 db clkneg M0 VNB sky130_fd_pr__special_nfet_01v8 m=1 w=0.36 l=0.15");
    ASSERT_EQ(rewrites.size(), 2u);
    EXPECT_EQ(rewrites[0].change, kDropped);
    EXPECT_EQ(rewrites[1].device, "MI42");
    EXPECT_EQ(rewrites[1].change, "nfet_01v8 w=0.36 mapped to special_nfet_01v8");
}

TEST(Netlist, KeepsFixtureNfetAtBinLimit) {
    const auto statements = fixture_statements("hdll_dfrtp_1_nfets.cdl");
    ASSERT_EQ(statements.size(), 2u);

    std::vector<Rewrite> rewrites;
    const auto line = convert_cdl_device(statements[0], "sky130_fd_sc_hdll__dfrtp_1", rewrites);
    std::cout << line << "\n";

    EXPECT_EQ(line, "XI46 clkpos clkneg VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15");
    ASSERT_EQ(rewrites.size(), 1u);
    EXPECT_EQ(rewrites[0].change, kDropped);
}

// Width limit and parameter handling

TEST(Netlist, RemapsNfetJustBelowBinLimit) {
    std::vector<Rewrite> rewrites;
    const auto line = convert_cdl_device("MN1 d g s b nfet_01v8 w=0.419 l=0.15", "cell", rewrites);
    EXPECT_EQ(line, "XN1 d g s b sky130_fd_pr__special_nfet_01v8 w=0.419 l=0.15");
    ASSERT_EQ(rewrites.size(), 1u);
    EXPECT_EQ(rewrites[0].change, "nfet_01v8 w=0.419 mapped to special_nfet_01v8");
}

TEST(Netlist, KeepsNfetAtBinLimit) {
    std::vector<Rewrite> rewrites;
    const auto line = convert_cdl_device("MN1 d g s b nfet_01v8 w=0.42 l=0.15", "cell", rewrites);
    EXPECT_EQ(line, "XN1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15");
    EXPECT_TRUE(rewrites.empty());
}

// Both sides of the 0.42 um limit in one cell: only the narrower nfet is moved and listed
TEST(Netlist, MovesOnlyNfetBelowBinLimitInCell) {
    const std::string cdl = ".SUBCKT nokit__pass_1 A B G VGND VNB\n"
                            "MN1 A G B VNB nfet_01v8 w=0.419 l=0.15\n"
                            "MN2 A G VGND VNB nfet_01v8 w=0.42 l=0.15\n"
                            ".ENDS nokit__pass_1\n";
    std::vector<Rewrite> rewrites;
    const auto subckt = convert_cdl_subckt(cdl, "nokit__pass_1", rewrites);
    std::cout << subckt.text;

    EXPECT_EQ(subckt.text, ".subckt nokit__pass_1 A B G VGND VNB\n"
                           "XN1 A G B VNB sky130_fd_pr__special_nfet_01v8 w=0.419 l=0.15\n"
                           "XN2 A G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                           ".ends nokit__pass_1\n");
    ASSERT_EQ(rewrites.size(), 1u);
    EXPECT_EQ(rewrites[0].cell, "nokit__pass_1");
    EXPECT_EQ(rewrites[0].device, "MN1");
    EXPECT_EQ(rewrites[0].change, "nfet_01v8 w=0.419 mapped to special_nfet_01v8");
}

TEST(Netlist, LeavesNarrowPfetAlone) {
    std::vector<Rewrite> rewrites;
    const auto line =
        convert_cdl_device("MP1 d g s b pfet_01v8_hvt w=0.36 l=0.18", "cell", rewrites);
    EXPECT_EQ(line, "XP1 d g s b sky130_fd_pr__pfet_01v8_hvt w=0.36 l=0.18");
    EXPECT_TRUE(rewrites.empty());
}

TEST(Netlist, KeepsParameterOrderAndListsOnlyPresentDrops) {
    std::vector<Rewrite> rewrites;
    const auto line =
        convert_cdl_device("MN1 d g s b nfet_01v8 l=0.15 perim=1.14 w=0.65 mult=1 m=3", "cell",
                           rewrites);
    EXPECT_EQ(line, "XN1 d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 m=3");
    ASSERT_EQ(rewrites.size(), 1u);
    EXPECT_EQ(rewrites[0].change, "dropped mult, perim");
}

TEST(Netlist, RejectsBadDeviceStatements) {
    const auto statements = fixture_statements("hdll_dfrtp_1_nfets.cdl");
    ASSERT_EQ(statements.size(), 2u);
    const std::string& good = statements[0];
    const std::string cell = "sky130_fd_sc_hdll__dfrtp_1";

    const std::vector<std::string> bad = {
        good + " nf=2",
        "MI46 clkpos clkneg VGND VNB nfet_01v8 m=1 w=0.4x2 l=0.15",
        "MI46 clkpos clkneg VGND VNB nfet_01v8 m=1 w= l=0.15",
        "MI46 clkpos clkneg VGND VNB nfet_01v8 m=1 w=-0.42 l=0.15",
        "MI46 clkpos clkneg VGND VNB nfet_01v8 m=1 w=0.42",
        "MI46 clkpos clkneg VGND VNB nfet_01v8 w=0.42 l=0.15 w=0.5",
        "MI46 clkpos clkneg VGND nfet_01v8 m=1 w=0.42 l=0.15",
        "MI46 clkpos clkneg VGND VNB nfet_01v8 extra w=0.42 l=0.15",
        "RI1 a b sky130_fd_pr__res_generic_po",
        "M",
    };
    for (const auto& statement : bad) {
        std::vector<Rewrite> rewrites;
        const auto message =
            error_of([&] { convert_cdl_device(statement, cell, rewrites); });
        std::cout << "rejected: " << statement << "\n  " << message << "\n";
        EXPECT_NE(message.find(cell), std::string::npos) << statement;
        EXPECT_TRUE(rewrites.empty()) << statement;
    }

    std::vector<Rewrite> rewrites;
    EXPECT_NE(error_of([&] { convert_cdl_device(good + " nf=2", cell, rewrites); }).find("nf=2"),
              std::string::npos);
}

// Subcircuit structure

TEST(Netlist, RejectsMissingCdlCell) {
    const std::string cdl = fixture("hdll_inv_2.cdl");
    for (const std::string cell : {"sky130_fd_sc_hdll__nocell_1", "sky130_fd_sc_hdll__inv"}) {
        std::vector<Rewrite> rewrites;
        const auto message = error_of([&] { convert_cdl_subckt(cdl, cell, rewrites); });
        std::cout << "rejected: " << message << "\n";
        EXPECT_NE(message.find(cell), std::string::npos);
    }
}

TEST(Netlist, RejectsCdlWithoutEnds) {
    std::string cdl = fixture("hdll_inv_2.cdl");
    cdl = cdl.substr(0, cdl.find(".ENDS"));

    std::vector<Rewrite> rewrites;
    const auto message =
        error_of([&] { convert_cdl_subckt(cdl, "sky130_fd_sc_hdll__inv_2", rewrites); });
    std::cout << "rejected: " << message << "\n";
    EXPECT_NE(message.find("sky130_fd_sc_hdll__inv_2"), std::string::npos);
    EXPECT_TRUE(rewrites.empty());

    // Check that the next cell does not close an unterminated one
    cdl += ".SUBCKT other_cell A Y\nMN1 Y A 0 0 nfet_01v8 w=0.65 l=0.15\n.ENDS other_cell\n";
    EXPECT_NE(error_of([&] { convert_cdl_subckt(cdl, "sky130_fd_sc_hdll__inv_2", rewrites); }),
              "");
}

TEST(Netlist, RejectsNonMosfetStatementsAndWrongEnds) {
    const std::vector<std::string> bad = {
        ".SUBCKT cell A Y\nMN1 Y A 0 0 nfet_01v8 w=0.65 l=0.15\nXI1 A Y other\n.ENDS cell\n",
        ".SUBCKT cell A Y\nCI1 A 0 1f\n.ENDS cell\n",
        ".SUBCKT cell A Y\n.PARAM x=1\n.ENDS cell\n",
        ".SUBCKT cell A Y\nMN1 Y A 0 0 nfet_01v8 w=0.65 l=0.15\n.ENDS other\n",
        ".SUBCKT cell A Y x=1\nMN1 Y A 0 0 nfet_01v8 w=0.65 l=0.15\n.ENDS cell\n",
    };
    for (const auto& cdl : bad) {
        std::vector<Rewrite> rewrites;
        const auto message = error_of([&] { convert_cdl_subckt(cdl, "cell", rewrites); });
        std::cout << "rejected: " << message << "\n";
        EXPECT_NE(message.find("cell"), std::string::npos) << cdl;
        EXPECT_TRUE(rewrites.empty()) << cdl;
    }
}

TEST(Netlist, ExtractsSpiceFixtureAndRejectsMissingCell) {
    const std::string spice = fixture("hd_inv_2.spice");
    const auto subckt = extract_spice_subckt(spice, "sky130_fd_sc_hd__inv_2");
    EXPECT_EQ(subckt.text, drop_first_line(spice));
    EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));

    for (const std::string cell : {"sky130_fd_sc_hd__nocell_1", "sky130_fd_sc_hd__inv"}) {
        const auto message = error_of([&] { extract_spice_subckt(spice, cell); });
        std::cout << "rejected: " << message << "\n";
        EXPECT_NE(message.find(cell), std::string::npos);
    }

    const std::string unterminated = spice.substr(0, spice.find(".ends"));
    const auto message =
        error_of([&] { extract_spice_subckt(unterminated, "sky130_fd_sc_hd__inv_2"); });
    std::cout << "rejected: " << message << "\n";
    EXPECT_NE(message.find("sky130_fd_sc_hd__inv_2"), std::string::npos);
}

TEST(Netlist, ExtractsSpiceWithUppercaseKeyword) {
    const std::string spice = ".SUBCKT cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                              ".ENDS\n.SUBCKT cell_2 A Y\n.ENDS\n";
    const auto subckt = extract_spice_subckt(spice, "cell");
    EXPECT_EQ(subckt.text, ".SUBCKT cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ENDS\n");
}

// Rewrite report

TEST(Netlist, WritesRewriteTable) {
    const std::vector<Rewrite> rewrites = {
        {"sky130_fd_sc_hdll__dfrtp_1", "MI42", kDropped},
        {"sky130_fd_sc_hdll__dfrtp_1", "MI42", "nfet_01v8 w=0.36 mapped to special_nfet_01v8"},
        {"cell", "M|1", "dropped sa"},
    };
    const auto text = rewrites_markdown(rewrites);
    std::cout << text;

    const auto lines = lines_of(text);
    ASSERT_GE(lines.size(), 8u);
    EXPECT_EQ(lines[0].rfind("# ", 0), 0u);
    EXPECT_NE(text.find("| cell | device | change |\n|---|---|---|\n"), std::string::npos);
    EXPECT_NE(text.find("| sky130_fd_sc_hdll__dfrtp_1 | MI42 | nfet_01v8 w=0.36 mapped to "
                        "special_nfet_01v8 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| cell | M\\|1 | dropped sa |\n"), std::string::npos);
}

// Kit files

TEST(NetlistKit, ExtractsHdInverter) {
    const auto subckt = extract_spice_subckt(hd_spice(), "sky130_fd_sc_hd__inv_2");
    const auto lines = lines_of(subckt.text);
    std::cout << subckt.text;

    EXPECT_EQ(subckt.text, drop_first_line(fixture("hd_inv_2.spice")));
    ASSERT_EQ(lines.size(), 6u);
    EXPECT_EQ(device_count(subckt.text), 4);
}

TEST(NetlistKit, ReadsHdPortsOnContinuationLines) {
    const auto subckt = extract_spice_subckt(hd_spice(), "sky130_fd_sc_hd__sdfbbn_1");
    const std::vector<std::string> ports = {"CLK_N", "D",   "RESET_B", "SCD", "SCE", "SET_B",
                                            "VGND",  "VNB", "VPB",     "VPWR", "Q",  "Q_N"};
    EXPECT_EQ(subckt.ports, ports);
}

TEST(NetlistKit, ConvertsHdllCells) {
    struct Expected {
        std::string cell;
        int devices;
    };
    const std::vector<Expected> cells = {{"inv_2", 2}, {"nand3_2", 6}, {"dfrtp_1", 28}};
    for (const auto& expected : cells) {
        std::vector<Rewrite> rewrites;
        const auto subckt =
            convert_cdl_subckt(hdll_cdl(), "sky130_fd_sc_hdll__" + expected.cell, rewrites);
        const int devices = device_count(subckt.text);
        std::cout << expected.cell << ": " << devices << " devices, " << rewrites.size()
                  << " rewrites\n";
        EXPECT_EQ(devices, expected.devices) << expected.cell;
        EXPECT_EQ(subckt.text.find("sa="), std::string::npos) << expected.cell;
    }
}

TEST(NetlistKit, RemapsDfrtpPassGates) {
    std::vector<Rewrite> rewrites;
    const auto subckt = convert_cdl_subckt(hdll_cdl(), "sky130_fd_sc_hdll__dfrtp_1", rewrites);

    std::vector<std::string> remapped;
    int dropped_rows = 0;
    for (const auto& rewrite : rewrites) {
        EXPECT_EQ(rewrite.cell, "sky130_fd_sc_hdll__dfrtp_1");
        if (rewrite.change == kDropped) ++dropped_rows;
        if (rewrite.change == "nfet_01v8 w=0.36 mapped to special_nfet_01v8") {
            remapped.push_back(rewrite.device);
        }
    }
    std::cout << "dfrtp_1 remapped:";
    for (const auto& device : remapped) std::cout << " " << device;
    std::cout << "\n";

    EXPECT_EQ(remapped, (std::vector<std::string>{"MI42", "MI4", "MI655", "MI649"}));
    EXPECT_EQ(dropped_rows, 28);
    EXPECT_EQ(rewrites.size(), 32u);
    EXPECT_NE(subckt.text.find("XI42 db clkneg M0 VNB sky130_fd_pr__special_nfet_01v8 m=1 "
                               "w=0.36 l=0.15\n"),
              std::string::npos);
}

TEST(NetlistKit, ConvertsEveryProjectCell) {
    const auto config = probecap::app::load_config(std::string(PROBECAP_SOURCE_DIR) + "/config/probecap.toml");
    ASSERT_FALSE(config.cells.empty());
    for (const std::string& cell : config.cells) {
        std::vector<Rewrite> rewrites;
        const auto subckt = convert_cdl_subckt(hdll_cdl(), "sky130_fd_sc_hdll__" + cell, rewrites);
        std::cout << cell << ": " << device_count(subckt.text) << " devices\n";
        EXPECT_GT(device_count(subckt.text), 0) << cell;
    }
}

TEST(NetlistKit, RejectsHdllResistorCell) {
    std::vector<Rewrite> rewrites;
    const auto message =
        error_of([&] { convert_cdl_subckt(hdll_cdl(), "sky130_fd_sc_hdll__conb_1", rewrites); });
    std::cout << "rejected: " << message << "\n";
    EXPECT_NE(message.find("sky130_fd_sc_hdll__conb_1"), std::string::npos);
    EXPECT_NE(message.find("rI12"), std::string::npos);
}
