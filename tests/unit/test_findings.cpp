// Findings tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

#include "report/findings.h"

using namespace probecap::report;
using probecap::kit::KitPin;

namespace fs = std::filesystem;

namespace {

const Bound spec_bound{5.0, 0.05};
const double nan_value = std::numeric_limits<double>::quiet_NaN();

fs::path source_path(const std::string& relative) { return fs::path(PROBECAP_SOURCE_DIR) / relative; }

fs::path case_path(const std::string& relative) { return source_path("tests/cases/findings/" + relative); }

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream out(path);
    out << text;
}

// Relative tolerance tight enough to catch a factor of 2 or a swapped edge
void expect_close(double actual, double expected) {
    EXPECT_NEAR(actual, expected, 1e-9 * std::max(1.0, std::fabs(expected))) << "expected " << expected;
}

KitPin kit_pin(const std::string& name, std::optional<double> rise, std::optional<double> fall,
               std::optional<double> capacitance) {
    KitPin pin;
    pin.name = name;
    pin.direction = "input";
    pin.kit_rise_capacitance = rise;
    pin.kit_fall_capacitance = fall;
    pin.kit_capacitance = capacitance;
    return pin;
}

Row row_of(double hd, double hdll, double hd_error, double hdll_error) {
    Row row;
    row.corner = "tt_025C_1v80";
    row.cell = "inv_2";
    row.pin = "A";
    row.edge = "rise";
    row.hd.value = hd;
    row.hdll.value = hdll;
    row.hd.error_percent = hd_error;
    row.hdll.error_percent = hdll_error;
    row.difference = difference(hd, hdll);
    return row;
}

CellSource case_source(const std::string& library) {
    const std::string pair = library + "__tt_025C_1v80";
    const CornerKit corner = read_corner_kit(case_path("corners/" + pair + ".json"));
    CellSource source;
    source.result = read_cell_result(case_path("results/" + pair + "/" + library + "__nand3_2.json"));
    source.kit = corner.cells.at(library + "__nand3_2");
    source.unit_femtofarads = corner.unit_femtofarads;
    return source;
}

const Row& find_row(const std::vector<Row>& rows, const std::string& pin, const std::string& edge) {
    for (const auto& row : rows)
        if (row.pin == pin && row.edge == edge) return row;
    throw std::runtime_error("no row " + pin + " " + edge);
}

template <typename Call>
std::string thrown_message(Call call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

// Copy of the findings cases laid out as a project build
struct CaseTree {
    fs::path root;
    probecap::app::CommonOptions options;
    FindingsOptions findings;

    explicit CaseTree(const std::string& name, double median_limit = 25.0) {
        const char* pdk_root = std::getenv("PDK_ROOT");
        if (pdk_root == nullptr || *pdk_root == '\0')
            throw std::runtime_error("PDK_ROOT is not set, the case configuration names kit paths");
        root = fs::temp_directory_path() / ("probecap_findings_" + name + "_" + std::to_string(getpid()));
        fs::remove_all(root);
        fs::create_directories(root / "config");
        fs::copy_file(case_path("probecap.toml"), root / "config/probecap.toml");
        write_text(root / "config/spec.toml",
                   "[capacitance]\ndirect_bound_pct = 5.0\ndirect_bound_ff = 0.05\nkit_median_pct_plain = " +
                       std::to_string(median_limit) + "\n");
        fs::create_directories(root / "build/results");
        fs::copy(case_path("corners"), root / "build/corners", fs::copy_options::recursive);
        fs::copy(case_path("results"), root / "build/results/fresh", fs::copy_options::recursive);

        options.config = root / "config/probecap.toml";
        options.build = root / "build";
        findings.output_dir = root / "reports";
        findings.script = source_path("scripts/findings/histogram.gp");
    }
    ~CaseTree() { fs::remove_all(root); }
};

}  // namespace

// Difference and error

