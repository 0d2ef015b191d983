// Findings tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

#include <nlohmann/json.hpp>

#include "report/aged_findings.h"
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

CellSource case_source(const std::string& library, const std::string& liberty_text = "") {
    const std::string pair = library + "__tt_025C_1v80";
    const CornerKit corner = read_corner_kit(case_path("corners/" + pair + ".json"));
    const fs::path liberty_path = case_path("lib/" + pair + ".lib");
    const probecap::kit::LibertyGroup written =
        liberty_text.empty() ? read_written_library(liberty_path, {library + "__nand3_2"})
                             : probecap::kit::parse_liberty(liberty_text, liberty_path.string());
    CellSource source;
    source.result = read_cell_result(case_path("results/" + pair + "/" + library + "__nand3_2.json"));
    source.kit = corner.cells.at(library + "__nand3_2");
    source.written = written_cell_values(written, source.kit, liberty_path.string());
    source.unit_femtofarads = corner.unit_femtofarads;
    return source;
}

// Case text with one piece replaced; throws when the piece is absent
std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    std::string changed = text;
    const std::size_t at = changed.find(from);
    if (at == std::string::npos) throw std::runtime_error("case text has no " + from);
    return changed.replace(at, from.size(), to);
}

MillerEdge miller_of(double least, double greatest) {
    MillerEdge edge;
    edge.written = "A=1 C=1";
    edge.distance = 1;
    edge.least_ff = least;
    edge.least_held = "A=0 C=1";
    edge.greatest_ff = greatest;
    edge.greatest_held = "A=1 C=0";
    return edge;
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
                       std::to_string(median_limit) + "\nkit_median_pct_extracted = 10.0\n");
        fs::create_directories(root / "build/results");
        fs::copy(case_path("corners"), root / "build/corners", fs::copy_options::recursive);
        fs::copy(case_path("results"), root / "build/results/fresh", fs::copy_options::recursive);
        fs::create_directories(root / "build/lib");
        fs::copy(case_path("lib"), root / "build/lib/fresh", fs::copy_options::recursive);

        options.config = root / "config/probecap.toml";
        options.build = root / "build";
        findings.output_dir = root / "reports";
        findings.script = source_path("scripts/findings/histogram.gp");
    }
    ~CaseTree() { fs::remove_all(root); }
};

std::string all_replaced(std::string text, const std::string& from, const std::string& to) {
    for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

// Add ff_100C_1v95 to the case tree with every value as at tt but hd nand3_2 A rise, whose
// written value is 10 % higher (4.84 fF) and kit value 5 % higher (4.2 fF), and give the ratio.
void add_ff_corner(const CaseTree& tree) {
    const std::string tt = "tt_025C_1v80", ff = "ff_100C_1v95";
    for (const std::string library : {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}) {
        const bool hd = library == "sky130_fd_sc_hd";
        std::string corner = all_replaced(read_text(case_path("corners/" + library + "__" + tt + ".json")), tt, ff);
        if (hd) corner = replaced(corner, "\"kit_rise_capacitance\": 0.004,", "\"kit_rise_capacitance\": 0.0042,");
        write_text(tree.options.build / "corners" / (library + "__" + ff + ".json"), corner);

        std::string written = all_replaced(read_text(case_path("lib/" + library + "__" + tt + ".lib")), tt, ff);
        if (hd) written = replaced(written, "rise_capacitance : 0.0044;", "rise_capacitance : 0.00484;");
        write_text(tree.options.build / "lib/fresh" / (library + "__" + ff + ".lib"), written);

        const std::string result = library + "__" + tt + "/" + library + "__nand3_2.json";
        write_text(tree.options.build / "results/fresh" / (library + "__" + ff) / (library + "__nand3_2.json"),
                   all_replaced(all_replaced(read_text(case_path("results/" + result)), tt, ff), "-tt-", "-ff-"));
    }
    std::string config = replaced(read_text(tree.options.config), "corners = [\"tt_025C_1v80\"]",
                                  "corners = [\"tt_025C_1v80\", \"ff_100C_1v95\"]");
    write_text(tree.options.config, config + "\n[corner_ratio]\ncorner = \"ff_100C_1v95\"\nbase = \"tt_025C_1v80\"\n");
}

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
    EXPECT_DOUBLE_EQ(limits.kit_median_extracted_percent, 10.0);
}

TEST(FindingsLimits, MissingOrGarbledLimitFails) {
    const std::string complete = "[capacitance]\ndirect_bound_pct = 5.0\ndirect_bound_ff = 0.05\n";
    const std::string extracted = "kit_median_pct_extracted = 10\n";
    EXPECT_THROW(parse_limits(complete + extracted, "spec.toml"), FindingsError);
    const Limits limits = parse_limits(complete + "kit_median_pct_plain = 25\n" + extracted, "spec.toml");
    expect_close(limits.kit_median_percent, 25.0);
    expect_close(limits.kit_median_extracted_percent, 10.0);
    EXPECT_THROW(parse_limits(complete + "kit_median_pct_plain = \"25\"\n" + extracted, "spec.toml"), FindingsError);
    EXPECT_THROW(parse_limits(complete + "kit_median_pct_plain = -25.0\n" + extracted, "spec.toml"), FindingsError);

    // the extracted limit is needed too, and garbled fails
    const std::string plain = "kit_median_pct_plain = 25\n";
    EXPECT_THROW(parse_limits(complete + plain, "spec.toml"), FindingsError);
    EXPECT_THROW(parse_limits(complete + plain + "kit_median_pct_extracted = \"10\"\n", "spec.toml"), FindingsError);
    EXPECT_THROW(parse_limits(complete + plain + "kit_median_pct_extracted = 0\n", "spec.toml"), FindingsError);
    EXPECT_THROW(parse_limits("kit_median_pct_plain = 25.0\n", "spec.toml"), FindingsError);
    EXPECT_THROW(read_limits(case_path("no_such_spec.toml")), FindingsError);
}

