// probecap command line
#include <exception>
#include <iostream>

#include <CLI/CLI.hpp>

#include "app/ageing.h"
#include "app/benchmark.h"
#include "app/vinv.h"
#include "app/commands.h"
#include "app/config.h"
#include "app/extract.h"
#include "app/lists.h"
#include "app/signoff_config.h"
#include "check/direct.h"
#include "report/findings.h"
#include "report/model_study.h"

int main(int argc, char** argv) {
    CLI::App app{"ProbeCap: pin capacitance of sky130 cells in ngspice"};
    app.require_subcommand(1);

    probecap::app::CommonOptions options;
    app.add_option("--config", options.config, "flow configuration")->capture_default_str();
    app.add_option("--build", options.build, "build folder")->capture_default_str();
    app.add_option("--ngspice", options.ngspice, "ngspice executable")->capture_default_str();

    // prepare
    auto* prepare = app.add_subcommand("prepare", "read the kit, write netlists and corner records");

    // characterise
    std::string scenario = "fresh";
    probecap::app::Selection selection;
    auto* characterise = app.add_subcommand("characterise", "run the input-charge bench, write cell groups");
    characterise->add_option("--scenario", scenario, "fresh or a scenario name")->capture_default_str();
    characterise->add_option("--library", selection.library, "one library (name or short name)");
    characterise->add_option("--corner", selection.corner, "one corner");
    characterise->add_option("--cell", selection.cell, "one cell");

    // header
    std::string library, corner;
    std::filesystem::path output;
    auto* header = app.add_subcommand("header", "write a library header from the corner record");
    header->add_option("--scenario", scenario, "fresh or a scenario name")->capture_default_str();
    header->add_option("--library", library, "library name")->required();
    header->add_option("--corner", corner, "corner name")->required();
    header->add_option("--output", output, "output file (default: standard output)");

    // check-direct
    auto* check_direct = app.add_subcommand("check-direct", "compare written capacitances with a direct ngspice run");
    check_direct->add_option("--scenario", scenario, "fresh or a scenario name")->capture_default_str();

    // findings
    probecap::report::FindingsOptions findings_options;
    auto* findings = app.add_subcommand("findings", "compare hd with hdll and with the kit, write the findings report");
    findings->add_option("--scenario", findings_options.scenario, "fresh or a scenario name")->capture_default_str();
    findings->add_option("--output-dir", findings_options.output_dir, "report folder")->capture_default_str();

    // benchmark
    probecap::app::BenchmarkOptions benchmark_options;
    auto* benchmark = app.add_subcommand("benchmark", "time the bench against one ngspice run per case and edge");
    benchmark->add_option("--output", benchmark_options.output, "report file")->capture_default_str();

    // model-study
    probecap::report::ModelStudyOptions model_study_options;
    auto* model_study =
        app.add_subcommand("model-study", "run the fresh bench on the study models, write the corner-ratio report");
    model_study->add_option("--output", model_study_options.output, "report file")->capture_default_str();

    // list
    bool make_form = false;
    auto* list = app.add_subcommand("list", "print the libraries, corners, scenarios and cells of the configuration");
    list->add_flag("--make", make_form, "as make assignments, for build/lists.mk");

    // signoff-config
    std::filesystem::path signoff_output_dir;
    auto* signoff_config =
        app.add_subcommand("signoff-config", "write the sign-off configurations of the fresh and aged libraries");
    signoff_config->add_option("--output-dir", signoff_output_dir,
                               "folder for fresh copies (default: the committed files in signoff/)");

    // age
    std::string age_scenario;
    auto* age = app.add_subcommand("age", "write aged netlists of every library, corner and cell");
    age->add_option("--scenario", age_scenario, "scenario name, from scenarios/NAME.toml")->required();

    // idvg
    probecap::app::IdvgOptions idvg_options;
    auto* idvg = app.add_subcommand("idvg", "sweep the devices fresh and aged, write the Id-Vg report");
    idvg->add_option("--scenario", idvg_options.scenarios, "scenario (default: every scenario of [ageing])");
    idvg->add_option("--output-dir", idvg_options.output_dir, "report folder")->capture_default_str();

    // vinv
    probecap::app::VinvOptions vinv_options;
    auto* vinv = app.add_subcommand("vinv", "predict and simulate the inversion voltage of the inverters, fresh and aged");
    vinv->add_flag("--write-bound", vinv_options.write_bound, "state the class bound in the bound file");
    auto* vinv_bench = vinv->add_flag("--bench", "one cell at signoff's corner, from its environment");
    auto* vinv_cell = vinv->add_option("--cell", vinv_options.bench_cell, "full cell name of the bench");
    vinv_bench->needs(vinv_cell);
    vinv_cell->needs(vinv_bench);
    vinv->add_option("--output-dir", vinv_options.output_dir, "report folder")->capture_default_str();
    vinv->add_option("--bound-file", vinv_options.bound_file, "class bound")->capture_default_str();

    // extract
    probecap::app::ExtractOptions extract_options;
    auto* extract = app.add_subcommand("extract", "extract every cell with Magic and compare it with the plain netlist");
    extract->add_option("--magic", extract_options.magic, "Magic executable")->capture_default_str();
    extract->add_option("--script", extract_options.script, "extraction script")->capture_default_str();

    CLI11_PARSE(app, argc, argv);

    try {
        if (*prepare) return probecap::app::run_prepare(options);
        if (*characterise) return probecap::app::run_characterise(options, scenario, selection);
        if (*header) return probecap::app::run_header(options, scenario, library, corner, output);
        if (*check_direct) return probecap::check::run_check_direct(options, scenario);
        if (*findings) return probecap::report::run_findings(options, findings_options);
        if (*benchmark) return probecap::app::run_benchmark(options, benchmark_options);
        if (*model_study) return probecap::report::run_model_study(options, model_study_options);
        if (*list) {
            const auto config = probecap::app::load_config(options.config);
            std::cout << probecap::app::list_text(config, options.config.generic_string(), make_form);
            return 0;
        }
        if (*age) return probecap::app::run_age(options, age_scenario);
        if (*idvg) return probecap::app::run_idvg(options, idvg_options);
        if (*vinv) return probecap::app::run_vinv(options, vinv_options);
        if (*extract) return probecap::app::run_extract(options, extract_options);
        if (*signoff_config) return probecap::app::run_signoff_config(options, signoff_output_dir);
    } catch (const std::exception& error) {
        std::cerr << "probecap: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
