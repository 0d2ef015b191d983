// Aged findings
#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "app/commands.h"
#include "paths.h"
#include "report/aged_findings.h"

using namespace probecap::report;
using probecap::test::source_path;

namespace fs = std::filesystem;

namespace {

const Bound spec_bound{5.0, 0.05};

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

AgedRow row_of(const std::string& pin, const std::string& edge, double fresh, double aged) {
    return {"hd", "tt_025C_1v80", "nand3_2", pin, edge, aged_change(fresh, aged, spec_bound)};
}

// The findings cases as a fresh build, with the hand-written aged libraries of
// tests/cases/aged_findings as scenario aged_case
struct AgedTree {
    fs::path root;
    probecap::app::CommonOptions options;
    FindingsOptions findings;

    explicit AgedTree(const std::string& name) {
        root = fs::temp_directory_path() / ("probecap_aged_findings_" + name + "_" + std::to_string(::getpid()));
        fs::remove_all(root);
        fs::create_directories(root / "config");
        fs::create_directories(root / "scenarios");
        fs::create_directories(root / "build/lib");
        fs::create_directories(root / "build/results");
        fs::copy_file(source_path("tests/cases/findings/probecap.toml"), root / "config/probecap.toml");
        fs::copy_file(source_path("config/spec.toml"), root / "config/spec.toml");
        fs::copy_file(source_path("tests/cases/aged_findings/aged_case.toml"), root / "scenarios/aged_case.toml");
        fs::copy(source_path("tests/cases/findings/corners"), root / "build/corners", fs::copy_options::recursive);
        fs::copy(source_path("tests/cases/findings/lib"), root / "build/lib/fresh", fs::copy_options::recursive);
        fs::copy(source_path("tests/cases/aged_findings/lib"), root / "build/lib/aged_case", fs::copy_options::recursive);

        // results of both scenarios, the aged ones under keys of their own
        fs::copy(source_path("tests/cases/findings/results"), root / "build/results/fresh", fs::copy_options::recursive);
        for (const std::string library : {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}) {
            const std::string pair = library + "__tt_025C_1v80";
            const fs::path fresh = root / "build/results/fresh" / pair / (library + "__nand3_2.json");
            std::string text = probecap::app::read_file(fresh);
            text = replaced(text, "\"scenario\": \"fresh\"", "\"scenario\": \"aged_case\"");
            text = replaced(text, "\"key\": \"case-key-", "\"key\": \"aged-case-key-");
            probecap::app::write_file_atomic(root / "build/results/aged_case" / pair / (library + "__nand3_2.json"), text);
        }

        options.config = root / "config/probecap.toml";
        options.build = root / "build";
        findings.scenario = "aged_case";
        findings.output_dir = root / "reports";
    }
    ~AgedTree() { fs::remove_all(root); }

    fs::path aged_library(const std::string& library) const {
        return options.build / "lib/aged_case" / (library + "__tt_025C_1v80.lib");
    }
};

}  // namespace

// One value

TEST(AgedFindingsChange, PercentBranchJustInsideAndJustPastBothWays) {
    std::cout << "aged findings: 4.4 fF fresh, bound 0.22 fF" << std::endl;
    EXPECT_TRUE(aged_change(4.4, 4.619, spec_bound).within);
    EXPECT_FALSE(aged_change(4.4, 4.621, spec_bound).within);
    EXPECT_TRUE(aged_change(4.4, 4.181, spec_bound).within);
    EXPECT_FALSE(aged_change(4.4, 4.179, spec_bound).within);

    const AgedChange change = aged_change(4.4, 4.18, spec_bound);
    EXPECT_NEAR(change.femtofarads, -0.22, 1e-12);
    EXPECT_NEAR(change.percent, -5.0, 1e-9);
    EXPECT_NEAR(change.bound, 0.22, 1e-12);
}

TEST(AgedFindingsChange, FemtofaradBranchJustInsideAndJustPastBothWays) {
    std::cout << "aged findings: 0.5 fF fresh, bound 0.05 fF" << std::endl;
    EXPECT_NEAR(aged_change(0.5, 0.5, spec_bound).bound, 0.05, 1e-15);
    EXPECT_TRUE(aged_change(0.5, 0.549, spec_bound).within);
    EXPECT_FALSE(aged_change(0.5, 0.551, spec_bound).within);
    EXPECT_TRUE(aged_change(0.5, 0.451, spec_bound).within);
    EXPECT_FALSE(aged_change(0.5, 0.449, spec_bound).within);
}

