// Corner ratio tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "app/commands.h"
#include "app/config.h"
#include "paths.h"
#include "report/corner_ratio.h"
#include "report/figures.h"

using namespace probecap::report;
using probecap::test::source_path;

namespace fs = std::filesystem;

namespace {

const CornerPair ff_over_tt{"ff_100C_1v95", "tt_025C_1v80"};
const double nan_value = std::numeric_limits<double>::quiet_NaN();

std::string thrown_message(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// hd inv_2 A at both corners, ProbeCap then kit, in fF:
//   rise tt 4.50 and 4.60, ff 4.95 and 4.83: 1.1 and 1.05
//   fall tt 4.00 and 4.20, ff 4.80 and 4.41: 1.2 and 1.05
//   hdll rise tt 5.00 and 4.00, ff 5.20 and 4.32: 1.04 and 1.08
std::vector<CornerValues> tt_then_ff() {
    return {{"hd", "tt_025C_1v80", "inv_2", "A", "rise", {4.50, 4.60}},
            {"hd", "tt_025C_1v80", "inv_2", "A", "fall", {4.00, 4.20}},
            {"hdll", "tt_025C_1v80", "inv_2", "A", "rise", {5.00, 4.00}},
            {"hd", "ff_100C_1v95", "inv_2", "A", "rise", {4.95, 4.83}},
            {"hd", "ff_100C_1v95", "inv_2", "A", "fall", {4.80, 4.41}},
            {"hdll", "ff_100C_1v95", "inv_2", "A", "rise", {5.20, 4.32}}};
}

std::vector<CornerValues> without(std::vector<CornerValues> values, const std::string& corner, const std::string& edge) {
    for (auto entry = values.begin(); entry != values.end(); ++entry) {
        if (entry->corner == corner && entry->edge == edge && entry->library == "hd") {
            values.erase(entry);
            return values;
        }
    }
    throw std::runtime_error("no value to take out");
}

void expect_ratios(const RatioRow& row, double probecap, double kit) {
    ASSERT_EQ(row.ratios.size(), 2u);
    EXPECT_NEAR(row.ratios[0], probecap, 1e-12) << row.library << " " << row.pin << " " << row.edge;
    EXPECT_NEAR(row.ratios[1], kit, 1e-12) << row.library << " " << row.pin << " " << row.edge;
}

// A configuration file written from the findings case with extra lines
fs::path case_config(const std::string& name, const std::string& corners, const std::string& extra) {
    std::string text = probecap::app::read_file(source_path("tests/cases/findings/probecap.toml"));
    const std::string from = "corners = [\"tt_025C_1v80\"]";
    text.replace(text.find(from), from.size(), corners);
    const fs::path path =
        fs::temp_directory_path() / ("probecap_corner_ratio_" + name + "_" + std::to_string(::getpid()) + ".toml");
    probecap::app::write_file_atomic(path, text + extra);
    return path;
}

const std::string two_corners = "corners = [\"tt_025C_1v80\", \"ff_100C_1v95\"]";

}  // namespace

TEST(CornerRatio, HandComputedRatiosAndMedians) {
    std::cout << "corner ratio: hd inv_2 A and hdll inv_2 A rise, ff over tt" << std::endl;
    const std::vector<RatioRow> rows = ratio_rows(tt_then_ff(), ff_over_tt);
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0].library + " " + rows[0].cell + " " + rows[0].pin + " " + rows[0].edge, "hd inv_2 A rise");
    expect_ratios(rows[0], 1.1, 1.05);
    expect_ratios(rows[1], 1.2, 1.05);
    expect_ratios(rows[2], 1.04, 1.08);

    // hd medians over two rows, hdll over one
    const std::vector<RatioMedians> medians = ratio_medians(rows);
    ASSERT_EQ(medians.size(), 2u);
    EXPECT_EQ(medians[0].library, "hd");
    EXPECT_EQ(medians[0].rows, 2u);
    EXPECT_NEAR(medians[0].medians[0], 1.15, 1e-12);
    EXPECT_NEAR(medians[0].medians[1], 1.05, 1e-12);
    EXPECT_EQ(medians[1].library, "hdll");
    EXPECT_NEAR(medians[1].medians[1], 1.08, 1e-12);
    EXPECT_THROW(ratio_medians({}), FindingsError);
}

