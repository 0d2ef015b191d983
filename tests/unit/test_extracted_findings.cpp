// Extracted findings
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "app/commands.h"
#include "paths.h"
#include "report/extracted_findings.h"

using namespace probecap::report;
using probecap::test::source_path;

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

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    std::string changed = text;
    const std::size_t at = changed.find(from);
    if (at == std::string::npos) throw std::runtime_error("case text has no " + from);
    return changed.replace(at, from.size(), to);
}

ExtractedRow row_of(const std::string& library, const std::string& pin, double plain_error, double extracted_error,
                    double change) {
    ExtractedRow row;
    row.library = library;
    row.corner = "tt_025C_1v80";
    row.cell = "nand3_2";
    row.pin = pin;
    row.edge = "rise";
    row.plain_error = plain_error;
    row.extracted_error = extracted_error;
    row.change = change;
    return row;
}

probecap::kit::KitCell nand2_cell() {
    probecap::kit::KitCell cell;
    cell.name = "nokit__nand2_1";
    for (const std::string name : {"A", "B"}) {
        probecap::kit::KitPin pin;
        pin.name = name;
        pin.direction = "input";
        pin.kit_rise_capacitance = 0.002;
        pin.kit_fall_capacitance = 0.0025;
        cell.pins.push_back(pin);
    }
    return cell;
}

// The findings cases as the plain build, with the hand-written libraries of
// tests/cases/extracted_findings as scenario fresh_extracted
struct ExtractedTree {
    fs::path root;
    probecap::app::CommonOptions options;
    FindingsOptions findings;

    explicit ExtractedTree(const std::string& name) {
        root = fs::temp_directory_path() / ("probecap_extracted_findings_" + name + "_" + std::to_string(::getpid()));
        fs::remove_all(root);
        fs::create_directories(root / "config");
        fs::create_directories(root / "build/lib");
        fs::create_directories(root / "build/results");
        std::string config = probecap::app::read_file(source_path("tests/cases/findings/probecap.toml"));
        config = replaced(config, "scenarios = [\"fresh\"]", "scenarios = [\"fresh\", \"fresh_extracted\"]");
        probecap::app::write_file_atomic(root / "config/probecap.toml",
                                         config + "\n[extracted]\nscenario = \"fresh_extracted\"\n");
        fs::copy_file(source_path("config/spec.toml"), root / "config/spec.toml");
        fs::copy(source_path("tests/cases/findings/corners"), root / "build/corners", fs::copy_options::recursive);
        fs::copy(source_path("tests/cases/findings/lib"), root / "build/lib/fresh", fs::copy_options::recursive);
        fs::copy(source_path("tests/cases/extracted_findings/lib"), root / "build/lib/fresh_extracted",
                 fs::copy_options::recursive);

        // results of both scenarios, the extracted ones under keys of their own
        fs::copy(source_path("tests/cases/findings/results"), root / "build/results/fresh", fs::copy_options::recursive);
        for (const std::string library : {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}) {
            const std::string pair = library + "__tt_025C_1v80";
            const fs::path plain = root / "build/results/fresh" / pair / (library + "__nand3_2.json");
            std::string text = probecap::app::read_file(plain);
            text = replaced(text, "\"scenario\": \"fresh\"", "\"scenario\": \"fresh_extracted\"");
            text = replaced(text, "\"key\": \"case-key-", "\"key\": \"extracted-case-key-");
            probecap::app::write_file_atomic(
                root / "build/results/fresh_extracted" / pair / (library + "__nand3_2.json"), text);
        }

        options.config = root / "config/probecap.toml";
        options.build = root / "build";
        findings.scenario = "fresh_extracted";
        findings.output_dir = root / "reports";
        findings.script = source_path("scripts/findings/histogram.gp");
    }
    ~ExtractedTree() { fs::remove_all(root); }

    fs::path library(const std::string& scenario, const std::string& name) const {
        return options.build / "lib" / scenario / (name + "__tt_025C_1v80.lib");
    }
    fs::path report() const { return findings.output_dir / "findings_fresh_extracted.md"; }
};

}  // namespace

// Rows of one cell

