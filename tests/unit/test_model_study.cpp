// Model-set study tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <string>
#include <tuple>
#include <vector>

#include "app/commands.h"
#include "paths.h"
#include "report/model_study.h"
#include "report/readers.h"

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

probecap::kit::KitPin input_pin(const std::string& name, double rise, double fall) {
    probecap::kit::KitPin pin;
    pin.name = name;
    pin.direction = "input";
    pin.kit_rise_capacitance = rise;
    pin.kit_fall_capacitance = fall;
    return pin;
}

// nand2_1 with kit values in pF and both model sets' written values in fF
StudyCell nand2(const std::string& corner, double scale) {
    StudyCell cell;
    cell.library = "hd";
    cell.corner = corner;
    cell.cell = "nand2_1";
    cell.kit.name = "sky130_fd_sc_hd__nand2_1";
    cell.kit.pins = {input_pin("A", 0.002 * scale, 0.0025), input_pin("B", 0.0022, 0.0024)};
    cell.unit_femtofarads = 1000.0;
    cell.configured = {{"B", {2.2, 2.0}}, {"A", {2.0 * scale * scale, 2.4}}};
    cell.study = {{"B", {2.1, 2.0}}, {"A", {2.0 * scale, 2.5}}};
    return cell;
}

// The findings case configuration, with the pair of corners and the study models as given
fs::path study_config(const std::string& name, const std::string& table) {
    std::string text = probecap::app::read_file(source_path("tests/cases/findings/probecap.toml"));
    const std::string from = "corners = [\"tt_025C_1v80\"]";
    text.replace(text.find(from), from.size(), "corners = [\"tt_025C_1v80\", \"ff_100C_1v95\"]");
    const fs::path folder = fs::temp_directory_path() / ("probecap_model_study_" + name + "_" + std::to_string(::getpid()));
    probecap::app::write_file_atomic(folder / "config/probecap.toml", text + table);
    return folder;
}

}  // namespace

TEST(ModelStudy, ValuesOfBothModelSetsAndTheKit) {
    std::cout << "model study: nand2_1 at tt and ff, A rise up 10.25 % configured, 5 % study and 5 % kit" << std::endl;
    std::vector<CornerValues> values = study_cell_values(nand2("tt_025C_1v80", 1.0));
    const std::vector<CornerValues> ff = study_cell_values(nand2("ff_100C_1v95", 1.05));
    ASSERT_EQ(values.size(), 4u);
    EXPECT_EQ(values[0].pin + " " + values[0].edge, "A rise");
    EXPECT_EQ(values[3].pin + " " + values[3].edge, "B fall");
    ASSERT_EQ(values[3].values.size(), 3u);
    EXPECT_NEAR(values[3].values[0], 2.0, 1e-12);
    EXPECT_NEAR(values[3].values[2], 2.4, 1e-12);
    values.insert(values.end(), ff.begin(), ff.end());

    const std::vector<RatioRow> rows = ratio_rows(values, {"ff_100C_1v95", "tt_025C_1v80"});
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_NEAR(rows[0].ratios[0], 1.1025, 1e-12);
    EXPECT_NEAR(rows[0].ratios[1], 1.05, 1e-12);
    EXPECT_NEAR(rows[0].ratios[2], 1.05, 1e-12);
    EXPECT_NEAR(rows[1].ratios[0], 1.0, 1e-12);
}

TEST(ModelStudy, PinOnOneModelSetOrWithoutKitValueFailsByName) {
    StudyCell one_side = nand2("tt_025C_1v80", 1.0);
    one_side.study.erase("B");
    const std::string message = thrown_message([&] { study_cell_values(one_side); });
    EXPECT_TRUE(holds(message, "hd tt_025C_1v80 nand2_1 pin B: written on the configured models only")) << message;
    StudyCell other_side = nand2("tt_025C_1v80", 1.0);
    other_side.configured.erase("A");
    EXPECT_TRUE(holds(thrown_message([&] { study_cell_values(other_side); }), "pin A: written on the study models only"));

    StudyCell no_kit = nand2("tt_025C_1v80", 1.0);
    no_kit.kit.pins[1].kit_fall_capacitance.reset();
    const std::string kit_message = thrown_message([&] { study_cell_values(no_kit); });
    EXPECT_TRUE(holds(kit_message, "hd tt_025C_1v80 nand2_1 pin B: no kit value")) << kit_message;

    StudyCell extra = nand2("tt_025C_1v80", 1.0);
    extra.configured["C"] = {1.0, 1.0};
    extra.study["C"] = {1.0, 1.0};
    EXPECT_TRUE(holds(thrown_message([&] { study_cell_values(extra); }), "a written pin is not in the kit cell"));
}