TEST(CornerRatio, BothOrdersOfTheCorners) {
    std::cout << "corner ratio: ff values listed first, and the pair turned round" << std::endl;
    std::vector<CornerValues> ff_first = tt_then_ff();
    std::rotate(ff_first.begin(), ff_first.begin() + 3, ff_first.end());
    ASSERT_EQ(ff_first.front().corner, "ff_100C_1v95");
    const std::vector<RatioRow> rows = ratio_rows(ff_first, ff_over_tt);
    ASSERT_EQ(rows.size(), 3u);
    expect_ratios(rows[0], 1.1, 1.05);
    expect_ratios(rows[1], 1.2, 1.05);

    // tt over ff is the reciprocal, whichever corner comes first
    for (const auto& values : {tt_then_ff(), ff_first}) {
        const std::vector<RatioRow> turned = ratio_rows(values, {"tt_025C_1v80", "ff_100C_1v95"});
        expect_ratios(turned[0], 1 / 1.1, 1 / 1.05);
    }

    // values at a third corner are left out of the pair
    std::vector<CornerValues> three = tt_then_ff();
    three.push_back({"hd", "ss_n40C_1v60", "inv_2", "A", "rise", {9.0, 9.0}});
    EXPECT_EQ(ratio_rows(three, ff_over_tt).size(), 3u);
}

TEST(CornerRatio, MissingCornerFailsByName) {
    std::cout << "corner ratio: hd inv_2 A fall without its ff value, then without its tt value" << std::endl;
    const std::string no_ff = thrown_message([] { ratio_rows(without(tt_then_ff(), "ff_100C_1v95", "fall"), ff_over_tt); });
    EXPECT_TRUE(holds(no_ff, "hd inv_2 A fall has no value at ff_100C_1v95")) << no_ff;
    const std::string no_tt = thrown_message([] { ratio_rows(without(tt_then_ff(), "tt_025C_1v80", "fall"), ff_over_tt); });
    EXPECT_TRUE(holds(no_tt, "hd inv_2 A fall has no value at tt_025C_1v80")) << no_tt;

    // a pair whose corner has no value at all
    const std::string no_corner = thrown_message([] { ratio_rows(tt_then_ff(), {"ss_n40C_1v60", "tt_025C_1v80"}); });
    EXPECT_TRUE(holds(no_corner, "hd inv_2 A rise has no value at ss_n40C_1v60")) << no_corner;
    EXPECT_THROW(ratio_rows(tt_then_ff(), {"tt_025C_1v80", "tt_025C_1v80"}), FindingsError);
}

TEST(CornerRatio, TwiceAtOneCornerOrGarbledValueFails) {
    std::vector<CornerValues> twice = tt_then_ff();
    twice.push_back(twice[4]);
    EXPECT_TRUE(holds(thrown_message([&] { ratio_rows(twice, ff_over_tt); }), "hd inv_2 A fall has two values at ff_100C_1v95"));

    for (const double garbled : {0.0, -4.0, nan_value}) {
        std::vector<CornerValues> values = tt_then_ff();
        values[1].values[1] = garbled;
        const std::string message = thrown_message([&] { ratio_rows(values, ff_over_tt); });
        EXPECT_TRUE(holds(message, "hd inv_2 A fall source 2")) << garbled << ": " << message;
    }

    std::vector<CornerValues> short_values = tt_then_ff();
    short_values[3].values.pop_back();
    EXPECT_TRUE(holds(thrown_message([&] { ratio_rows(short_values, ff_over_tt); }), "hd inv_2 A rise has 1 sources"));
    EXPECT_THROW(corner_ratio(1.0, 0.0), FindingsError);
    EXPECT_NEAR(corner_ratio(4.41, 4.2), 1.05, 1e-12);
}