TEST(ExtractedFindingsRows, ErrorsAndChangeOfEachEdge) {
    CellValues values{"hd", "tt_025C_1v80", "nand2_1", nand2_cell(), 1000.0,
                      {{"A", {2.0, 2.4}}, {"B", {1.8, 2.6}}}, {{"A", {2.3, 2.45}}, {"B", {1.7, 2.75}}}};
    const std::vector<ExtractedRow> rows = extracted_cell_rows(values);
    ASSERT_EQ(rows.size(), 4u);

    // B fall: kit 2.5 fF, plain 2.6 fF (+4 %), extracted 2.75 fF (+10 %), change +0.15 fF
    EXPECT_EQ(extracted_row_name(rows[3]), "hd tt_025C_1v80 nand2_1 B fall");
    EXPECT_NEAR(rows[3].kit.femtofarads, 2.5, 1e-12);
    EXPECT_NEAR(rows[3].plain_error, 4.0, 1e-9);
    EXPECT_NEAR(rows[3].extracted_error, 10.0, 1e-9);
    EXPECT_NEAR(rows[3].change, 0.15, 1e-12);
    EXPECT_EQ(rows[1].pin + " " + rows[1].edge, "A fall");
}

TEST(ExtractedFindingsRows, PinOnOneSideOrWithoutKitValueFailsByName) {
    CellValues values{"hd", "tt_025C_1v80", "nand2_1", nand2_cell(), 1000.0,
                      {{"A", {2.0, 2.4}}, {"B", {1.8, 2.6}}}, {{"A", {2.3, 2.45}}}};
    std::string message = thrown_message([&] { extracted_cell_rows(values); });
    EXPECT_TRUE(holds(message, "hd tt_025C_1v80 nand2_1 pin B: written plain but not extracted")) << message;
    std::swap(values.base, values.other);
    message = thrown_message([&] { extracted_cell_rows(values); });
    EXPECT_TRUE(holds(message, "hd tt_025C_1v80 nand2_1 pin B: written extracted but not plain")) << message;

    values.other = values.base;
    values.kit.pins[0].kit_fall_capacitance.reset();
    values.kit.pins[0].kit_capacitance.reset();
    message = thrown_message([&] { extracted_cell_rows(values); });
    EXPECT_TRUE(holds(message, "hd tt_025C_1v80 nand2_1 pin A fall: no kit value")) << message;
}

// Picks

TEST(ExtractedFindingsRatio, PlainExtractedAndKitRatios) {
    std::cout << "extracted findings: nand2_1 at tt and ff, ratios of plain, extracted and kit" << std::endl;
    // tt: kit A 2.0/2.5 fF, plain 2.0/2.4, extracted 2.3/2.45
    // ff: kit A 2.1/2.5 fF, plain 2.2/2.4, extracted 2.53/2.94
    probecap::kit::KitCell ff_kit = nand2_cell();
    ff_kit.pins[0].kit_rise_capacitance = 0.0021;
    const CellValues tt{"hd", "tt_025C_1v80", "nand2_1", nand2_cell(), 1000.0,
                        {{"A", {2.0, 2.4}}, {"B", {1.8, 2.6}}}, {{"A", {2.3, 2.45}}, {"B", {1.7, 2.75}}}};
    const CellValues ff{"hd", "ff_100C_1v95", "nand2_1", ff_kit, 1000.0,
                        {{"A", {2.2, 2.4}}, {"B", {1.8, 2.6}}}, {{"A", {2.53, 2.94}}, {"B", {1.7, 2.75}}}};
    std::vector<ExtractedRow> rows = extracted_cell_rows(ff);
    const std::vector<ExtractedRow> tt_rows = extracted_cell_rows(tt);
    rows.insert(rows.end(), tt_rows.begin(), tt_rows.end());

    const CornerPair pair{"ff_100C_1v95", "tt_025C_1v80"};
    const std::vector<RatioRow> ratios = ratio_rows(extracted_corner_values(rows), pair);
    ASSERT_EQ(ratios.size(), 4u);
    EXPECT_EQ(ratios[0].pin + " " + ratios[0].edge, "A rise");
    EXPECT_NEAR(ratios[0].ratios[0], 1.1, 1e-12);
    EXPECT_NEAR(ratios[0].ratios[1], 1.1, 1e-12);
    EXPECT_NEAR(ratios[0].ratios[2], 1.05, 1e-12);
    EXPECT_NEAR(ratios[1].ratios[1], 1.2, 1e-12);

    const std::string section = extracted_ratio_section(pair, rows, {});
    EXPECT_TRUE(holds(section, "| library | rows | median plain | median extracted | median kit |")) << section;
    EXPECT_TRUE(holds(section, "| nand2_1 | A | rise | 1.100 | 1.100 | 1.050 |")) << section;
    EXPECT_TRUE(holds(section, "| nand2_1 | A | fall | 1.000 | 1.200 | 1.000 |")) << section;

    // the extracted libraries without the ff corner
    const std::string left_out = extracted_ratio_section(pair, tt_rows, {"ff_100C_1v95"});
    EXPECT_TRUE(holds(left_out, "The extracted libraries leave out ff_100C_1v95, so no extracted value has a ratio."))
        << left_out;
    EXPECT_FALSE(holds(left_out, "| nand2_1 |"));

    // a pin without its ff value while the corner is written
    const std::string message = thrown_message([&] { extracted_ratio_section(pair, tt_rows, {}); });
    EXPECT_TRUE(holds(message, "hd nand2_1 A rise has no value at ff_100C_1v95")) << message;
}