TEST(FindingsArithmetic, DifferenceInFemtofaradsAndPercentOfHd) {
    std::cout << "findings: hd - hdll of 4.40 and 4.55 fF" << std::endl;
    const Difference result = difference(4.40, 4.55);
    expect_close(result.femtofarads, -0.15);
    expect_close(result.percent, -0.15 / 4.40 * 100);
    expect_close(difference(4.55, 4.40).percent, 0.15 / 4.55 * 100);
}

TEST(FindingsArithmetic, DifferenceOfZeroOrGarbledValueFails) {
    EXPECT_THROW(difference(0.0, 1.0), FindingsError);
    EXPECT_THROW(difference(nan_value, 1.0), FindingsError);
    EXPECT_THROW(difference(1.0, nan_value), FindingsError);
}

TEST(FindingsArithmetic, ErrorAgainstTheKit) {
    std::cout << "findings: error of 4.40 fF against 4.00 fF" << std::endl;
    expect_close(error_percent(4.40, 4.00), 10.0);
    expect_close(error_percent(4.10, 5.00), -18.0);
    EXPECT_THROW(error_percent(4.0, 0.0), FindingsError);
    EXPECT_THROW(error_percent(4.0, -1.0), FindingsError);
    EXPECT_THROW(error_percent(4.0, nan_value), FindingsError);
    EXPECT_THROW(error_percent(nan_value, 4.0), FindingsError);
}

// Kit values

TEST(FindingsKit, EdgeValuesInCapacitiveLoadUnits) {
    const KitPin pin = kit_pin("A", 0.004642, 0.004276, 0.004459);
    const KitReference rise = kit_reference(pin, true, 1000.0);
    const KitReference fall = kit_reference(pin, false, 1000.0);
    expect_close(rise.femtofarads, 4.642);
    expect_close(fall.femtofarads, 4.276);
    EXPECT_FALSE(rise.from_capacitance);
    EXPECT_FALSE(fall.from_capacitance);
}

TEST(FindingsKit, PinWithOnlyCapacitanceComparesBothEdges) {
    std::cout << "findings: three-state output with only capacitance" << std::endl;
    const KitPin pin = kit_pin("Z", std::nullopt, std::nullopt, 0.005204);
    const KitReference rise = kit_reference(pin, true, 1000.0);
    const KitReference fall = kit_reference(pin, false, 1000.0);
    expect_close(rise.femtofarads, 5.204);
    expect_close(fall.femtofarads, 5.204);
    EXPECT_TRUE(rise.from_capacitance);
    EXPECT_TRUE(fall.from_capacitance);
}

TEST(FindingsKit, PinWithNoKitValueFails) {
    const KitPin pin = kit_pin("Z", std::nullopt, std::nullopt, std::nullopt);
    EXPECT_THROW(kit_reference(pin, true, 1000.0), FindingsError);
    EXPECT_THROW(kit_reference(pin, false, 1000.0), FindingsError);
    const KitPin rise_only = kit_pin("A", 0.004, std::nullopt, std::nullopt);
    EXPECT_NO_THROW(kit_reference(rise_only, true, 1000.0));
    EXPECT_THROW(kit_reference(rise_only, false, 1000.0), FindingsError);
}

TEST(FindingsKit, GarbledKitValueFails) {
    EXPECT_THROW(kit_reference(kit_pin("A", nan_value, 0.004, 0.004), true, 1000.0), FindingsError);
    EXPECT_THROW(kit_reference(kit_pin("A", -0.004, 0.004, 0.004), true, 1000.0), FindingsError);
    EXPECT_THROW(kit_reference(kit_pin("A", 0.004, 0.004, 0.0), true, 0.0), FindingsError);

    std::cout << "findings: corner record with a kit value written as text" << std::endl;
    std::string text = read_text(case_path("corners/sky130_fd_sc_hd__tt_025C_1v80.json"));
    const std::string value = "\"kit_rise_capacitance\": 0.004,";
    ASSERT_NE(text.find(value), std::string::npos);
    text.replace(text.find(value), value.size(), "\"kit_rise_capacitance\": \"0.0O4\",");
    const std::string message = thrown_message([&] { parse_corner_kit(text, "garbled.json"); });
    EXPECT_NE(message.find("garbled.json"), std::string::npos) << message;
}