TEST(CornerRatio, MarkdownMediansAndOneTablePerLibrary) {
    const std::string markdown =
        ratio_markdown(ff_over_tt, "Ratios of the case.", {"ProbeCap", "kit"}, ratio_rows(tt_then_ff(), ff_over_tt));
    EXPECT_EQ(markdown.rfind("## ff_100C_1v95 over tt_025C_1v80\n\nRatios of the case.\n\n", 0), 0u) << markdown;
    EXPECT_TRUE(holds(markdown, "| library | rows | median ProbeCap | median kit |")) << markdown;
    EXPECT_TRUE(holds(markdown, "| hd | 2 | 1.150 | 1.050 |")) << markdown;
    EXPECT_TRUE(holds(markdown, "| hdll | 1 | 1.040 | 1.080 |")) << markdown;
    EXPECT_TRUE(holds(markdown, "### hd, ff_100C_1v95 over tt_025C_1v80\n\n| cell | pin | edge | ProbeCap | kit |\n"
                                "| --- | --- | --- | ---: | ---: |\n| inv_2 | A | rise | 1.100 | 1.050 |\n"
                                "| inv_2 | A | fall | 1.200 | 1.050 |\n"))
        << markdown;
    EXPECT_TRUE(holds(markdown, "### hdll, ff_100C_1v95 over tt_025C_1v80")) << markdown;
    EXPECT_THROW(ratio_markdown(ff_over_tt, "", {"ProbeCap"}, ratio_rows(tt_then_ff(), ff_over_tt)), FindingsError);
}

TEST(CornerRatio, ConfigurationTable) {
    std::cout << "corner ratio: [corner_ratio] of a case configuration" << std::endl;
    const std::string table =
        "\n[corner_ratio]\ncorner = \"ff_100C_1v95\"\nbase = \"tt_025C_1v80\"\n"
        "study_models = \"$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice\"\n";
    const fs::path good = case_config("good", two_corners, table);
    const auto config = probecap::app::load_config(good);
    ASSERT_TRUE(config.corner_ratio);
    EXPECT_EQ(config.corner_ratio->corner, "ff_100C_1v95");
    EXPECT_EQ(config.corner_ratio->base, "tt_025C_1v80");
    EXPECT_EQ(config.corner_ratio->study_models,
              probecap::test::kit_path("sky130A/libs.tech/ngspice/sky130.lib.spice").string());
    fs::remove(good);

    // no table, and a table without study models
    const fs::path none = case_config("none", two_corners, "");
    EXPECT_FALSE(probecap::app::load_config(none).corner_ratio);
    EXPECT_THROW(probecap::app::corner_ratio_settings(probecap::app::load_config(none)), std::runtime_error);
    fs::remove(none);
    const fs::path plain = case_config("plain", two_corners, "\n[corner_ratio]\ncorner = \"ff_100C_1v95\"\nbase = \"tt_025C_1v80\"\n");
    EXPECT_TRUE(probecap::app::load_config(plain).corner_ratio->study_models.empty());
    fs::remove(plain);

    // a corner that is not configured, one corner twice and an unknown key
    const struct {
        std::string name, corners, extra, message;
    } faults[] = {
        {"unlisted", "corners = [\"tt_025C_1v80\"]", table, "corner_ratio names ff_100C_1v95, which is not a corner"},
        {"twice", two_corners, "\n[corner_ratio]\ncorner = \"tt_025C_1v80\"\nbase = \"tt_025C_1v80\"\n", "both tt_025C_1v80"},
        {"unknown", two_corners, table + "over = \"ss_n40C_1v60\"\n", "unknown key corner_ratio.over"},
        {"missing", two_corners, "\n[corner_ratio]\ncorner = \"ff_100C_1v95\"\n", "missing string 'base'"},
    };
    for (const auto& fault : faults) {
        const fs::path path = case_config(fault.name, fault.corners, fault.extra);
        const std::string message = thrown_message([&] { probecap::app::load_config(path); });
        EXPECT_TRUE(holds(message, fault.message)) << fault.name << ": " << message;
        fs::remove(path);
    }
}