TEST(AgedFindingsChange, GarbledValueFails) {
    const double nan_value = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(aged_change(0.0, 1.0, spec_bound), FindingsError);
    EXPECT_THROW(aged_change(-1.0, 1.0, spec_bound), FindingsError);
    EXPECT_THROW(aged_change(nan_value, 1.0, spec_bound), FindingsError);
    EXPECT_THROW(aged_change(1.0, nan_value, spec_bound), FindingsError);
}

// Picks and summary

TEST(AgedFindingsPicks, LargestChangeInBothOrders) {
    const std::vector<AgedRow> down_first = {row_of("A", "rise", 4.0, 3.7), row_of("B", "rise", 1.0, 1.2)};
    const std::vector<AgedRow> up_first = {row_of("B", "rise", 1.0, 1.2), row_of("A", "rise", 4.0, 3.7)};

    // -0.3 fF is the larger change, +20 % the larger in percent
    EXPECT_EQ(largest_change(down_first), 0u);
    EXPECT_EQ(largest_change(up_first), 1u);
    EXPECT_EQ(largest_relative_change(down_first), 1u);
    EXPECT_EQ(largest_relative_change(up_first), 0u);

    // a tie goes to the first row
    const std::vector<AgedRow> tie = {row_of("A", "rise", 4.0, 4.5), row_of("B", "fall", 4.0, 3.5)};
    EXPECT_EQ(largest_change(tie), 0u);
    EXPECT_EQ(largest_relative_change(tie), 0u);
    EXPECT_THROW(largest_change({}), FindingsError);
    EXPECT_THROW(largest_relative_change({}), FindingsError);
}

TEST(AgedFindingsSummary, NoValueBeyondTheBound) {
    const std::vector<AgedRow> rows = {row_of("A", "rise", 4.591, 4.544), row_of("A", "fall", 4.343, 4.297)};
    const std::string summary = aged_summary(rows);
    std::cout << summary << std::endl;
    EXPECT_EQ(summary.rfind("None of the 2 values moved by more than the bound. The largest change is -0.047 fF "
                            "(-1.0 %) at hd tt_025C_1v80 nand3_2 A rise, from 4.591 to 4.544 fF against a bound of "
                            "0.230 fF.",
                            0),
              0u)
        << summary;
    EXPECT_TRUE(holds(summary, "The changes range from -1.1 % to -1.0 %."));
    EXPECT_THROW(aged_summary({}), FindingsError);
}

TEST(AgedFindingsSummary, CountsBeyondTheBoundByDirectionAndEdge) {
    const std::vector<AgedRow> rows = {row_of("A", "rise", 4.0, 3.7), row_of("B", "rise", 1.0, 1.2),
                                       row_of("C", "fall", 4.0, 3.95)};
    const std::string summary = aged_summary(rows);
    std::cout << summary << std::endl;
    EXPECT_EQ(summary.rfind("2 of the 3 values moved by more than the bound (1 up and 1 down, all on rising edges), "
                            "and 1 stayed within it.",
                            0),
              0u)
        << summary;
    EXPECT_TRUE(holds(summary, "The largest change is -0.300 fF (-7.5 %) at hd tt_025C_1v80 nand3_2 A rise"));
    EXPECT_TRUE(holds(summary, "The largest in percent is +0.200 fF (+20.0 %) at hd tt_025C_1v80 nand3_2 B rise."));
}

// Rows of one cell

