// Device variants and aged netlists
#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "ageing/aged_netlist.h"
#include "ageing/variant.h"
#include "kit/netlist.h"
#include "paths.h"
#include "spice/key.h"
#include "spice/models.h"
#include "spice/value.h"

namespace fs = std::filesystem;
using namespace probecap;
using ageing::AgedParameters;
using ageing::DeviceCall;
using ageing::DeviceSubcircuit;
using ageing::Polarity;
using ageing::VariantError;

namespace {

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) lines.push_back(line);
    return lines;
}

std::size_t count_of(const std::string& text, const std::string& part) {
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

// Message of the VariantError that an action throws, or empty when it throws none
std::string variant_error(const std::function<void()>& action) {
    try {
        action();
    } catch (const VariantError& error) {
        return error.what();
    }
    return "";
}

// Model files of a kit section, read once per section
const std::vector<spice::ModelFile>& kit_files(const std::string& section) {
    static std::map<std::string, std::vector<spice::ModelFile>> cache;
    auto found = cache.find(section);
    if (found == cache.end()) {
        const fs::path library = test::kit_path("sky130A/libs.tech/combined/sky130.lib.spice");
        std::cout << "reading the model files of kit section " << section << std::endl;
        const std::string deck = spice::model_section_lines(library, section);
        found = cache.emplace(section, spice::model_files_of_deck(deck, library.parent_path())).first;
    }
    return found->second;
}

std::vector<spice::ModelFile> case_files(const std::vector<std::string>& names) {
    std::string deck;
    for (const auto& name : names) deck += ".include \"" + name + "\"\n";
    return spice::model_files_of_deck(deck, test::source_path("tests/cases/variant"));
}

DeviceSubcircuit case_device(const std::string& device) {
    return ageing::find_device(case_files({"devices.spice"}), device, "cases");
}

// The kit's delvto expression, from its "+ delvto = {EXPR}" line
std::string kit_delvto(const std::string& subckt_text) {
    for (const auto& line : lines_of(subckt_text)) {
        const std::string start = "+ delvto = {";
        if (line.rfind(start, 0) == 0 && line.back() == '}')
            return line.substr(start.size(), line.size() - start.size() - 1);
    }
    return "";
}

struct KitDevice {
    std::string name;
    std::string section;
    std::string base;
    std::size_t bins;
    Polarity polarity;
    bool has_delvto;
    std::string global;   // a global parameter that must keep its name
};

// Check a kit device's variant line by line against the kit's subcircuit
void check_kit_variant(const KitDevice& expected) {
    std::cout << "aging " << expected.name << " from section " << expected.section << std::endl;
    const DeviceSubcircuit device = ageing::find_device(kit_files(expected.section), expected.name, expected.section);
    EXPECT_EQ(device.name, expected.name);
    EXPECT_EQ(device.model_base, expected.base);
    EXPECT_EQ(device.bins, expected.bins);
    EXPECT_EQ(device.polarity, expected.polarity);

    const std::string variant = ageing::aged_variant(device);
    const auto kit_lines = lines_of(device.text);
    auto variant_lines = lines_of(variant);
    const std::string aged = ageing::aged_device_name(expected.name);

    // Header and closing line
    EXPECT_EQ(variant_lines.front().rfind(".subckt  " + aged + " ", 0), 0u) << variant_lines.front();
    const std::string tail = "dvth=0 u0_ratio=1";
    EXPECT_EQ(variant_lines.front().substr(variant_lines.front().size() - tail.size()), tail);
    EXPECT_EQ(variant_lines.back(), ".ends " + aged);

    // delvto keeps the kit term, mulu0 is added
    if (expected.has_delvto) {
        const std::string term = kit_delvto(device.text);
        ASSERT_FALSE(term.empty());
        EXPECT_EQ(count_of(variant, "+ delvto = {(" + term + ") + dvth}\n"), 1u);
    } else {
        EXPECT_EQ(count_of(variant, "\n+ delvto = {dvth}\n"), 1u);
    }
    EXPECT_EQ(count_of(variant, "\n+ mulu0 = {u0_ratio}\n"), 1u);

    // Every bin renamed, none left under the kit's name
    EXPECT_EQ(count_of(variant, ".model " + expected.base + "_aged."), expected.bins);
    EXPECT_EQ(count_of(variant, expected.base + "."), 0u);
    EXPECT_EQ(count_of(variant, " " + expected.base + " "), 0u);
    EXPECT_EQ(count_of(variant, expected.global), count_of(device.text, expected.global));
    EXPECT_GT(count_of(variant, expected.global), 0u);

    // Without the added lines, only the renamed lines differ
    const std::size_t added = expected.has_delvto ? 1 : 2;
    ASSERT_EQ(variant_lines.size(), kit_lines.size() + added);
    std::vector<std::string> kept;
    for (const auto& line : variant_lines)
        if (line != "+ mulu0 = {u0_ratio}" && line != "+ delvto = {dvth}") kept.push_back(line);
    ASSERT_EQ(kept.size(), kit_lines.size());
    std::size_t changed = 0;
    for (std::size_t i = 0; i < kept.size(); ++i) changed += kept[i] != kit_lines[i] ? 1 : 0;
    const std::size_t renamed = 3 + expected.bins + (expected.has_delvto ? 1 : 0);
    EXPECT_EQ(changed, renamed);
}

}  // namespace