TEST(ModelStudy, ModelSetNamedByItsFolder) {
    const std::string root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    ASSERT_FALSE(root.empty()) << "PDK_ROOT is not set";
    const ModelSet set = model_set(root + "/sky130A/libs.tech/ngspice/sky130.lib.spice");
    EXPECT_EQ(set.name, "ngspice");
    EXPECT_EQ(set.models, "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice");
    EXPECT_EQ(kit_path_text("models/other.lib.spice"), "models/other.lib.spice");
    EXPECT_EQ(kit_path_text(root + "x/sky130.lib.spice"), root + "x/sky130.lib.spice");
    EXPECT_THROW(model_set("sky130.lib.spice"), FindingsError);
}

TEST(ModelStudy, WrittenValuesOfAResultsFile) {
    const std::string text = probecap::app::read_file(
        source_path("tests/cases/findings/results/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__nand3_2.json"));
    const auto written = parse_result_written(text, "case.json");
    ASSERT_EQ(written.size(), 3u);
    EXPECT_NEAR(written.at("B").rise, 3.80, 1e-12);
    EXPECT_NEAR(written.at("B").fall, 4.20, 1e-12);

    // a garbled, a negative and a missing value
    for (const auto& [from, to, part] : {std::tuple<std::string, std::string, std::string>{
                                             "\"rise_ff\": 3.80", "\"rise_ff\": \"3.8O\"", "case.json written B"},
                                         {"\"rise_ff\": 3.80", "\"rise_ff\": -3.80", "case.json written B"},
                                         {"\"rise_ff\": 3.80, ", "", "case.json written B has no 'rise_ff'"}}) {
        std::string changed = text;
        changed.replace(changed.find(from), from.size(), to);
        const std::string message = thrown_message([&] { parse_result_written(changed, "case.json"); });
        EXPECT_TRUE(holds(message, part)) << message;
    }
    EXPECT_THROW(parse_result_written("{\"written\": {}}", "empty.json"), FindingsError);
}

TEST(ModelStudy, ReportNamesItsRunAndModelSets) {
    StudyRun study;
    study.run.commit = "abc1234";
    study.run.ngspice = "ngspice-45";
    study.run.digest = "0123";
    study.run.result_files = 16;
    study.configured = {"combined", "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"};
    study.study = {"ngspice", "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"};
    study.results_folder = "build/model_study";
    const CornerPair pair{"ff_100C_1v95", "tt_025C_1v80"};
    std::vector<CornerValues> values = study_cell_values(nand2("tt_025C_1v80", 1.0));
    const std::vector<CornerValues> ff = study_cell_values(nand2("ff_100C_1v95", 1.05));
    values.insert(values.end(), ff.begin(), ff.end());
    const std::string report = model_study_markdown(study, pair, ratio_rows(values, pair));

    EXPECT_EQ(report.rfind("This file is generated by `make model-study` (`probecap model-study`)", 0), 0u);
    EXPECT_TRUE(holds(report, "probecap `abc1234` from results of ngspice-45")) << report;
    EXPECT_TRUE(holds(report, "`$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice`")) << report;
    EXPECT_TRUE(holds(report, "never written as a library")) << report;
    EXPECT_TRUE(holds(report, "| library | rows | median combined | median ngspice | median kit |")) << report;
    EXPECT_TRUE(holds(report, "| nand2_1 | A | rise | 1.103 | 1.050 | 1.050 |")) << report;
}

TEST(ModelStudy, ConfigurationWithoutStudyModelsFails) {
    std::cout << "model study: configurations without [corner_ratio] and without study_models" << std::endl;
    probecap::app::CommonOptions options;
    const fs::path none = study_config("none", "");
    options.config = none / "config/probecap.toml";
    options.build = none / "build";
    EXPECT_TRUE(holds(thrown_message([&] { run_model_study(options, {none / "model_study.md"}); }), "no [corner_ratio]"));
    fs::remove_all(none);

    const fs::path plain = study_config("plain", "\n[corner_ratio]\ncorner = \"ff_100C_1v95\"\nbase = \"tt_025C_1v80\"\n");
    options.config = plain / "config/probecap.toml";
    options.build = plain / "build";
    const std::string message = thrown_message([&] { run_model_study(options, {plain / "model_study.md"}); });
    EXPECT_TRUE(holds(message, "names no study_models")) << message;
    EXPECT_FALSE(fs::exists(plain / "model_study.md"));
    fs::remove_all(plain);

    // the configured models again
    const fs::path same = study_config("same", "\n[corner_ratio]\ncorner = \"ff_100C_1v95\"\nbase = \"tt_025C_1v80\"\n"
                                               "study_models = \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\"\n");
    options.config = same / "config/probecap.toml";
    options.build = same / "build";
    EXPECT_TRUE(holds(thrown_message([&] { run_model_study(options, {same / "model_study.md"}); }), "both combined"));
    fs::remove_all(same);
}