// Ramp, histogram and digest

TEST(FindingsRamp, RampBetweenThresholds) {
    // 204.12 ps full swing x (80 - 20) / 100 = 122.47 ps
    EXPECT_NEAR(threshold_ramp(2.0412416666666668e-10, 20, 80), 1.2247450000000001e-10, 1e-22);
    EXPECT_NEAR(threshold_ramp(1.5e-10, 30, 70), 0.6e-10, 1e-22);
    EXPECT_THROW(threshold_ramp(1.5e-10, 80, 20), FindingsError);
    EXPECT_THROW(threshold_ramp(0.0, 20, 80), FindingsError);
}

TEST(FindingsRamp, ThresholdRangeAtAndJustPastEachLimit) {
    // lower threshold at 0 % and just below it, on a full swing of 100 units
    expect_close(threshold_ramp(100, 0, 80), 80);
    EXPECT_THROW(threshold_ramp(100, -0.001, 80), FindingsError);

    // upper threshold at 100 % and just above it
    expect_close(threshold_ramp(100, 20, 100), 80);
    EXPECT_THROW(threshold_ramp(100, 20, 100.001), FindingsError);

    // upper just above the lower, and equal to it
    expect_close(threshold_ramp(100, 50, 50.001), 0.001);
    EXPECT_THROW(threshold_ramp(100, 50, 50), FindingsError);

    // garbled thresholds and ramps
    EXPECT_THROW(threshold_ramp(100, nan_value, 80), FindingsError);
    EXPECT_THROW(threshold_ramp(100, 20, nan_value), FindingsError);
    EXPECT_THROW(threshold_ramp(-100, 20, 80), FindingsError);
    EXPECT_THROW(threshold_ramp(nan_value, 20, 80), FindingsError);
}

TEST(FindingsRamp, RampSentence) {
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
    EXPECT_THROW(histogram({1.0, nan_value}, 5.0), FindingsError);
}

TEST(FindingsHistogram, EdgeFromArithmeticAndEmptyMiddleBins) {
    // (3.8 - 4.0) / 4.0 x 100 prints as -5.0 and is a few ulps below -5
    const double on_edge = (3.8 - 4.0) / 4.0 * 100;
    ASSERT_LT(on_edge, -5.0);
    const std::vector<Bin> bins = histogram({-7.5, on_edge, 4.999, 12.0}, 5.0);
    ASSERT_EQ(bins.size(), 5u);
    expect_close(bins[0].lower, -10.0);
    EXPECT_EQ(bins[0].count, 1u);  // -7.5
    EXPECT_EQ(bins[1].count, 1u);  // -5
    EXPECT_EQ(bins[2].count, 1u);  // 4.999
    EXPECT_EQ(bins[3].count, 0u);
    EXPECT_EQ(bins[4].count, 1u);  // 12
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
    EXPECT_EQ(probecap::report::describe_checkout_outside(folder, folder / "reports"), "no git checkout");
    EXPECT_EQ(probecap::report::describe_checkout_outside(folder / "absent", folder / "reports"), "no git checkout");
    fs::remove_all(folder);
}

// Result files

const std::string hd_result_case = "results/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__nand3_2.json";
const std::string b_rise_case =
    "\"rise\": {\"written\": \"A=1 C=1\", \"distance\": 1, \"least_ff\": 0.388, \"least_held\": \"A=0 C=1\", "
    "\"greatest_ff\": 1.234, \"greatest_held\": \"A=1 C=0\"}";

TEST(FindingsResults, ReadCaseResult) {
    const CellResult result = read_cell_result(case_path(hd_result_case));
    EXPECT_EQ(result.cell, "sky130_fd_sc_hd__nand3_2");
    EXPECT_EQ(result.ngspice, "ngspice-45");
    expect_close(result.ramp_seconds.rise, 2.0e-10);

    // hd tt nand3_2 B rise: 0.388 fF against A=0 C=1, 1.234 fF against A=1 C=0
    ASSERT_TRUE(result.miller.at("B").has_value());
    const MillerEdge& rise = result.miller.at("B")->rise;
    EXPECT_EQ(rise.written, "A=1 C=1");
    EXPECT_EQ(rise.distance, 1);
    expect_close(rise.least_ff, 0.388);
    EXPECT_EQ(rise.least_held, "A=0 C=1");
    expect_close(rise.greatest_ff, 1.234);
    EXPECT_EQ(rise.greatest_held, "A=1 C=0");
    const MillerEdge& fall = result.miller.at("B")->fall;
    expect_close(fall.least_ff, 0.520);
    EXPECT_EQ(fall.least_held, "A=1 C=0");
    expect_close(fall.greatest_ff, 0.800);
    EXPECT_EQ(fall.greatest_held, "A=0 C=1");
    EXPECT_FALSE(result.miller.at("C").has_value());
}

