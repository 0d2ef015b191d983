// Model-set study
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "app/commands.h"
#include "kit/cell_info.h"
#include "report/corner_ratio.h"
#include "report/figures.h"
#include "report/plots.h"

namespace probecap::report {

// One model library of the study, named by its folder in libs.tech (combined, ngspice)
struct ModelSet {
    std::string name;
    std::string models;  // as configured, with $PDK_ROOT
};

// One cell at one corner on both model sets, written values in fF
struct StudyCell {
    std::string library;  // short name
    std::string corner;
    std::string cell;     // short name
    kit::KitCell kit;
    double unit_femtofarads = 0;                   // of the kit values
    std::map<std::string, EdgeValues> configured;  // on the configured models
    std::map<std::string, EdgeValues> study;       // on the study models
};

// Configured, study and kit value of every written pin and edge, pins in kit order, rise before
// fall. Throws FindingsError naming library, corner, cell and pin when a pin is written on one
// model set only or has no kit value.
std::vector<CornerValues> study_cell_values(const StudyCell& cell);

// Model set of a model library: the name of its folder. Throws FindingsError on a path without one.
ModelSet model_set(const std::string& models);

// The path with the value of PDK_ROOT at its start written as $PDK_ROOT
std::string kit_path_text(const std::string& path);

struct StudyRun {
    RunInfo run;         // commit, ngspice and digest over the results of both model sets
    ModelSet configured;
    ModelSet study;
    std::string results_folder;  // build/model_study
};

std::string model_study_markdown(const StudyRun& study, const CornerPair& pair, const std::vector<RatioRow>& rows);

struct ModelStudyOptions {
    std::filesystem::path output = "reports/model_study.md";
};

// Run the fresh bench at both corners of [corner_ratio] on the configured models and on
// study_models, with results under build/model_study, and write the ratios to the output.
// Returns 0 once written; throws on a failed cell, a missing or garbled input and a configuration
// without study_models. No library is written.
int run_model_study(const app::CommonOptions& options, const ModelStudyOptions& study);

}  // namespace probecap::report