// Median and gate

TEST(FindingsMedian, OddAndEvenCounts) {
    expect_close(median({9.0, 1.0, 5.0}), 5.0);
    expect_close(median({18.0, 5.0, 12.5, 10.0, 7.5, 14.0}), 11.25);
    expect_close(median({4.0}), 4.0);
    EXPECT_THROW(median({}), FindingsError);
    EXPECT_THROW(median({1.0, nan_value}), FindingsError);
}

TEST(FindingsMedian, GateJustInsideAndJustPast) {
    std::cout << "findings: median gate at 25 %" << std::endl;
    EXPECT_TRUE(median_passes(24.999, 25.0));
    EXPECT_TRUE(median_passes(25.0, 25.0));
    EXPECT_FALSE(median_passes(25.001, 25.0));
}

// Worst-case picks

TEST(FindingsPicks, LargestDifferenceInBothOrders) {
    const Row small = row_of(4.0, 4.1, 0, 0);
    const Row large = row_of(4.0, 3.7, 0, 0);
    EXPECT_EQ(largest_difference({small, large}), 1u);
    EXPECT_EQ(largest_difference({large, small}), 0u);

    // a negative difference larger in size wins over a positive one
    const Row negative = row_of(4.0, 4.5, 0, 0);
    EXPECT_EQ(largest_difference({large, negative}), 1u);
    EXPECT_EQ(largest_difference({negative, large}), 0u);
    EXPECT_THROW(largest_difference({}), FindingsError);
}

TEST(FindingsPicks, WorstErrorInBothOrdersAndLibraries) {
    const Row mild = row_of(4.0, 4.0, -5.0, 8.0);
    const Row bad_hd = row_of(4.0, 4.0, -30.0, 2.0);
    const Row bad_hdll = row_of(4.0, 4.0, 1.0, 40.0);

    ErrorPick pick = worst_error({mild, bad_hd});
    EXPECT_EQ(pick.row, 1u);
    EXPECT_FALSE(pick.hdll);
    pick = worst_error({bad_hd, mild});
    EXPECT_EQ(pick.row, 0u);
    EXPECT_FALSE(pick.hdll);

    pick = worst_error({bad_hd, bad_hdll});
    EXPECT_EQ(pick.row, 1u);
    EXPECT_TRUE(pick.hdll);
    pick = worst_error({bad_hdll, bad_hd});
    EXPECT_EQ(pick.row, 0u);
    EXPECT_TRUE(pick.hdll);

    // hdll worse than hd within one row, and the other way round
    EXPECT_TRUE(worst_error({mild}).hdll);
    EXPECT_FALSE(worst_error({row_of(4.0, 4.0, 8.0, -5.0)}).hdll);
    EXPECT_THROW(worst_error({}), FindingsError);
}

// Measurement bound

TEST(FindingsBound, PercentBranchJustInsideAndJustPast) {
    std::cout << "findings: 5 % branch at 4 fF" << std::endl;
    expect_close(bound_femtofarads(4.0, spec_bound), 0.2);
    EXPECT_FALSE(over_bound(4.0, 4.199, spec_bound));
    EXPECT_TRUE(over_bound(4.0, 4.201, spec_bound));
    EXPECT_FALSE(over_bound(4.0, 3.801, spec_bound));
    EXPECT_TRUE(over_bound(4.0, 3.799, spec_bound));
}

TEST(FindingsBound, FemtofaradBranchJustInsideAndJustPast) {
    std::cout << "findings: 0.05 fF branch at 0.5 fF" << std::endl;
    expect_close(bound_femtofarads(0.5, spec_bound), 0.05);
    EXPECT_FALSE(over_bound(0.5, 0.549, spec_bound));
    EXPECT_TRUE(over_bound(0.5, 0.551, spec_bound));
    EXPECT_FALSE(over_bound(0.5, 0.451, spec_bound));
    EXPECT_TRUE(over_bound(0.5, 0.449, spec_bound));
}