TEST(ExtractedFindingsPicks, WorstErrorInBothOrders) {
    const std::vector<ExtractedRow> first = {row_of("hd", "A", -30.0, 5.0, 0.1), row_of("hd", "B", 20.0, -8.0, 0.2)};
    const std::vector<ExtractedRow> second = {first[1], first[0]};
    EXPECT_EQ(worst_error_row(first, false), 0u);
    EXPECT_EQ(worst_error_row(second, false), 1u);
    EXPECT_EQ(worst_error_row(first, true), 1u);
    EXPECT_EQ(worst_error_row(second, true), 0u);

    // a tie goes to the first row
    const std::vector<ExtractedRow> tie = {row_of("hd", "A", 12.0, -9.0, 0), row_of("hd", "B", -12.0, 9.0, 0)};
    EXPECT_EQ(worst_error_row(tie, false), 0u);
    EXPECT_EQ(worst_error_row(tie, true), 0u);
    EXPECT_THROW(worst_error_row({}, true), FindingsError);
}

TEST(ExtractedFindingsPicks, FiveLargestMovesInBothOrders) {
    const std::vector<double> changes = {0.1, -0.9, 0.5, 0.3, -0.7, 0.2};
    std::vector<ExtractedRow> rows;
    for (std::size_t index = 0; index < changes.size(); ++index)
        rows.push_back(row_of("hd", std::string(1, static_cast<char>('A' + index)), 0, 0, changes[index]));
    EXPECT_EQ(largest_moves(rows, 5), (std::vector<std::size_t>{1, 4, 2, 3, 5}));

    std::vector<ExtractedRow> reversed(rows.rbegin(), rows.rend());
    EXPECT_EQ(largest_moves(reversed, 5), (std::vector<std::size_t>{4, 1, 3, 2, 0}));

    // fewer rows than asked for, and a tie in row order
    EXPECT_EQ(largest_moves({rows[0], rows[1]}, 5), (std::vector<std::size_t>{1, 0}));
    const std::vector<ExtractedRow> tie = {row_of("hd", "A", 0, 0, -0.5), row_of("hd", "B", 0, 0, 0.5)};
    EXPECT_EQ(largest_moves(tie, 1), (std::vector<std::size_t>{0}));
    EXPECT_TRUE(largest_moves({}, 5).empty());
}

// Median gate