// Kit devices

TEST(VariantKit, NfetKeepsKitDelvtoTerm) {
    check_kit_variant({"sky130_fd_pr__nfet_01v8", "tt", "nshort_model", 48, Polarity::nmos, true,
                       "sw_vth0_sky130_fd_pr__nfet_01v8"});
    const auto device = ageing::find_device(kit_files("tt"), "sky130_fd_pr__nfet_01v8", "tt");
    EXPECT_EQ(device.file.filename(), "models_fet.spice");
    EXPECT_NE(kit_delvto(device.text).find("swx_vth*("), std::string::npos);
}

TEST(VariantKit, SpecialNfetGetsDelvtoAtTt) {
    check_kit_variant({"sky130_fd_pr__special_nfet_01v8", "tt", "sky130_fd_pr__special_nfet_01v8__model", 2,
                       Polarity::nmos, false, "sky130_fd_pr__special_nfet_01v8__vth0_slope"});
}

TEST(VariantKit, SpecialNfetGetsDelvtoAtFf) {
    check_kit_variant({"sky130_fd_pr__special_nfet_01v8", "ff", "sky130_fd_pr__special_nfet_01v8__model", 2,
                       Polarity::nmos, false, "sky130_fd_pr__special_nfet_01v8__vth0_slope"});
}

TEST(VariantKit, SpecialNfetDiffersBetweenCorners) {
    const std::string device = "sky130_fd_pr__special_nfet_01v8";
    const auto tt = ageing::find_device(kit_files("tt"), device, "tt");
    const auto ff = ageing::find_device(kit_files("ff"), device, "ff");
    EXPECT_EQ(tt.file.filename(), "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice");
    EXPECT_EQ(ff.file.filename(), "sky130_fd_pr__special_nfet_01v8__ff.pm3.spice");
    EXPECT_NE(ageing::aged_variant(tt), ageing::aged_variant(ff));
}

TEST(VariantKit, PfetHvtIsPmos) {
    check_kit_variant({"sky130_fd_pr__pfet_01v8_hvt", "tt", "phighvt_model", 48, Polarity::pmos, true,
                       "sw_vth0_sky130_fd_pr__pfet_01v8_hvt"});
}

TEST(VariantKit, PfetIsPmos) {
    check_kit_variant({"sky130_fd_pr__pfet_01v8", "tt", "pshort_model", 48, Polarity::pmos, true,
                       "sw_vth0_sky130_fd_pr__pfet_01v8"});
}

// Hand-written subcircuits

TEST(VariantCases, MissingDeviceFails) {
    const std::string message = variant_error([] { case_device("probe_absent"); });
    EXPECT_NE(message.find("probe_absent"), std::string::npos) << message;
    EXPECT_NE(message.find("model section cases"), std::string::npos) << message;
}

TEST(VariantCases, DeviceDefinedTwiceFails) {
    const auto files = case_files({"devices.spice", "duplicate.spice"});
    const std::string message = variant_error([&] { ageing::find_device(files, "probe_delvto_number", "cases"); });
    EXPECT_NE(message.find("defined twice"), std::string::npos) << message;
    EXPECT_NE(message.find("duplicate.spice"), std::string::npos) << message;
}

TEST(VariantCases, NoMLineFails) {
    const std::string message = variant_error([] { case_device("probe_no_m"); });
    EXPECT_NE(message.find("probe_no_m"), std::string::npos) << message;
    EXPECT_NE(message.find("no M line"), std::string::npos) << message;
    EXPECT_NE(message.find("model section cases"), std::string::npos) << message;
}