TEST(FindingsBound, OverBoundRowsInOrder) {
    const std::vector<Row> rows = {row_of(4.0, 4.3, 0, 0), row_of(4.0, 4.1, 0, 0), row_of(2.0, 1.8, 0, 0)};
    EXPECT_EQ(over_bound_rows(rows, spec_bound), (std::vector<std::size_t>{0, 2}));
}

TEST(FindingsLimits, ReadFromTheSpecification) {
    const Limits limits = read_limits(source_path("config/spec.toml"));
    EXPECT_GT(limits.direct.percent, 0);
    EXPECT_GT(limits.direct.femtofarads, 0);
    EXPECT_GT(limits.kit_median_percent, 0);
}

TEST(FindingsLimits, MissingOrGarbledLimitFails) {
    const std::string complete = "[capacitance]\ndirect_bound_pct = 5.0\ndirect_bound_ff = 0.05\n";
    EXPECT_THROW(parse_limits(complete, "spec.toml"), FindingsError);
    const Limits limits = parse_limits(complete + "kit_median_pct_plain = 25\n", "spec.toml");
    expect_close(limits.kit_median_percent, 25.0);
    EXPECT_THROW(parse_limits(complete + "kit_median_pct_plain = \"25\"\n", "spec.toml"), FindingsError);
    EXPECT_THROW(parse_limits(complete + "kit_median_pct_plain = -25.0\n", "spec.toml"), FindingsError);
    EXPECT_THROW(parse_limits("kit_median_pct_plain = 25.0\n", "spec.toml"), FindingsError);
    EXPECT_THROW(read_limits(case_path("no_such_spec.toml")), FindingsError);
}

// Ramp, histogram and digest

TEST(FindingsRamp, RampBetweenThresholds) {
    // 204.12 ps full swing x (80 - 20) / 100 = 122.47 ps
    expect_close(threshold_ramp(2.0412416666666668e-10, 20, 80), 1.2247450000000001e-10);
    expect_close(threshold_ramp(1.5e-10, 30, 70), 0.6e-10);
    EXPECT_THROW(threshold_ramp(1.5e-10, 80, 20), FindingsError);
    EXPECT_THROW(threshold_ramp(0.0, 20, 80), FindingsError);

    CornerSection section;
    section.corner = "tt_025C_1v80";
    section.hd_slew = {20, 80, 20, 80};
    section.hdll_slew = {20, 80, 20, 80};
    section.hd_ramp = {1.2e-10, 1.2e-10};
    section.hdll_ramp = {0.9e-10, 0.9e-10};
    EXPECT_EQ(ramp_sentence(section), "At tt_025C_1v80 the 20-80 % input ramp is 120.0 ps in hd and 90.0 ps in hdll.");
    section.hdll_slew = {30, 70, 30, 70};
    EXPECT_NE(ramp_sentence(section).find("90.0 ps rising (30-70 %)"), std::string::npos) << ramp_sentence(section);
}

TEST(FindingsHistogram, FivePercentBins) {
    const std::vector<Bin> bins = histogram({-12.0, -10.0, -0.1, 0.0, 4.9, 5.0}, 5.0);
    ASSERT_EQ(bins.size(), 5u);
    expect_close(bins[0].lower, -15.0);
    expect_close(bins[4].upper, 10.0);
    EXPECT_EQ(bins[0].count, 1u);  // -12
    EXPECT_EQ(bins[1].count, 1u);  // -10
    EXPECT_EQ(bins[2].count, 1u);  // -0.1
    EXPECT_EQ(bins[3].count, 2u);  // 0 and 4.9
    EXPECT_EQ(bins[4].count, 1u);  // 5
    EXPECT_EQ(histogram({-40.0, 12.0}, 5.0).size(), 11u);
    EXPECT_THROW(histogram({}, 5.0), FindingsError);
    EXPECT_THROW(histogram({1.0}, 0.0), FindingsError);
}