TEST(ExtractedFindingsGate, MedianAtTheLimitPassesJustPastFails) {
    std::cout << "extracted findings: medians of 10 % and 10.001 % against 10 %" << std::endl;
    // hd |errors| 2, 8, 12, 20: median 10 %; hdll 2, 8, 12.002, 20: median 10.001 %
    const std::vector<ExtractedRow> rows = {
        row_of("hd", "A", 30, 2, 0),      row_of("hdll", "A", 1, -2, 0), row_of("hd", "B", -5, -12, 0),
        row_of("hdll", "B", 1, 12.002, 0), row_of("hd", "C", 1, 8, 0),   row_of("hdll", "C", 1, 8, 0),
        row_of("hd", "D", 2, -20, 0),     row_of("hdll", "D", 1, 20, 0)};
    const std::vector<PairFigures> figures = pair_figures(rows, 10.0);
    ASSERT_EQ(figures.size(), 2u);
    EXPECT_EQ(figures[0].library, "hd");
    EXPECT_EQ(figures[0].rows, 4u);
    EXPECT_NEAR(figures[0].extracted_median, 10.0, 1e-12);
    EXPECT_TRUE(figures[0].pass);
    EXPECT_NEAR(figures[1].extracted_median, 10.001, 1e-12);
    EXPECT_FALSE(figures[1].pass);

    // worst rows point into the whole list
    EXPECT_EQ(figures[0].plain_worst, 0u);
    EXPECT_EQ(figures[0].extracted_worst, 6u);
    EXPECT_EQ(figures[1].extracted_worst, 7u);
    EXPECT_NEAR(figures[0].plain_median, 3.5, 1e-12);

    // the same rows in the other order give the same medians
    const std::vector<ExtractedRow> reversed(rows.rbegin(), rows.rend());
    const std::vector<PairFigures> again = pair_figures(reversed, 10.0);
    EXPECT_EQ(again[0].library, "hdll");
    EXPECT_FALSE(again[0].pass);
    EXPECT_TRUE(again[1].pass);
    EXPECT_THROW(pair_figures({}, 10.0), FindingsError);
}

// Whole command on the hand-written libraries

TEST(ExtractedFindingsRun, HdJustInsideHdllJustPast) {
    std::cout << "extracted findings: probecap findings --scenario fresh_extracted on the case tree" << std::endl;
    const ExtractedTree tree("gate");
    EXPECT_EQ(run_findings(tree.options, tree.findings), 1);
    EXPECT_FALSE(fs::exists(tree.findings.output_dir / "findings.md"));

    const std::string report = probecap::app::read_file(tree.report());
    EXPECT_EQ(
        report.rfind("This file is generated by `make findings` (`probecap findings --scenario fresh_extracted`)", 0),
        0u);
    EXPECT_TRUE(holds(report, "from results of ngspice-45. The SHA-256 over the sorted cache keys of the 4 result "
                              "files, plain and extracted"))
        << report;
    EXPECT_TRUE(holds(report, "The extracted value of a pin includes the wiring capacitance of the layout"));

    // medians and worst errors of both sides
    EXPECT_TRUE(holds(report, "| hd | tt_025C_1v80 | 6 | 11.25 | -18.0 (nand3_2 A fall) | 9.99 | +20.0 (nand3_2 A "
                              "rise) | 10.0 | pass |\n"))
        << report;
    EXPECT_TRUE(holds(report, "| hdll | tt_025C_1v80 | 6 | 9.50 | +30.0 (nand3_2 B fall) | 10.01 | -19.0 (nand3_2 C "
                              "fall) | 10.0 | FAIL |\n"))
        << report;

    // every row with kit, plain and extracted values
    EXPECT_TRUE(holds(report, "| nand3_2 | A | fall | 5.000 | 4.100 | -18.0 | 4.501 | -10.0 | +0.401 |\n")) << report;
    EXPECT_TRUE(holds(report, "\n## hdll at tt_025C_1v80\n"));
    EXPECT_TRUE(holds(report, "| nand3_2 | C | fall | 4.000 | 3.800 | -5.0 | 3.240 | -19.0 | -0.560 |\n"));

    // the five largest moves, largest first
    const std::vector<std::string> moves = {
        "| hdll | tt_025C_1v80 | nand3_2 | A | rise | 4.550 | 5.501 | +0.951 | -9.0 | +10.0 |\n",
        "| hd | tt_025C_1v80 | nand3_2 | C | fall | 3.700 | 4.600 | +0.900 | -7.5 | +15.0 |\n",
        "| hdll | tt_025C_1v80 | nand3_2 | B | rise | 4.300 | 3.600 | -0.700 | +7.5 | -10.0 |\n",
        "| hd | tt_025C_1v80 | nand3_2 | B | rise | 4.200 | 4.848 | +0.648 | -12.5 | +1.0 |\n",
        "| hd | tt_025C_1v80 | nand3_2 | B | fall | 3.800 | 4.400 | +0.600 | -5.0 | +10.0 |\n"};
    std::size_t last = 0;
    for (const auto& move : moves) {
        const std::size_t at = report.find(move);
        ASSERT_NE(at, std::string::npos) << move << report;
        EXPECT_GT(at, last) << move;
        last = at;
    }
    EXPECT_FALSE(holds(report, "| hdll | tt_025C_1v80 | nand3_2 | C | fall | 3.800 | 3.240 |"));

    // histograms of the extracted errors
    for (const std::string library : {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}) {
        const fs::path plot = tree.findings.output_dir / "findings" / ("extracted_" + library + "__tt_025C_1v80.svg");
        ASSERT_TRUE(fs::is_regular_file(plot)) << plot;
        EXPECT_TRUE(holds(report, "(findings/" + plot.filename().string() + ")"));
        EXPECT_TRUE(holds(probecap::app::read_file(plot),
                          "<desc>Generated by make findings (probecap findings --scenario fresh_extracted) from " +
                              tree.library("fresh_extracted", library).string()));
        EXPECT_FALSE(fs::exists(tree.findings.output_dir / "findings" / ("error_" + library + "__tt_025C_1v80.svg")));
    }
}

