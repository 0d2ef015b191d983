// Shared steps of probecap age and probecap idvg
#include "app/ageing_run.h"

#include <algorithm>
#include <set>
#include <stdexcept>
#include <sstream>

#include <nlohmann/json.hpp>

#include "app/ageing.h"
#include "kit/corner.h"
#include "spice/models.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::app::ageing_run {

using ageing::Bias;
using ageing::Geometry;
using ageing::Polarity;

namespace {

DeviceSweep plan_fresh(Context& context, std::size_t corner, const std::string& device,
                       const std::vector<Geometry>& geometries) {
    CornerModels& models = context.corners[corner];
    DeviceSweep sweep;
    sweep.device = device;
    sweep.corner = corner;
    sweep.polarity = models.device(device).polarity;
    sweep.geometries = geometries;
    sweep.probes = ageing::fresh_probes(geometries);
    const std::string body = ageing::idvg_deck(context.template_text, models.conditions, context.config.models,
                                               models.model_lines, device, sweep.polarity, "", sweep.probes,
                                               context.sweep);
    sweep.job = make_job(context, process_code(models.conditions.corner) + " " + short_device(device) + " Id-Vg fresh",
                         body);
    return sweep;
}

}  // namespace

void check_listed(const Context& context, const std::string& scenario, const fs::path& config) {
    const auto& listed = context.settings.scenarios;
    if (std::find(listed.begin(), listed.end(), scenario) == listed.end())
        throw std::runtime_error("scenario " + scenario + " is not in ageing.scenarios of " + config.string());
}

std::string short_device(const std::string& device) {
    const std::string prefix = "sky130_fd_pr__";
    return device.rfind(prefix, 0) == 0 ? device.substr(prefix.size()) : device;
}

std::string process_code(const std::string& corner) { return corner.substr(0, corner.find('_')); }

std::string millivolts(double volts, int decimals) { return text::number(volts * 1e3, decimals, 'f'); }

Context load_context(const CommonOptions& options) {
    Context context;
    context.config = load_config(options.config);
    context.settings = ageing_settings(context.config);
    context.limits = ageing::read_ageing_limits(options.config.parent_path() / "spec.toml");
    context.sweep.step = context.settings.sweep_step_v;
    context.sweep.linear_vds = context.settings.linear_vds_v;
    context.template_text = read_file("decks/idvg.sp.in");
    context.version_text = spice::ngspice_version_text(options.ngspice);

    // corners, each shared by every library
    for (const auto& corner : context.config.corners) {
        std::vector<kit::CornerRecord> records;
        CornerModels models;
        for (const auto& library : context.config.libraries) {
            const auto prepared = nlohmann::json::parse(read_file(corner_file(options, library.name, corner)));
            records.push_back(kit::corner_from_json(prepared.at("record")));
            models.records[library.name] = records.back();
        }
        models.conditions = ageing::corner_conditions(corner, records);
        models.model_lines = spice::model_section_lines(context.config.models, models.conditions.section);
        models.files = spice::model_files_of_deck(models.model_lines, fs::current_path());
        context.corners.push_back(std::move(models));
    }

    // device calls of every prepared netlist
    for (const auto& library : context.config.libraries) {
        for (const auto& cell : context.config.cells) {
            CellNetlist netlist;
            netlist.library = library.name;
            netlist.cell_name = library.cell_name(cell);
            const fs::path path = netlist_file(options, library.name, netlist.cell_name);
            netlist.subckt = kit::extract_spice_subckt(read_file(path), netlist.cell_name);
            try {
                netlist.calls = ageing::device_calls(netlist.subckt.text);
            } catch (const std::exception& error) {
                throw std::runtime_error(path.string() + ": " + error.what());
            }
            if (netlist.calls.empty()) throw std::runtime_error(path.string() + ": no device call");
            ageing::add_usage(context.usage, netlist.calls);
            context.cells.push_back(std::move(netlist));
        }
    }
    return context;
}

std::vector<Geometry> geometries_of(const std::map<Geometry, double>& usage) {
    std::vector<Geometry> geometries;
    for (const auto& [geometry, count] : usage) geometries.push_back(geometry);
    return geometries;
}