TEST(AgedFindingsRows, PinWrittenOnOneSideOnlyFailsByName) {
    probecap::kit::KitCell cell;
    cell.name = "nokit__nand2_1";
    for (const std::string name : {"A", "B"}) {
        probecap::kit::KitPin pin;
        pin.name = name;
        pin.direction = "input";
        cell.pins.push_back(pin);
    }
    const std::map<std::string, EdgeValues> both = {{"A", {2.0, 1.9}}, {"B", {2.1, 2.0}}};
    const std::map<std::string, EdgeValues> only_a = {{"A", {2.0, 1.9}}};

    const auto rows = aged_cell_rows("hd", "tt_025C_1v80", "nand2_1", cell, both, both, spec_bound);
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_EQ(rows[1].pin + " " + rows[1].edge, "A fall");
    EXPECT_EQ(rows[2].pin + " " + rows[2].edge, "B rise");

    std::string message =
        thrown_message([&] { aged_cell_rows("hd", "tt_025C_1v80", "nand2_1", cell, both, only_a, spec_bound); });
    EXPECT_TRUE(holds(message, "hd tt_025C_1v80 nand2_1 pin B: written fresh but not aged")) << message;
    message = thrown_message([&] { aged_cell_rows("hd", "tt_025C_1v80", "nand2_1", cell, only_a, both, spec_bound); });
    EXPECT_TRUE(holds(message, "hd tt_025C_1v80 nand2_1 pin B: written aged but not fresh")) << message;
}

// Run naming