TEST(FindingsDigest, SortedKeys) {
    // printf 'a\nb\n' | sha256sum
    EXPECT_EQ(keys_digest({"b", "a"}), "911169ddaaf146aff539f58c26c489af3b892dff0fe283c1c264c65ae5aa59a2");
    EXPECT_EQ(keys_digest({"a", "b"}), keys_digest({"b", "a"}));
}

TEST(FindingsDigest, FolderWithoutGit) {
    const fs::path folder = fs::temp_directory_path() / ("probecap_findings_nogit_" + std::to_string(getpid()));
    fs::create_directories(folder);
    EXPECT_EQ(describe_checkout(folder), "no git checkout");
    EXPECT_EQ(describe_checkout(folder / "absent"), "no git checkout");
    fs::remove_all(folder);
}

// Result files

TEST(FindingsResults, ReadCaseResult) {
    const CellResult result =
        read_cell_result(case_path("results/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__nand3_2.json"));
    EXPECT_EQ(result.cell, "sky130_fd_sc_hd__nand3_2");
    EXPECT_EQ(result.ngspice, "ngspice-45");
    expect_close(result.written.at("B").fall, 3.80);
    ASSERT_TRUE(result.miller.at("A").has_value());
    expect_close(result.miller.at("A")->rise, 1.40);
    EXPECT_FALSE(result.miller.at("C").has_value());
}

TEST(FindingsResults, MissingOrGarbledResultFails) {
    const std::string text =
        read_text(case_path("results/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__nand3_2.json"));
    const auto replaced = [&](const std::string& from, const std::string& to) {
        std::string changed = text;
        const std::size_t at = changed.find(from);
        if (at == std::string::npos) throw std::runtime_error("case text has no " + from);
        return changed.replace(at, from.size(), to);
    };

    std::cout << "findings: garbled written value" << std::endl;
    const std::string message = thrown_message(
        [&] { parse_cell_result(replaced("\"rise_ff\": 4.20", "\"rise_ff\": \"4.2O\""), "garbled.json"); });
    EXPECT_NE(message.find("garbled.json written B"), std::string::npos) << message;

    EXPECT_THROW(parse_cell_result(replaced("\"C\": \"none\"", "\"C\": \"nothing\""), "x.json"), FindingsError);
    EXPECT_THROW(parse_cell_result(replaced("\"written\"", "\"values\""), "x.json"), FindingsError);
    EXPECT_THROW(parse_cell_result(replaced("\"fall\": 2.0e-10", "\"fall\": 0"), "x.json"), FindingsError);
    EXPECT_THROW(parse_cell_result(text.substr(0, text.size() / 2), "x.json"), FindingsError);
    EXPECT_THROW(read_cell_result(case_path("results/no_such_cell.json")), FindingsError);
}

// Rows of one cell