TEST(FindingsResults, MissingOrGarbledResultFails) {
    const std::string text = read_text(case_path(hd_result_case));

    std::cout << "findings: garbled Miller part" << std::endl;
    const std::string message = thrown_message(
        [&] { parse_cell_result(replaced(text, "\"least_ff\": 0.388", "\"least_ff\": \"0.3B8\""), "garbled.json"); });
    EXPECT_NE(message.find("garbled.json miller B rise: 'least_ff'"), std::string::npos) << message;

    EXPECT_THROW(parse_cell_result(replaced(text, "\"C\": \"none\"", "\"C\": \"nothing\""), "x.json"), FindingsError);
    EXPECT_THROW(parse_cell_result(replaced(text, "\"miller\"", "\"parts\""), "x.json"), FindingsError);
    EXPECT_THROW(parse_cell_result(replaced(text, "\"fall\": 2.0e-10", "\"fall\": 0"), "x.json"), FindingsError);
    EXPECT_THROW(parse_cell_result(text.substr(0, text.size() / 2), "x.json"), FindingsError);
    EXPECT_THROW(read_cell_result(case_path("results/no_such_cell.json")), FindingsError);
}

TEST(FindingsResults, MissingMillerFieldFailsByName) {
    const std::string text = read_text(case_path(hd_result_case));
    const std::size_t miller = text.find("\"miller\"");
    ASSERT_NE(miller, std::string::npos);
    for (const std::string name :
         {"written", "distance", "least_ff", "least_held", "greatest_ff", "greatest_held"}) {
        std::cout << "findings: A rise without " << name << std::endl;
        const std::string changed =
            text.substr(0, miller) + replaced(text.substr(miller), "\"" + name + "\": ", "\"other_" + name + "\": ");
        const std::string message = thrown_message([&] { parse_cell_result(changed, "x.json"); });
        EXPECT_NE(message.find("x.json miller A rise has no '" + name + "'"), std::string::npos) << message;
    }
    const std::string without_fall = replaced(text, "\"fall\": {\"written\": \"A=1 C=1\"", "\"fell\": {\"written\": \"A=1 C=1\"");
    const std::string message = thrown_message([&] { parse_cell_result(without_fall, "x.json"); });
    EXPECT_NE(message.find("x.json miller B has no 'fall'"), std::string::npos) << message;
}

TEST(FindingsResults, DistanceMustBeAPositiveIntegerMatchingTheVectors) {
    const std::string text = read_text(case_path(hd_result_case));
    const auto with_b_rise = [&](const std::string& edge) { return replaced(text, b_rise_case, edge); };
    const auto message_of = [&](const std::string& edge) {
        return thrown_message([&] { parse_cell_result(with_b_rise(edge), "x.json"); });
    };

    std::cout << "findings: distance -1, 1.5, 0 and 2 on one-input neighbours" << std::endl;
    EXPECT_NE(message_of(replaced(b_rise_case, "\"distance\": 1", "\"distance\": -1")).find("x.json miller B rise: 'distance'"),
              std::string::npos);
    EXPECT_NE(message_of(replaced(b_rise_case, "\"distance\": 1", "\"distance\": 1.5")).find("'distance' is not a positive integer"),
              std::string::npos);
    EXPECT_NE(message_of(replaced(b_rise_case, "\"distance\": 1", "\"distance\": 0")).find("'distance' is not a positive integer"),
              std::string::npos);
    EXPECT_NE(message_of(replaced(b_rise_case, "\"distance\": 1", "\"distance\": \"1\"")).find("'distance'"),
              std::string::npos);
    const std::string far = message_of(replaced(b_rise_case, "\"distance\": 1", "\"distance\": 2"));
    EXPECT_NE(far.find("x.json miller B rise: 'least_held' differs from 'written' in 1 side inputs, 'distance' is 2"),
              std::string::npos) << far;

    // held vectors at different distances
    const std::string uneven =
        message_of(replaced(b_rise_case, "\"greatest_held\": \"A=1 C=0\"", "\"greatest_held\": \"A=0 C=0\""));
    EXPECT_NE(uneven.find("'greatest_held' differs from 'written' in 2 side inputs"), std::string::npos) << uneven;
}

TEST(FindingsResults, GarbledVectorFails) {
    const std::string text = read_text(case_path(hd_result_case));
    const auto message_of = [&](const std::string& from, const std::string& to) {
        return thrown_message([&] { parse_cell_result(replaced(text, b_rise_case, replaced(b_rise_case, from, to)), "x.json"); });
    };
    EXPECT_NE(message_of("\"written\": \"A=1 C=1\"", "\"written\": \"A=1 C=2\"").find("x.json miller B rise: 'written' holds 'C=2'"),
              std::string::npos);
    EXPECT_NE(message_of("\"written\": \"A=1 C=1\"", "\"written\": \"A=1 C\"").find("'written' holds 'C'"), std::string::npos);
    EXPECT_NE(message_of("\"written\": \"A=1 C=1\"", "\"written\": \"\"").find("'written'"), std::string::npos);
    EXPECT_NE(message_of("\"least_held\": \"A=0 C=1\"", "\"least_held\": \"C=1 A=0\"").find("'least_held' names other side inputs"),
              std::string::npos);
    EXPECT_NE(message_of("\"least_held\": \"A=0 C=1\"", "\"least_held\": \"A=0 D=1\"").find("'least_held' names other side inputs"),
              std::string::npos);
    EXPECT_NE(message_of("\"least_held\": \"A=0 C=1\"", "\"least_held\": \"A=0\"").find("'least_held' names other side inputs"),
              std::string::npos);
    EXPECT_NE(message_of("\"written\": \"A=1 C=1\"", "\"written\": \"A=1 A=1\"").find("names A twice"), std::string::npos);
}