TEST(ExtractedFindingsRun, BothJustInsidePass) {
    std::cout << "extracted findings: hdll A rise at +9.98 %, median 9.99 %" << std::endl;
    const ExtractedTree tree("pass");
    const fs::path library = tree.library("fresh_extracted", "sky130_fd_sc_hdll");
    probecap::app::write_file_atomic(library, replaced(probecap::app::read_file(library), "rise_capacitance : 5.501;",
                                                       "rise_capacitance : 5.499;"));
    EXPECT_EQ(run_findings(tree.options, tree.findings), 0);
    const std::string report = probecap::app::read_file(tree.report());
    EXPECT_TRUE(holds(report, "| 9.99 | +20.0 (nand3_2 A rise) | 10.0 | pass |\n")) << report;
    EXPECT_TRUE(holds(report, "| 9.99 | -19.0 (nand3_2 C fall) | 10.0 | pass |\n")) << report;
    EXPECT_FALSE(holds(report, "FAIL"));
}

TEST(ExtractedFindingsRun, MissingOrGarbledInputFailsByName) {
    std::cout << "extracted findings: missing library and result, fresh name, missing plain library" << std::endl;
    {
        const ExtractedTree tree("nolib");
        const fs::path library = tree.library("fresh_extracted", "sky130_fd_sc_hdll");
        fs::remove(library);
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, "missing written library " + library.string())) << message;
        EXPECT_FALSE(fs::exists(tree.report()));
    }
    {
        const ExtractedTree tree("noplain");
        const fs::path library = tree.library("fresh", "sky130_fd_sc_hd");
        fs::remove(library);
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, "missing written library " + library.string())) << message;
    }
    {
        const ExtractedTree tree("noresult");
        const fs::path result = tree.options.build /
                                "results/fresh_extracted/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__nand3_2.json";
        fs::remove(result);
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, result.string())) << message;
        EXPECT_FALSE(fs::exists(tree.report()));
    }
    {
        // plain values merged under the extracted folder are refused by their name
        const ExtractedTree tree("name");
        const fs::path library = tree.library("fresh_extracted", "sky130_fd_sc_hd");
        probecap::app::write_file_atomic(
            library, replaced(probecap::app::read_file(library), "__fresh_extracted\"", "__probecap\""));
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, "not sky130_fd_sc_hd__tt_025C_1v80__fresh_extracted")) << message;
    }
    {
        const ExtractedTree tree("garbled");
        const fs::path library = tree.library("fresh_extracted", "sky130_fd_sc_hd");
        probecap::app::write_file_atomic(library, replaced(probecap::app::read_file(library),
                                                           "rise_capacitance : 0.004848;", "rise_capacitance : 0.00x;"));
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, "pin B")) << message;
    }
    {
        const ExtractedTree tree("nocorner");
        const fs::path corner = tree.options.build / "corners/sky130_fd_sc_hdll__tt_025C_1v80.json";
        fs::remove(corner);
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, corner.string())) << message;
    }
}