TEST(FindingsRows, HandCalculationOfNand3A) {
    std::cout << "findings: hand calculation of nand3_2 A at tt" << std::endl;
    const std::vector<Row> rows =
        cell_rows("nand3_2", case_source("sky130_fd_sc_hd"), case_source("sky130_fd_sc_hdll"));
    ASSERT_EQ(rows.size(), 6u);
    EXPECT_EQ(rows[0].pin, "A");
    EXPECT_EQ(rows[0].edge, "rise");
    EXPECT_EQ(rows[5].pin, "C");
    EXPECT_EQ(rows[5].edge, "fall");

    // A rise: hd 4.40 fF, hdll 4.55 fF, kit hd 0.0040 pF, kit hdll 0.0050 pF, Miller hd 1.40, hdll 1.20
    //   hd - hdll = -0.15 fF, -0.15 / 4.40 = -3.4090909 % of hd
    //   error hd = (4.40 - 4.00) / 4.00 = +10 %, error hdll = (4.55 - 5.00) / 5.00 = -9 %
    const Row& rise = find_row(rows, "A", "rise");
    expect_close(rise.difference.femtofarads, -0.15);
    expect_close(rise.difference.percent, -3.409090909090909);
    expect_close(rise.hd.kit.femtofarads, 4.00);
    expect_close(rise.hd.error_percent, 10.0);
    expect_close(rise.hdll.error_percent, -9.0);
    ASSERT_TRUE(rise.hd.miller && rise.hdll.miller);
    expect_close(*rise.hd.miller, 1.40);
    expect_close(*rise.hdll.miller, 1.20);

    // A fall: hd 4.10 against 5.00 fF = -18 %, Miller hd 1.10
    const Row& fall = find_row(rows, "A", "fall");
    expect_close(fall.difference.femtofarads, 0.05);
    expect_close(fall.hd.error_percent, -18.0);
    expect_close(*fall.hd.miller, 1.10);

    // C has no held case
    EXPECT_FALSE(find_row(rows, "C", "rise").hd.miller.has_value());

    // |error| hd: 10, 18, 12.5, 5, 14, 7.5, median (10 + 12.5) / 2 = 11.25 %
    // |error| hdll: 9, 10, 7.5, 30, 15, 5, median (9 + 10) / 2 = 9.5 %
    expect_close(median(absolute_errors(rows, false)), 11.25);
    expect_close(median(absolute_errors(rows, true)), 9.5);

    // C rise: |4.30 - 4.60| = 0.30 fF > 5 % of 4.30 = 0.215 fF, the only row beyond the bound
    EXPECT_EQ(over_bound_rows(rows, spec_bound), (std::vector<std::size_t>{4}));
    EXPECT_EQ(largest_difference(rows), 4u);
    const ErrorPick worst = worst_error(rows);
    EXPECT_EQ(rows[worst.row].pin, "B");
    EXPECT_EQ(rows[worst.row].edge, "fall");
    EXPECT_TRUE(worst.hdll);
    expect_close(rows[worst.row].hdll.error_percent, 30.0);
}

TEST(FindingsRows, PinWithNoKitValueFailsByName) {
    CellSource hd = case_source("sky130_fd_sc_hd");
    const CellSource hdll = case_source("sky130_fd_sc_hdll");
    for (auto& pin : hd.kit.pins) {
        if (pin.name != "B") continue;
        pin.kit_rise_capacitance.reset();
        pin.kit_fall_capacitance.reset();
        pin.kit_capacitance.reset();
    }
    const std::string message = thrown_message([&] { cell_rows("nand3_2", hd, hdll); });
    EXPECT_NE(message.find("sky130_fd_sc_hd tt_025C_1v80 nand3_2 pin B"), std::string::npos) << message;
}

TEST(FindingsRows, CapacitanceOnlyPinLabelled) {
    CellSource hd = case_source("sky130_fd_sc_hd");
    const CellSource hdll = case_source("sky130_fd_sc_hdll");
    for (auto& pin : hd.kit.pins) {
        if (pin.name != "C") continue;
        pin.kit_rise_capacitance.reset();
        pin.kit_fall_capacitance.reset();
        pin.kit_capacitance = 0.0043;
    }
    const std::vector<Row> rows = cell_rows("nand3_2", hd, hdll);
    for (const std::string edge : {"rise", "fall"}) {
        const Row& row = find_row(rows, "C", edge);
        EXPECT_TRUE(row.hd.kit.from_capacitance);
        expect_close(row.hd.kit.femtofarads, 4.3);
        EXPECT_FALSE(row.hdll.kit.from_capacitance);
    }
    RunInfo run{"fresh", "abc1234", "ngspice-45", "00", 2};
    CornerSection section;
    section.corner = "tt_025C_1v80";
    section.hd_slew = section.hdll_slew = {20, 80, 20, 80};
    section.hd_ramp = section.hdll_ramp = {1e-10, 1e-10};
    section.rows = rows;
    const std::string markdown = findings_markdown(run, {section}, {spec_bound, 25.0}, {}, {});
    EXPECT_NE(markdown.find("| 4.300 (capacitance) |"), std::string::npos) << markdown;
    EXPECT_NE(markdown.find("| none | none |"), std::string::npos) << markdown;
}