TEST(FindingsResults, LeastAboveGreatestFails) {
    const std::string text = read_text(case_path(hd_result_case));
    const auto parse_with = [&](const std::string& least, const std::string& greatest) {
        const std::string edge = replaced(replaced(b_rise_case, "\"least_ff\": 0.388", "\"least_ff\": " + least),
                                          "\"greatest_ff\": 1.234", "\"greatest_ff\": " + greatest);
        return parse_cell_result(replaced(text, b_rise_case, edge), "x.json");
    };

    std::cout << "findings: least 1.234 and 1.235 against greatest 1.234" << std::endl;
    const CellResult equal = parse_with("1.234", "1.234");
    expect_close(equal.miller.at("B")->rise.least_ff, 1.234);
    const std::string message = thrown_message([&] { parse_with("1.235", "1.234"); });
    EXPECT_NE(message.find("x.json miller B rise: 'least_ff' 1.235 is above 'greatest_ff' 1.234"), std::string::npos)
        << message;

    // negative parts are kept as measured
    const CellResult negative = parse_with("-0.164", "0.212");
    expect_close(negative.miller.at("B")->rise.least_ff, -0.164);

    // one held vector cannot give two parts
    const std::string one_vector =
        replaced(b_rise_case, "\"greatest_held\": \"A=1 C=0\"", "\"greatest_held\": \"A=0 C=1\"");
    EXPECT_THROW(parse_cell_result(replaced(text, b_rise_case, one_vector), "x.json"), FindingsError);
}

TEST(FindingsResults, HoldingVectorTwoInputsAwayOfA21oiB1) {
    // hd a21oi_2 B1 fall written from A1=A2=0; the only holding vector A1=A2=1 is two inputs away,
    // part 3.871 - 2.883 = 0.988 fF
    std::cout << "findings: a21oi_2 B1 fall at distance 2" << std::endl;
    const std::string edge =
        "{\"written\": \"A1=0 A2=0\", \"distance\": 2, \"least_ff\": 0.988, \"least_held\": \"A1=1 A2=1\", "
        "\"greatest_ff\": 0.988, \"greatest_held\": \"A1=1 A2=1\"}";
    const std::string text =
        "{\"library\": \"sky130_fd_sc_hd\", \"corner\": \"tt_025C_1v80\", \"cell\": \"sky130_fd_sc_hd__a21oi_2\", "
        "\"key\": \"k\", \"ngspice\": \"ngspice-45\", \"ramp_s\": {\"rise\": 2e-10, \"fall\": 2e-10}, "
        "\"miller\": {\"B1\": {\"rise\": " + edge + ", \"fall\": " + edge + "}}}";
    const CellResult result = parse_cell_result(text, "a21oi.json");
    ASSERT_TRUE(result.miller.at("B1").has_value());
    EXPECT_EQ(result.miller.at("B1")->fall.distance, 2);
    EXPECT_EQ(miller_range(result.miller.at("B1")->fall), "0.988");

    // a one-input rule would call A1=1 A2=0 a neighbour, which is not this distance
    const std::string near = replaced(text, "\"least_held\": \"A1=1 A2=1\"", "\"least_held\": \"A1=1 A2=0\"");
    EXPECT_THROW(parse_cell_result(near, "a21oi.json"), FindingsError);
}

// Written libraries

const std::string hd_library_case = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

std::map<std::string, EdgeValues> hd_written(const std::string& text) {
    const CornerKit corner = read_corner_kit(case_path("corners/sky130_fd_sc_hd__tt_025C_1v80.json"));
    return written_cell_values(probecap::kit::parse_liberty(text, "case.lib"),
                               corner.cells.at("sky130_fd_sc_hd__nand3_2"), "case.lib");
}

TEST(FindingsWritten, ValuesInTheLibraryUnit) {
    std::cout << "findings: written values in pF (hd) and fF (hdll)" << std::endl;
    const CellSource hd = case_source("sky130_fd_sc_hd");
    expect_close(hd.written.at("A").rise, 4.40);
    expect_close(hd.written.at("A").fall, 4.10);
    expect_close(hd.written.at("C").fall, 3.70);
    const CellSource hdll = case_source("sky130_fd_sc_hdll");
    expect_close(hdll.written.at("A").rise, 4.55);
    expect_close(hdll.written.at("B").fall, 3.90);
    EXPECT_EQ(hd.written.size(), 3u);
    EXPECT_FALSE(hd.written.count("Y"));

    // the same values written at a scale of 10 fF
    const std::string text = read_text(case_path(hd_library_case));
    std::string scaled = replaced(text, "capacitive_load_unit (1, \"pf\")", "capacitive_load_unit (10, \"ff\")");
    scaled = replaced(scaled, "rise_capacitance : 0.0044;", "rise_capacitance : 0.44;");
    expect_close(hd_written(scaled).at("A").rise, 4.40);
}