TEST(AgedFindingsRun, CheckoutDirtyOnlyOutsideTheReports) {
    std::cout << "aged findings: commit of a scratch checkout with a rewritten report" << std::endl;
    const fs::path folder = fs::temp_directory_path() / ("probecap_aged_git_" + std::to_string(getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder / "reports");
    probecap::app::write_file_atomic(folder / "source.txt", "one\n");
    probecap::app::write_file_atomic(folder / "reports/findings.md", "one\n");
    const std::string git = "git -C '" + folder.string() + "' -c user.name=probecap -c user.email=probecap@nokit ";
    ASSERT_EQ(std::system((git + "init -q && " + git + "add -A && " + git + "commit -q -m one").c_str()), 0);

    const std::string commit = describe_checkout_outside(folder, folder / "reports");
    EXPECT_FALSE(commit.empty());
    EXPECT_EQ(commit.find("dirty"), std::string::npos) << commit;

    // a rewritten report and an untracked file leave it clean, a changed source does not
    probecap::app::write_file_atomic(folder / "reports/findings.md", "two\n");
    probecap::app::write_file_atomic(folder / "untracked.txt", "new\n");
    EXPECT_EQ(describe_checkout_outside(folder, folder / "reports"), commit);
    probecap::app::write_file_atomic(folder / "source.txt", "two\n");
    EXPECT_EQ(describe_checkout_outside(folder, folder / "reports"), commit + "-dirty");

    // a report folder outside the checkout excludes nothing
    EXPECT_EQ(describe_checkout_outside(folder, fs::temp_directory_path()), commit + "-dirty");
    fs::remove_all(folder / ".git");
    EXPECT_EQ(describe_checkout_outside(folder, folder / "reports"), "no git checkout");
    fs::remove_all(folder);
}

// Whole command on the hand-written libraries

TEST(AgedFindingsRun, HandWrittenLibrariesJustInsideAndJustPast) {
    std::cout << "aged findings: probecap findings --scenario aged_case on the case tree" << std::endl;
    const AgedTree tree("pass");
    EXPECT_EQ(run_findings(tree.options, tree.findings), 0);
    EXPECT_FALSE(fs::exists(tree.findings.output_dir / "findings.md"));

    const std::string report = probecap::app::read_file(tree.findings.output_dir / "findings_aged_case.md");
    EXPECT_EQ(report.rfind("This file is generated by `make findings` (`probecap findings --scenario aged_case`)", 0),
              0u);
    EXPECT_TRUE(holds(report, "from results of ngspice-45. The SHA-256 over the sorted cache keys of the 4 result "
                              "files, fresh and aged"))
        << report;
    EXPECT_TRUE(holds(report, "- Scenario aged_case (test case, not a prediction for sky130)\n")) << report;
    EXPECT_FALSE(holds(report, "median"));

    // hd: A rise and B fall just inside, A fall and B rise just past; hdll 0.05 fF down everywhere
    EXPECT_TRUE(holds(report, "| nand3_2 | A | rise | 4.400 | 4.619 | +0.219 | +5.0 | 0.220 | yes |\n")) << report;
    EXPECT_TRUE(holds(report, "| nand3_2 | A | fall | 4.100 | 3.894 | -0.206 | -5.0 | 0.205 | no |\n"));
    EXPECT_TRUE(holds(report, "| nand3_2 | B | rise | 4.200 | 4.412 | +0.212 | +5.0 | 0.210 | no |\n"));
    EXPECT_TRUE(holds(report, "| nand3_2 | B | fall | 3.800 | 3.611 | -0.189 | -5.0 | 0.190 | yes |\n"));
    EXPECT_TRUE(holds(report, "| nand3_2 | C | rise | 4.300 | 4.300 | 0.000 | 0.0 | 0.215 | yes |\n"));
    EXPECT_TRUE(holds(report, "| nand3_2 | C | fall | 3.700 | 3.650 | -0.050 | -1.4 | 0.185 | yes |\n"));
    EXPECT_TRUE(holds(report, "| nand3_2 | C | rise | 4.600 | 4.550 | -0.050 | -1.1 | 0.230 | yes |\n"));
    EXPECT_TRUE(holds(report, "\n## hdll at tt_025C_1v80\n")) << report;
    EXPECT_TRUE(holds(report, "2 of the 12 values moved by more than the bound (1 up and 1 down, 1 on rising edges "
                              "and 1 on falling edges), and 10 stayed within it. The largest change is +0.219 fF "
                              "(+5.0 %) at hd tt_025C_1v80 nand3_2 A rise"))
        << report;
    EXPECT_TRUE(holds(report, "The largest in percent is +0.212 fF (+5.0 %) at hd tt_025C_1v80 nand3_2 B rise."));
    EXPECT_TRUE(holds(report, "| hd | tt_025C_1v80 | nand3_2 | A | fall | 4.100 | 3.894 | -0.206 | -5.0 | 0.205 |\n"));
}

TEST(AgedFindingsRun, MissingPinInTheAgedLibraryFailsByName) {
    std::cout << "aged findings: aged hd library without pin B" << std::endl;
    const AgedTree tree("nopin");
    const fs::path library = tree.aged_library("sky130_fd_sc_hd");
    const std::string pin_b = "        pin (\"B\") {\n            direction : \"input\";\n"
                              "            capacitance : 0.0040115;\n            rise_capacitance : 0.004412;\n"
                              "            fall_capacitance : 0.003611;\n        }\n";
    probecap::app::write_file_atomic(library, replaced(probecap::app::read_file(library), pin_b, ""));

    const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
    EXPECT_TRUE(holds(message, library.string() + " cell sky130_fd_sc_hd__nand3_2 has no pin B")) << message;
    EXPECT_FALSE(fs::exists(tree.findings.output_dir / "findings_aged_case.md"));
}

TEST(AgedFindingsRun, MissingOrGarbledInputFails) {
    std::cout << "aged findings: missing library, garbled value, fresh name, missing scenario" << std::endl;
    {
        const AgedTree tree("nolib");
        const fs::path library = tree.aged_library("sky130_fd_sc_hdll");
        fs::remove(library);
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, "missing written library " + library.string())) << message;
    }
    {
        const AgedTree tree("garbled");
        const fs::path library = tree.aged_library("sky130_fd_sc_hd");
        probecap::app::write_file_atomic(library, replaced(probecap::app::read_file(library), "rise_capacitance : 0.004412;",
                                                           "rise_capacitance : 0.0044x2;"));
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, "pin B")) << message;
    }
    {
        // a library merged under the fresh name is refused
        const AgedTree tree("name");
        const fs::path library = tree.aged_library("sky130_fd_sc_hd");
        probecap::app::write_file_atomic(library, replaced(probecap::app::read_file(library), "__aged_case\"",
                                                           "__probecap\""));
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, "not sky130_fd_sc_hd__tt_025C_1v80__aged_case")) << message;
    }
    {
        const AgedTree tree("noresult");
        const fs::path result = tree.options.build /
                                "results/aged_case/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__nand3_2.json";
        fs::remove(result);
        const std::string message = thrown_message([&] { run_findings(tree.options, tree.findings); });
        EXPECT_TRUE(holds(message, result.string())) << message;
    }
    {
        const AgedTree tree("noscenario");
        fs::remove(tree.root / "scenarios/aged_case.toml");
        EXPECT_THROW(run_findings(tree.options, tree.findings), FindingsError);
        EXPECT_FALSE(fs::exists(tree.findings.output_dir / "findings_aged_case.md"));
    }
}