TEST(FindingsRows, PinWrittenInOneLibraryOnlyFails) {
    const CellSource hd = case_source("sky130_fd_sc_hd");
    CellSource hdll = case_source("sky130_fd_sc_hdll");
    hdll.result.written.erase("C");
    EXPECT_THROW(cell_rows("nand3_2", hd, hdll), FindingsError);
    hdll = case_source("sky130_fd_sc_hdll");
    hdll.result.miller.erase("A");
    EXPECT_THROW(cell_rows("nand3_2", hd, hdll), FindingsError);
}

// Whole command on the cases

TEST(FindingsRun, WritesReportAndHistograms) {
    std::cout << "findings: probecap findings on the case tree" << std::endl;
    const CaseTree tree("pass");
    EXPECT_EQ(run_findings(tree.options, tree.findings), 0);

    const std::string report = read_text(tree.findings.output_dir / "findings.md");
    EXPECT_EQ(report.rfind("This file is generated by `make findings`", 0), 0u);
    EXPECT_NE(report.find("1d9889ed079355463f44abbfcbaaaaa23d4815d67dead3103af9fb2f93cd43b5"), std::string::npos);
    EXPECT_NE(report.find("20-80 % input ramp is 120.0 ps in hd and 90.0 ps in hdll"), std::string::npos);
    EXPECT_NE(report.find("| hdll | tt_025C_1v80 | 6 | 9.5 | 25.0 | pass |"), std::string::npos) << report;
    EXPECT_NE(report.find("| tt_025C_1v80 | nand3_2 | C | rise | 4.300 | 4.600 | -0.300 | 0.215 |"),
              std::string::npos);
    for (const std::string library : {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}) {
        const fs::path plot = tree.findings.output_dir / "findings" / ("error_" + library + "__tt_025C_1v80.svg");
        EXPECT_TRUE(fs::is_regular_file(plot)) << plot;
        EXPECT_NE(report.find("(findings/" + plot.filename().string() + ")"), std::string::npos);
        EXPECT_FALSE(fs::exists(tree.options.build / "findings" / ("error_" + library + "__tt_025C_1v80.dat")));
    }
}

TEST(FindingsRun, MedianAboveTheLimitFails) {
    std::cout << "findings: median limit 10 %, hd at 11.25 % must fail" << std::endl;
    const CaseTree tree("gate", 10.0);
    EXPECT_EQ(run_findings(tree.options, tree.findings), 1);
    const std::string report = read_text(tree.findings.output_dir / "findings.md");
    EXPECT_NE(report.find("| hd | tt_025C_1v80 | 6 |"), std::string::npos);
    EXPECT_NE(report.find("| 10.0 | FAIL |"), std::string::npos) << report;
    EXPECT_NE(report.find("| hdll | tt_025C_1v80 | 6 | 9.5 | 10.0 | pass |"), std::string::npos) << report;
}

TEST(FindingsRun, MissingResultFileFails) {
    const CaseTree tree("missing");
    const fs::path result =
        tree.options.build / "results/fresh/sky130_fd_sc_hdll__tt_025C_1v80/sky130_fd_sc_hdll__nand3_2.json";
    fs::remove(result);
    const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
    EXPECT_NE(message.find(result.string()), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(tree.findings.output_dir / "findings.md"));
}

TEST(FindingsRun, FailedGnuplotRunFails) {
    std::cout << "findings: histogram script that does not exist" << std::endl;
    CaseTree tree("gnuplot");
    tree.findings.script = case_path("no_such_script.gp");
    EXPECT_THROW(run_findings(tree.options, tree.findings), FindingsError);
    tree.findings.gnuplot = "probecap-no-such-gnuplot";
    tree.findings.script = source_path("scripts/findings/histogram.gp");
    EXPECT_THROW(run_findings(tree.options, tree.findings), FindingsError);
    EXPECT_FALSE(fs::exists(tree.findings.output_dir / "findings.md"));
}