TEST(FindingsWritten, MissingOrGarbledLibraryFailsByName) {
    const std::string text = read_text(case_path(hd_library_case));
    const auto message_of = [&](const std::string& changed) { return thrown_message([&] { hd_written(changed); }); };

    std::cout << "findings: written library without cell, pin, edge or unit" << std::endl;
    EXPECT_NE(message_of(replaced(text, "cell (\"sky130_fd_sc_hd__nand3_2\")", "cell (\"sky130_fd_sc_hd__nand2_1\")"))
                  .find("case.lib has no cell sky130_fd_sc_hd__nand3_2"),
              std::string::npos);
    const std::string pin_b =
        "        pin (\"B\") {\n            direction : \"input\";\n            capacitance : 0.004;\n"
        "            rise_capacitance : 0.0042;\n            fall_capacitance : 0.0038;\n        }\n";
    EXPECT_NE(message_of(replaced(text, pin_b, "")).find("case.lib cell sky130_fd_sc_hd__nand3_2 has no pin B"),
              std::string::npos);
    std::string message = message_of(replaced(text, "            fall_capacitance : 0.0038;\n", ""));
    EXPECT_NE(message.find("case.lib: cell sky130_fd_sc_hd__nand3_2 pin B has no fall_capacitance"), std::string::npos)
        << message;
    message = message_of(replaced(text, "rise_capacitance : 0.0042;", "rise_capacitance : 0.00A2;"));
    EXPECT_NE(message.find("pin B"), std::string::npos) << message;
    EXPECT_NE(message.find("0.00A2"), std::string::npos) << message;
    EXPECT_NE(message_of(replaced(text, "    capacitive_load_unit (1, \"pf\");\n", "")).find("capacitive_load_unit"),
              std::string::npos);
    EXPECT_NE(message_of(replaced(text, "capacitive_load_unit (1, \"pf\")", "capacitive_load_unit (1, \"nf\")"))
                  .find("capacitive_load_unit"),
              std::string::npos);

    // a capacitance on a pin the kit cell does not measure
    message = message_of(replaced(text, "        pin (\"Y\") {", pin_b.substr(0, pin_b.find("(\"B\")")) + "(\"D\")" +
                                                                    pin_b.substr(pin_b.find("(\"B\")") + 5) +
                                                                    "        pin (\"Y\") {"));
    EXPECT_NE(message.find("pin D carries a capacitance"), std::string::npos) << message;

    const fs::path absent = case_path("lib/no_such_library.lib");
    message = thrown_message([&] { read_written_library(absent, {}); });
    EXPECT_NE(message.find(absent.string()), std::string::npos) << message;
    message = thrown_message([&] { probecap::kit::parse_liberty(text.substr(0, text.size() / 2), "case.lib"); });
    EXPECT_FALSE(message.empty());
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

    // A rise: hd 0.0044 pF = 4.40 fF, hdll 4.55 fF, kit hd 0.0040 pF, kit hdll 0.0050 pF
    //   hd - hdll = -0.15 fF, -0.15 / 4.40 = -3.4090909 % of hd
    //   error hd = (4.40 - 4.00) / 4.00 = +10 %, error hdll = (4.55 - 5.00) / 5.00 = -9 %
    const Row& rise = find_row(rows, "A", "rise");
    expect_close(rise.hd.value, 4.40);
    expect_close(rise.hdll.value, 4.55);
    expect_close(rise.difference.femtofarads, -0.15);
    expect_close(rise.difference.percent, -3.409090909090909);
    expect_close(rise.hd.kit.femtofarads, 4.00);
    expect_close(rise.hd.error_percent, 10.0);
    expect_close(rise.hdll.error_percent, -9.0);

    // A rise Miller: hd 0.950 (B=0 C=1) to 1.400 (B=1 C=0), hdll 0.810 (B=1 C=0) to 1.200 (B=0 C=1)
    ASSERT_TRUE(rise.hd.miller && rise.hdll.miller);
    expect_close(rise.hd.miller->least_ff, 0.950);
    expect_close(rise.hd.miller->greatest_ff, 1.400);
    EXPECT_EQ(rise.hd.miller->least_held, "B=0 C=1");
    expect_close(rise.hdll.miller->least_ff, 0.810);
    EXPECT_EQ(rise.hdll.miller->least_held, "B=1 C=0");
    EXPECT_EQ(miller_range(rise.hd.miller), "0.950 to 1.400");
    EXPECT_EQ(miller_range(rise.hdll.miller), "0.810 to 1.200");

    // A fall: hd 4.10 against 5.00 fF = -18 %, hdll 4.05 against 4.50 fF = -10 %, hd - hdll = 0.05 fF
    const Row& fall = find_row(rows, "A", "fall");
    expect_close(fall.difference.femtofarads, 0.05);
    expect_close(fall.difference.percent, 0.05 / 4.10 * 100);
    expect_close(fall.hd.error_percent, -18.0);
    expect_close(fall.hdll.error_percent, -10.0);
    EXPECT_EQ(miller_range(fall.hd.miller), "0.700 to 1.100");

    // C has no holding vector in the hd case; hdll C fall has a negative least part
    EXPECT_FALSE(find_row(rows, "C", "rise").hd.miller.has_value());
    EXPECT_EQ(miller_range(find_row(rows, "C", "fall").hdll.miller), "-0.164 to 0.212");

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

TEST(FindingsRows, LibraryValuesNotResultValues) {
    std::cout << "findings: the results files carry every edge swapped against the libraries" << std::endl;
    const std::vector<Row> rows =
        cell_rows("nand3_2", case_source("sky130_fd_sc_hd"), case_source("sky130_fd_sc_hdll"));
    const auto results = nlohmann::json::parse(read_text(case_path(hd_result_case)));
    for (const auto& row : rows) {
        const double from_results = results.at("written").at(row.pin).at(row.edge + "_ff").get<double>();
        EXPECT_GT(std::fabs(row.hd.value - from_results), 0.2) << row.pin << " " << row.edge;
    }
    expect_close(find_row(rows, "B", "rise").hd.value, 4.20);
    expect_close(find_row(rows, "B", "fall").hd.value, 3.80);
}

TEST(FindingsRows, SwappedLibraryEdgesAreReported) {
    std::cout << "findings: hd library with B rise and fall swapped" << std::endl;
    const std::string text = read_text(case_path(hd_library_case));
    const std::string swapped = replaced(replaced(text, "rise_capacitance : 0.0042;", "rise_capacitance : 0.0038;"),
                                         "fall_capacitance : 0.0038;", "fall_capacitance : 0.0042;");
    const std::vector<Row> rows =
        cell_rows("nand3_2", case_source("sky130_fd_sc_hd", swapped), case_source("sky130_fd_sc_hdll"));

    // B rise 3.80 against kit 4.80 = -20.833 %, B fall 4.20 against 4.00 = +5 %
    const Row& rise = find_row(rows, "B", "rise");
    const Row& fall = find_row(rows, "B", "fall");
    expect_close(rise.hd.value, 3.80);
    expect_close(fall.hd.value, 4.20);
    expect_close(rise.hd.error_percent, (3.80 - 4.80) / 4.80 * 100);
    expect_close(fall.hd.error_percent, 5.0);
    expect_close(rise.difference.femtofarads, 3.80 - 4.30);
    expect_close(fall.difference.femtofarads, 4.20 - 3.90);
    expect_close(find_row(rows, "A", "rise").hd.value, 4.40);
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
    RunInfo run{"fresh", "abc1234", "ngspice-45", "00", 2, "build/lib/fresh"};
    CornerSection section;
    section.corner = "tt_025C_1v80";
    section.hd_slew = section.hdll_slew = {20, 80, 20, 80};
    section.hd_ramp = section.hdll_ramp = {1e-10, 1e-10};
    section.rows = rows;
    const std::string markdown = findings_markdown(run, {section}, {spec_bound, 25.0}, {}, {});
    EXPECT_NE(markdown.find("| 4.300 (capacitance) |"), std::string::npos) << markdown;
    EXPECT_NE(markdown.find("| none | 0.310 to 0.404 |"), std::string::npos) << markdown;
}

TEST(FindingsRows, PinWrittenInOneLibraryOnlyFails) {
    const CellSource hd = case_source("sky130_fd_sc_hd");
    CellSource hdll = case_source("sky130_fd_sc_hdll");
    hdll.written.erase("C");
    EXPECT_THROW(cell_rows("nand3_2", hd, hdll), FindingsError);

    hdll = case_source("sky130_fd_sc_hdll");
    hdll.result.miller.erase("A");
    std::string message = thrown_message([&] { cell_rows("nand3_2", hd, hdll); });
    EXPECT_NE(message.find("sky130_fd_sc_hdll tt_025C_1v80 nand3_2 pin A: no Miller entry"), std::string::npos)
        << message;

    // a Miller entry for a pin that neither library writes
    CellSource hd_without_c = case_source("sky130_fd_sc_hd");
    hdll = case_source("sky130_fd_sc_hdll");
    hd_without_c.written.erase("C");
    hdll.written.erase("C");
    message = thrown_message([&] { cell_rows("nand3_2", hd_without_c, hdll); });
    EXPECT_NE(message.find("pin C: Miller entry of a pin that is not written"), std::string::npos) << message;
}

TEST(FindingsRows, VectorOfOtherPinsFailsByName) {
    std::cout << "findings: Miller vectors naming the pin itself, an output or out of order" << std::endl;
    const CellSource hdll = case_source("sky130_fd_sc_hdll");
    const auto message_of = [&](const std::string& written, const std::string& least, const std::string& greatest) {
        CellSource hd = case_source("sky130_fd_sc_hd");
        MillerEdge& edge = hd.result.miller.at("B")->fall;
        edge.written = written;
        edge.least_held = least;
        edge.greatest_held = greatest;
        return thrown_message([&] { cell_rows("nand3_2", hd, hdll); });
    };
    EXPECT_EQ(message_of("A=1 C=1", "A=1 C=0", "A=0 C=1"), "");
    EXPECT_NE(message_of("A=1 B=1", "A=1 B=0", "A=0 B=1").find("nand3_2 pin B Miller fall 'written': B is not a side input"),
              std::string::npos);
    EXPECT_NE(message_of("A=1 Y=1", "A=1 Y=0", "A=0 Y=1").find("Y is not a side input"), std::string::npos);
    EXPECT_NE(message_of("C=1 A=1", "C=0 A=1", "C=1 A=0").find("A is out of Liberty pin order"), std::string::npos);
}

// Miller text

TEST(FindingsMiller, RangeText) {
    std::cout << "findings: Miller range 0.388 to 1.234" << std::endl;
    EXPECT_EQ(miller_range(miller_of(0.388, 1.234)), "0.388 to 1.234");
    EXPECT_EQ(miller_range(miller_of(-0.164, 0.212)), "-0.164 to 0.212");
    EXPECT_EQ(miller_range(miller_of(0.988, 0.988)), "0.988");
    EXPECT_EQ(miller_range(miller_of(0.9881, 0.9884)), "0.988");
    EXPECT_EQ(miller_range(miller_of(0.9884, 0.9886)), "0.988 to 0.989");
    EXPECT_EQ(miller_range(std::nullopt), "none");
}

TEST(FindingsMiller, SectionListsVectorsOfBothLibraries) {
    const std::vector<Row> rows =
        cell_rows("nand3_2", case_source("sky130_fd_sc_hd"), case_source("sky130_fd_sc_hdll"));
    RunInfo run{"fresh", "abc1234", "ngspice-45", "00", 2, "build/lib/fresh"};
    CornerSection section;
    section.corner = "tt_025C_1v80";
    section.hd_slew = section.hdll_slew = {20, 80, 20, 80};
    section.hd_ramp = section.hdll_ramp = {1e-10, 1e-10};
    section.rows = rows;
    const std::string markdown = findings_markdown(run, {section}, {spec_bound, 25.0}, {}, {});

    EXPECT_NE(markdown.find("### Miller parts at tt_025C_1v80"), std::string::npos) << markdown;
    EXPECT_NE(markdown.find("| nand3_2 | B | rise | hd | A=1 C=1 | 1 | 0.388 | A=0 C=1 | 1.234 | A=1 C=0 |"),
              std::string::npos) << markdown;
    EXPECT_NE(markdown.find("| nand3_2 | B | rise | hdll | A=1 C=1 | 1 | 0.330 | A=0 C=1 | 0.950 | A=1 C=0 |"),
              std::string::npos) << markdown;
    EXPECT_NE(markdown.find("| nand3_2 | C | fall | hdll | A=1 B=1 | 1 | -0.164 | A=1 B=0 | 0.212 | A=0 B=1 |"),
              std::string::npos) << markdown;
    EXPECT_EQ(markdown.find("| nand3_2 | C | rise | hd |"), std::string::npos) << markdown;
    EXPECT_NE(markdown.find("| nand3_2 | B | rise | 4.200 | 4.300 | -0.100 | -2.4 | 4.800 | 4.000 | -12.5 | 7.5 | "
                            "0.388 to 1.234 | 0.330 to 0.950 |"),
              std::string::npos) << markdown;
    EXPECT_NE(markdown.find("not written into the Liberty"), std::string::npos);
    EXPECT_NE(markdown.find("nearest"), std::string::npos);
    EXPECT_NE(markdown.find("read back from the libraries in `build/lib/fresh`"), std::string::npos);

    // a corner without a holding vector says so
    for (auto& row : section.rows) row.hd.miller.reset(), row.hdll.miller.reset();
    EXPECT_NE(findings_markdown(run, {section}, {spec_bound, 25.0}, {}, {}).find("No pin at this corner has a holding vector."),
              std::string::npos);
}

// Generated plots

TEST(FindingsPlot, DescriptionNamesTheCommand) {
    const std::string gnuplot =
        "<?xml version=\"1.0\" encoding=\"utf-8\"  standalone=\"no\"?>\n<svg \n viewBox=\"0 0 640 400\"\n>\n\n"
        "<title>Gnuplot</title>\n<desc>Produced by GNUPLOT 6.0 patchlevel 2 </desc>\n\n<g id=\"gnuplot_canvas\">\n</g>\n</svg>\n";
    const std::string named = name_generator(gnuplot, "fresh", "build/lib/fresh/x.lib & y");
    EXPECT_EQ(named.rfind("<?xml version=\"1.0\"", 0), 0u);
    EXPECT_NE(named.find("<desc>Generated by make findings (probecap findings --scenario fresh) from "
                         "build/lib/fresh/x.lib &amp; y. Produced by GNUPLOT 6.0 patchlevel 2.</desc>"),
              std::string::npos) << named;
    EXPECT_EQ(named.find("<desc>", named.find("</desc>")), std::string::npos) << named;

    // without gnuplot's own description the line goes after the start tag
    const std::string bare = "<?xml version=\"1.0\"?>\n<svg viewBox=\"0 0 1 1\">\n<g>\n</g>\n</svg>\n";
    EXPECT_EQ(name_generator(bare, "fresh", "a.lib"),
              "<?xml version=\"1.0\"?>\n<svg viewBox=\"0 0 1 1\">\n<desc>Generated by make findings (probecap findings "
              "--scenario fresh) from a.lib.</desc>\n<g>\n</g>\n</svg>\n");
    EXPECT_THROW(name_generator("<?xml version=\"1.0\"?>\n", "fresh", "a.lib"), FindingsError);
    EXPECT_THROW(name_generator("", "fresh", "a.lib"), FindingsError);
}

TEST(FindingsHistogram, CaseErrorsOfHd) {
    // signed error hd: A 10, -18; B -12.5, -5; C -14, -7.5
    //   [-20,-15) 1, [-15,-10) 2, [-10,-5) 1, [-5,0) 1, [0,5) 0, [5,10) 0, [10,15) 1
    const std::vector<Row> rows =
        cell_rows("nand3_2", case_source("sky130_fd_sc_hd"), case_source("sky130_fd_sc_hdll"));
    std::vector<double> errors;
    for (const auto& row : rows) errors.push_back(row.hd.error_percent);
    const std::vector<Bin> bins = histogram(errors, 5.0);
    ASSERT_EQ(bins.size(), 7u);
    expect_close(bins.front().lower, -20.0);
    expect_close(bins.back().upper, 15.0);
    const std::vector<std::size_t> expected = {1, 2, 1, 1, 0, 0, 1};
    for (std::size_t index = 0; index < bins.size(); ++index) EXPECT_EQ(bins[index].count, expected[index]) << index;
}

// Whole command on the cases

TEST(FindingsRun, WritesReportAndHistograms) {
    std::cout << "findings: probecap findings on the case tree" << std::endl;
    const CaseTree tree("pass");
    EXPECT_EQ(run_findings(tree.options, tree.findings), 0);

    const std::string report = read_text(tree.findings.output_dir / "findings.md");
    EXPECT_EQ(report.rfind("This file is generated by `make findings` (`probecap findings --scenario fresh`)", 0), 0u);
    EXPECT_NE(report.find("1d9889ed079355463f44abbfcbaaaaa23d4815d67dead3103af9fb2f93cd43b5"), std::string::npos);
    EXPECT_NE(report.find("20-80 % input ramp is 120.0 ps in hd and 90.0 ps in hdll"), std::string::npos);
    EXPECT_NE(report.find("| hdll | tt_025C_1v80 | 6 | 9.5 | 25.0 | pass |"), std::string::npos) << report;
    EXPECT_NE(report.find("| tt_025C_1v80 | nand3_2 | C | rise | 4.300 | 4.600 | -0.300 | 0.215 |"),
              std::string::npos);
    EXPECT_NE(report.find("| nand3_2 | A | fall | 4.100 | 4.050 | 0.050 | 1.2 | 5.000 | 4.500 | -18.0 | -10.0 | "
                          "0.700 to 1.100 | 0.560 to 0.800 |"),
              std::string::npos) << report;
    EXPECT_NE(report.find("| nand3_2 | B | rise | hd | A=1 C=1 | 1 | 0.388 | A=0 C=1 | 1.234 | A=1 C=0 |"),
              std::string::npos) << report;
    for (const std::string library : {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}) {
        const std::string pair = library + "__tt_025C_1v80";
        const fs::path plot = tree.findings.output_dir / "findings" / ("error_" + pair + ".svg");
        ASSERT_TRUE(fs::is_regular_file(plot)) << plot;
        EXPECT_NE(report.find("(findings/" + plot.filename().string() + ")"), std::string::npos);
        EXPECT_FALSE(fs::exists(tree.options.build / "findings" / ("error_" + pair + ".dat")));

        const std::string svg = read_text(plot);
        EXPECT_EQ(svg.rfind("<?xml", 0), 0u);
        EXPECT_NE(svg.find("<desc>Generated by make findings (probecap findings --scenario fresh) from " +
                           (tree.options.build / "lib/fresh" / (pair + ".lib")).string() + " and " +
                           (tree.options.build / "corners" / (pair + ".json")).string()),
                  std::string::npos) << svg.substr(0, 600);
        EXPECT_EQ(svg.find("<desc>", svg.find("</desc>")), std::string::npos);
    }
}

TEST(FindingsRun, CornerRatioOfEveryPinAndEdge) {
    std::cout << "findings: case tree with ff_100C_1v95, hd nand3_2 A rise 10 % up against 5 % in the kit" << std::endl;
    const CaseTree tree("ratio");
    add_ff_corner(tree);
    EXPECT_EQ(run_findings(tree.options, tree.findings), 0);

    const std::string report = read_text(tree.findings.output_dir / "findings.md");
    const std::size_t section = report.find("\n## ff_100C_1v95 over tt_025C_1v80\n");
    ASSERT_NE(section, std::string::npos) << report;
    EXPECT_LT(section, report.find("\n## Error histograms\n"));
    EXPECT_NE(report.find("| hd | 6 | 1.000 | 1.000 |"), std::string::npos) << report.substr(section);
    EXPECT_NE(report.find("| hdll | 6 | 1.000 | 1.000 |"), std::string::npos) << report.substr(section);
    EXPECT_NE(report.find("| nand3_2 | A | rise | 1.100 | 1.050 |", section), std::string::npos) << report.substr(section);
    EXPECT_NE(report.find("| nand3_2 | C | fall | 1.000 | 1.000 |", section), std::string::npos) << report.substr(section);
    EXPECT_NE(report.find("### hdll, ff_100C_1v95 over tt_025C_1v80"), std::string::npos);
}

TEST(FindingsRun, NoCornerRatioWithoutItsTable) {
    const CaseTree tree("noratio");
    EXPECT_EQ(run_findings(tree.options, tree.findings), 0);
    EXPECT_EQ(read_text(tree.findings.output_dir / "findings.md").find(" over tt_025C_1v80"), std::string::npos);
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

TEST(FindingsRun, MissingWrittenLibraryFails) {
    std::cout << "findings: case tree without the hdll library" << std::endl;
    const CaseTree tree("nolib");
    const fs::path library = tree.options.build / "lib/fresh/sky130_fd_sc_hdll__tt_025C_1v80.lib";
    fs::remove(library);
    const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
    EXPECT_NE(message.find("missing written library " + library.string()), std::string::npos) << message;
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