spice::Job make_job(const Context& context, const std::string& label, const std::string& body) {
    spice::Job job;
    job.label = label;
    job.body = body;
    job.key = spice::cache_key(body, spice::model_files_of_deck(body, fs::current_path()), context.version_text);
    job.outputs = {"idvg.txt"};
    return job;
}


ageing::Table result_table(const spice::Job& job, const spice::JobResult& result) {
    if (!result.ok) {
        std::string errors;
        for (const auto& error : result.errors) errors += "\n  " + error;
        throw std::runtime_error(job.label + " failed:" + errors);
    }
    return ageing::parse_wrdata(result.outputs.at("idvg.txt"), job.label);
}

std::string sweep_name(const Context& context, const DeviceSweep& sweep, const Geometry& geometry, Bias bias,
                       ageing::AgeState state) {
    return context.corners[sweep.corner].conditions.corner + " " + sweep.device + " " +
           ageing::geometry_label(geometry) + " " + ageing::state_name(state) + " at " + ageing::bias_name(bias);
}

// |Vth| of every fresh probe at half supply, by geometry
std::map<Geometry, double> fresh_thresholds(const Context& context, const DeviceSweep& sweep,
                                            const ageing::Table& table) {
    std::map<Geometry, double> thresholds;
    for (std::size_t index = 0; index < sweep.probes.size(); ++index) {
        const ageing::Probe& probe = sweep.probes[index];
        if (probe.bias != Bias::half_supply) continue;
        const std::string what = sweep_name(context, sweep, probe.geometry, probe.bias, probe.state);
        thresholds[probe.geometry] = ageing::constant_current_threshold(ageing::probe_sweep(table, index, what),
                                                                        probe.geometry, context.limits, what);
    }
    return thresholds;
}

ageing::FitLimits fit_limits(const Context& context) {
    ageing::FitLimits limits;
    limits.window_offset = context.settings.k_window_offset_v;
    limits.min_points = static_cast<std::size_t>(context.settings.k_fit_min_points);
    limits.min_r_squared = context.settings.k_fit_min_r2;
    return limits;
}

FreshRun run_fresh(const CommonOptions& options, Context& context,
                   const std::map<std::string, std::vector<Geometry>>& devices, const std::string& command) {
    FreshRun run;
    for (std::size_t corner = 0; corner < context.corners.size(); ++corner)
        for (const auto& [device, geometries] : devices) run.sweeps.push_back(plan_fresh(context, corner, device, geometries));

    std::vector<spice::Job> jobs;
    for (const auto& sweep : run.sweeps) jobs.push_back(sweep.job);
    const auto results = run_jobs(options, command, jobs);
    for (std::size_t index = 0; index < jobs.size(); ++index) run.tables.push_back(result_table(jobs[index], results[index]));
    return run;
}

std::vector<std::string> corner_temperatures_notes(const Context& context, const ageing::Scenario& scenario) {
    std::vector<std::pair<std::string, double>> temperatures;
    for (const auto& models : context.corners)
        temperatures.push_back({models.conditions.corner, models.conditions.temperature});
    return ageing::extrapolation_notes(scenario, temperatures, context.limits);
}

std::string aged_subcircuit(CornerModels& models, const CellNetlist& cell,
                            const std::function<ageing::AgedParameters(const ageing::DeviceCall&)>& parameters) {
    std::set<std::string> used;
    for (const auto& call : cell.calls) used.insert(call.device);
    std::string variants;
    for (const auto& device : used) variants += ageing::aged_variant(models.device(device));
    return nest_variants(ageing::age_subcircuit(cell.subckt.text, parameters), variants);
}

std::string scenario_lines(const ageing::Scenario& scenario, const std::vector<std::string>& notes,
                           const std::string& prefix) {
    std::ostringstream out;
    out << prefix << "Scenario " << scenario.name << " (" << scenario.label << ")\n";
    for (Polarity polarity : {Polarity::nmos, Polarity::pmos}) {
        const ageing::PolarityShift& shift = scenario.of(polarity);
        out << prefix << ageing::polarity_name(polarity) << ": " << shift.describe() << ", from " << shift.source << "\n";
    }
    for (const auto& note : notes) out << prefix << "Extrapolated: " << note << "\n";
    return out.str();
}

}  // namespace probecap::app::ageing_run
