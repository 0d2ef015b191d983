// Shared steps of probecap age and probecap idvg
#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "ageing/aged_netlist.h"
#include "ageing/idvg.h"
#include "ageing/idvg_fit.h"
#include "ageing/scenario.h"
#include "ageing/variant.h"
#include "app/commands.h"
#include "app/config.h"
#include "kit/corner.h"
#include "kit/netlist.h"
#include "spice/key.h"
#include "spice/runner.h"

namespace probecap::app::ageing_run {


struct CellNetlist {
    std::string library;
    std::string cell_name;
    kit::Subcircuit subckt;
    std::vector<ageing::DeviceCall> calls;
};

struct CornerModels {
    ageing::CornerConditions conditions;
    std::map<std::string, kit::CornerRecord> records;  // by library
    std::string model_lines;
    std::vector<spice::ModelFile> files;
    std::map<std::string, ageing::DeviceSubcircuit> devices;

    const ageing::DeviceSubcircuit& device(const std::string& name) {
        auto found = devices.find(name);
        if (found == devices.end())
            found = devices.emplace(name, ageing::find_device(files, name, conditions.section)).first;
        return found->second;
    }
};

struct Context {
    ProjectConfig config;
    AgeingSettings settings;
    ageing::AgeingLimits limits;
    ageing::SweepSettings sweep;
    std::string template_text;
    std::string version_text;
    std::vector<CornerModels> corners;
    std::vector<CellNetlist> cells;
    ageing::DeviceUsage usage;  // every library's cells together
};

// Fresh sweep of one device at one corner, both biases of every geometry
struct DeviceSweep {
    std::string device;
    ageing::Polarity polarity = ageing::Polarity::nmos;
    std::size_t corner = 0;
    std::vector<ageing::Geometry> geometries;
    std::vector<ageing::Probe> probes;
    spice::Job job;
};

// Fresh sweeps with their output tables, in the same order
struct FreshRun {
    std::vector<DeviceSweep> sweeps;
    std::vector<ageing::Table> tables;
};

std::string short_device(const std::string& device);            // nfet_01v8
std::string process_code(const std::string& corner);            // tt
std::string millivolts(double volts, int decimals = 2);

// Configuration, limits, corner conditions and model files, and every cell's device calls
Context load_context(const CommonOptions& options);

// Stops when the scenario is not listed in [ageing] scenarios
void check_listed(const Context& context, const std::string& scenario, const std::filesystem::path& config);

std::vector<ageing::Geometry> geometries_of(const std::map<ageing::Geometry, double>& usage);
spice::Job make_job(const Context& context, const std::string& label, const std::string& body);

// Output table of a finished Id-Vg job; throws with the job's errors when it failed
ageing::Table result_table(const spice::Job& job, const spice::JobResult& result);

std::string sweep_name(const Context& context, const DeviceSweep& sweep, const ageing::Geometry& geometry,
                       ageing::Bias bias, ageing::AgeState state);

// |Vth| of every fresh probe at half supply, by geometry
std::map<ageing::Geometry, double> fresh_thresholds(const Context& context, const DeviceSweep& sweep,
                                                    const ageing::Table& table);

// K fit window and quality limits of [ageing]
ageing::FitLimits fit_limits(const Context& context);

FreshRun run_fresh(const CommonOptions& options, Context& context,
                   const std::map<std::string, std::vector<ageing::Geometry>>& devices, const std::string& command);

std::vector<std::string> corner_temperatures_notes(const Context& context, const ageing::Scenario& scenario);

// The cell's subcircuit with every device call aged by its parameters, and the aged copies of
// its devices at this corner nested in it
std::string aged_subcircuit(CornerModels& models, const CellNetlist& cell,
                            const std::function<ageing::AgedParameters(const ageing::DeviceCall&)>& parameters);

// The scenario's name, label, shifts with their sources, and extrapolation notes, one a line
std::string scenario_lines(const ageing::Scenario& scenario, const std::vector<std::string>& notes,
                           const std::string& prefix);

}  // namespace probecap::app::ageing_run