TEST(VariantCases, TwoMLinesFail) {
    const std::string message = variant_error([] { case_device("probe_two_m"); });
    EXPECT_NE(message.find("2 M lines"), std::string::npos) << message;
}

TEST(VariantCases, ModelWithoutCardsFails) {
    const std::string message = variant_error([] { case_device("probe_no_bins"); });
    EXPECT_NE(message.find("probe_missing_model"), std::string::npos) << message;
    EXPECT_NE(message.find("no bins"), std::string::npos) << message;
}

TEST(VariantCases, MixedCardTypesFail) {
    const std::string message = variant_error([] { case_device("probe_mixed"); });
    EXPECT_NE(message.find("mix nmos and pmos"), std::string::npos) << message;
}

TEST(VariantCases, UnclosedDelvtoBraceFails) {
    const std::string text =
        ".subckt probe_open d g s b\n"
        "Mprobe d g s b probe_model l = 1 w = 1 delvto = {0.01*(1+1/l)\n"
        ".model probe_model.0 nmos level = 54\n"
        ".ends probe_open\n";
    const auto device = ageing::parse_device(text, "probe_open", "inline");
    const std::string message = variant_error([&] { ageing::aged_variant(device); });
    EXPECT_NE(message.find("unclosed brace"), std::string::npos) << message;
}

TEST(VariantCases, OtherSubcircuitTextFails) {
    const std::string text = read_text(test::source_path("tests/cases/variant/duplicate.spice"));
    EXPECT_THROW(ageing::parse_device(text, "probe_other", "duplicate.spice"), VariantError);
}

TEST(VariantCases, PlainNumberDelvto) {
    const auto device = case_device("probe_delvto_number");
    EXPECT_EQ(device.bins, 2u);
    const std::string variant = ageing::aged_variant(device);
    EXPECT_NE(variant.find("Mprobe d g s b probe_number_model_aged l={l} w={w} delvto={(0.012) + dvth}\n"
                           "+ mulu0 = {u0_ratio}\n"),
              std::string::npos)
        << variant;
    EXPECT_NE(variant.find(".model probe_number_model_aged.1 nmos"), std::string::npos);
    EXPECT_NE(variant.find(".ends probe_delvto_number_aged\n"), std::string::npos);
}

TEST(VariantCases, QuotedDelvtoAcrossComments) {
    const auto device = case_device("probe_delvto_quoted");
    EXPECT_EQ(device.polarity, Polarity::pmos);
    EXPECT_EQ(device.bins, 1u);
    const std::string variant = ageing::aged_variant(device);
    EXPECT_NE(variant.find(".subckt probe_delvto_quoted_aged d g s b  mult=1 dvth=0 u0_ratio=1\n"), std::string::npos)
        << variant;
    EXPECT_NE(variant.find("* + mulu0 = 1.1\n"
                           "+ delvto = '(sw_probe_vth0*(1+0.1/l)) + dvth'\n"
                           "+ mulu0 = {u0_ratio}\n"
                           ".model probe_quoted_model_aged pmos"),
              std::string::npos)
        << variant;
}

TEST(VariantCases, ActiveMulu0AndNestedBraces) {
    const auto device = case_device("probe_mulu0");
    EXPECT_EQ(device.bins, 3u);
    const std::string variant = ageing::aged_variant(device);
    EXPECT_NE(variant.find("MPROBE d g s b probe_mobility_model_aged l = {l} w = {w}\n"
                           "+ delvto={(sw_probe_vth0*{1+0.1/l}) + dvth} mulu0 = {(sw_probe_u0) * u0_ratio}\n"
                           ".model probe_mobility_model_aged.0 nmos(level"),
              std::string::npos)
        << variant;
    EXPECT_EQ(count_of(variant, "+ mulu0 = {u0_ratio}"), 0u);
    EXPECT_EQ(count_of(variant, ".model probe_mobility_model_aged."), 3u);
}

// Device calls of a cell

TEST(AgedNetlist, HdCallsInMicrometres) {
    const auto calls = ageing::device_calls(read_text(test::source_path("tests/fixtures/hd_inv_2.spice")));
    ASSERT_EQ(calls.size(), 4u);
    EXPECT_EQ(calls[0].instance, "X0");
    EXPECT_EQ(calls[0].device, "sky130_fd_pr__nfet_01v8");
    EXPECT_DOUBLE_EQ(calls[0].w, 0.65);
    EXPECT_DOUBLE_EQ(calls[0].l, 0.15);
    EXPECT_DOUBLE_EQ(calls[0].m, 1.0);
    EXPECT_EQ(calls[1].device, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_DOUBLE_EQ(calls[1].w, 1.0);
    EXPECT_DOUBLE_EQ(calls[1].l, 0.15);
}

TEST(AgedNetlist, HdCallsKeepTheirNodes) {
    const auto calls = ageing::device_calls(read_text(test::source_path("tests/fixtures/hd_inv_2.spice")));
    ASSERT_EQ(calls.size(), 4u);
    using Nodes = std::vector<std::string>;
    EXPECT_EQ(calls[0].nodes, (Nodes{"Y", "A", "VGND", "VNB"}));
    EXPECT_EQ(calls[1].nodes, (Nodes{"VPWR", "A", "Y", "VPB"}));
    EXPECT_EQ(calls[2].nodes, (Nodes{"VGND", "A", "Y", "VNB"}));
    EXPECT_EQ(calls[3].nodes, (Nodes{"Y", "A", "VPWR", "VPB"}));
}

TEST(AgedNetlist, ConvertedHdllCallsWithMultiplier) {
    std::vector<kit::Rewrite> rewrites;
    const auto converted = kit::convert_cdl_subckt(read_text(test::source_path("tests/fixtures/hdll_inv_2.cdl")),
                                                   "sky130_fd_sc_hdll__inv_2", rewrites);
    const auto calls = ageing::device_calls(converted.text);
    ASSERT_EQ(calls.size(), 2u);
    EXPECT_EQ(calls[0].instance, "XMIN1");
    EXPECT_EQ(calls[0].nodes, (std::vector<std::string>{"Y", "A", "VGND", "VNB"}));
    EXPECT_EQ(calls[0].device, "sky130_fd_pr__nfet_01v8");
    EXPECT_DOUBLE_EQ(calls[0].w, 0.65);
    EXPECT_DOUBLE_EQ(calls[0].l, 0.15);
    EXPECT_DOUBLE_EQ(calls[0].m, 2.0);
    EXPECT_EQ(calls[1].device, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_DOUBLE_EQ(calls[1].w, 1.0);
    EXPECT_DOUBLE_EQ(calls[1].l, 0.18);
    EXPECT_DOUBLE_EQ(calls[1].m, 2.0);
}

TEST(AgedNetlist, SpacedParametersOnContinuation) {
    const std::string text =
        ".subckt probe_cell A Y VGND VNB\n"
        "X5 Y A VGND VNB sky130_fd_pr__nfet_01v8\n"
        "* sizes follow\n"
        "+ w = 0.42 l= 0.15 m =3\n"
        "X6 Y A probe_other_cell\n"
        "M7 Y A VGND VNB probe_model w=1 l=1\n"
        ".ends probe_cell\n";
    const auto calls = ageing::device_calls(text);
    ASSERT_EQ(calls.size(), 1u);
    EXPECT_EQ(calls[0].instance, "X5");
    EXPECT_EQ(calls[0].nodes, (std::vector<std::string>{"Y", "A", "VGND", "VNB"}));
    EXPECT_DOUBLE_EQ(calls[0].w, 0.42);
    EXPECT_DOUBLE_EQ(calls[0].l, 0.15);
    EXPECT_DOUBLE_EQ(calls[0].m, 3.0);
}

TEST(AgedNetlist, GarbledWidthFails) {
    const std::string text = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6.5 l=0.15\n";
    const std::string message = variant_error([&] { ageing::device_calls(text); });
    EXPECT_NE(message.find("X0"), std::string::npos) << message;
    EXPECT_NE(message.find("w=0.6.5"), std::string::npos) << message;
}

TEST(AgedNetlist, MissingOrZeroSizeFails) {
    const std::string no_length = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n";
    EXPECT_NE(variant_error([&] { ageing::device_calls(no_length); }).find("no l="), std::string::npos);
    const std::string zero_width = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0 l=0.15\n";
    EXPECT_NE(variant_error([&] { ageing::device_calls(zero_width); }).find("not a positive number"),
              std::string::npos);
}

// Aged subcircuit

TEST(AgedNetlist, Inv2CallsCarryTheirOwnParameters) {
    const std::string fresh = read_text(test::source_path("tests/fixtures/hd_inv_2.spice"));
    const std::map<std::string, AgedParameters> by_instance = {
        {"X0", {0.0312, 0.65}},
        {"X1", {-0.0045, 1.0}},
        {"X2", {0.0312345678901234, 0.65}},
        {"X3", {-0.0046, 1.0}},
    };
    const std::string aged = ageing::age_subcircuit(fresh, [&](const DeviceCall& call) {
        return by_instance.at(call.instance);
    });

    const auto fresh_lines = lines_of(fresh);
    const auto aged_lines = lines_of(aged);
    ASSERT_EQ(aged_lines.size(), fresh_lines.size());
    EXPECT_EQ(aged_lines[0], fresh_lines[0]);
    EXPECT_EQ(aged_lines[1], fresh_lines[1]);
    EXPECT_EQ(aged_lines[2], "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_aged w=650000u l=150000u dvth=0.0312 u0_ratio=0.65");
    EXPECT_EQ(aged_lines[3],
              "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt_aged w=1e+06u l=150000u dvth=-0.0045 u0_ratio=1");
    EXPECT_EQ(aged_lines[4],
              "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8_aged w=650000u l=150000u dvth=0.0312345678901 u0_ratio=0.65");
    EXPECT_EQ(aged_lines[5],
              "X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt_aged w=1e+06u l=150000u dvth=-0.0046 u0_ratio=1");
    EXPECT_EQ(aged_lines[6], fresh_lines[6]);
}

TEST(AgedNetlist, ContinuationGetsTheParameters) {
    const std::string text =
        ".subckt probe_cell A Y VGND VNB\n"
        "X5 Y A VGND VNB sky130_fd_pr__nfet_01v8\n"
        "* sizes follow\n"
        "+ w = 0.42 l= 0.15\n"
        ".ends probe_cell\n";
    const std::string aged = ageing::age_subcircuit(text, [](const DeviceCall&) { return AgedParameters{0.02, 0.8}; });
    EXPECT_EQ(aged,
              ".subckt probe_cell A Y VGND VNB\n"
              "X5 Y A VGND VNB sky130_fd_pr__nfet_01v8_aged\n"
              "* sizes follow\n"
              "+ w = 0.42 l= 0.15 dvth=0.02 u0_ratio=0.8\n"
              ".ends probe_cell\n");
}

TEST(AgedNetlist, AlreadyAgedCallFails) {
    const std::string text = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_aged w=0.65 l=0.15 dvth=0.01 u0_ratio=1\n";
    const std::string message =
        variant_error([&] { ageing::age_subcircuit(text, [](const DeviceCall&) { return AgedParameters{}; }); });
    EXPECT_NE(message.find("already carries"), std::string::npos) << message;
}

// SPICE values

TEST(SpiceValue, ScaleSuffixes) {
    const std::vector<std::pair<std::string, double>> cases = {
        {"650000u", 0.65}, {"1e+06u", 1.0}, {"0.65", 0.65}, {"1meg", 1e6},   {"1MEG", 1e6},
        {"2M", 2e-3},      {"3k", 3e3},     {"7g", 7e9},    {"1t", 1e12},    {"2n", 2e-9},
        {"5f", 5e-15},     {"4p", 4e-12},   {"2a", 2e-18},  {"1mil", 25.4e-6}, {"-1.5e-3", -1.5e-3},
        {".5", 0.5},       {"5.", 5.0},     {"+2", 2.0},
    };
    for (const auto& [text, expected] : cases) {
        const auto value = spice::parse_spice_value(text);
        ASSERT_TRUE(value.has_value()) << text;
        EXPECT_DOUBLE_EQ(*value, expected) << text;
    }
}

TEST(SpiceValue, UnitLettersAfterSuffixIgnored) {
    EXPECT_DOUBLE_EQ(*spice::parse_spice_value("10pF"), 10e-12);
    EXPECT_DOUBLE_EQ(*spice::parse_spice_value("1megohm"), 1e6);
    EXPECT_DOUBLE_EQ(*spice::parse_spice_value("5V"), 5.0);
}

TEST(SpiceValue, GarbledTextGivesNothing) {
    for (const std::string text : {"", "u", "abc", "1.2.3", "1u2", "1 u", "{w}", ".", "-", "1e+", "nan", "--1"})
        EXPECT_FALSE(spice::parse_spice_value(text).has_value()) << "'" << text << "'";
}
