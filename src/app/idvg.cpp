// probecap idvg
#include "app/ageing.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>

#include "app/ageing_run.h"
#include "report/aged_findings.h"
#include "report/findings.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::app {

using ageing::AgedParameters;
using ageing::Bias;
using ageing::Geometry;
using ageing::Polarity;
using namespace ageing_run;

namespace {

// Markdown table cell, with the bars of |Vth| escaped
std::string table_cell(const std::string& text) {
    std::string cell;
    for (char character : text) cell += character == '|' ? std::string("\\|") : std::string(1, character);
    return cell;
}

// Figures of one device geometry at one corner
struct GeometryFigures {
    Geometry geometry;
    double instances = 0;  // in the configured cells; 0 for a device that no cell uses
    std::map<Bias, std::map<ageing::AgeState, double>> thresholds;  // |Vth|
    std::map<ageing::AgeState, ageing::SquareLawFit> fits;         // at half supply
    double proof_dvth = 0;
    std::map<Bias, ageing::ShiftCheck> shift_checks;
    std::optional<bool> k_follows;
    AgedParameters aged;                                           // of the scenario being reported
};

struct DeviceFigures {
    std::string device;
    Polarity polarity = Polarity::nmos;
    bool used = false;
    ageing::CornerConditions conditions;
    Geometry reference;
    std::vector<GeometryFigures> geometries;
    std::map<Bias, std::map<ageing::AgeState, ageing::Sweep>> reference_curves;
};

struct ScenarioFigures {
    ageing::Scenario scenario;
    std::vector<std::string> notes;
    std::vector<DeviceFigures> devices;  // one per fresh sweep, in its order
};

const GeometryFigures& reference_figures(const DeviceFigures& device) {
    for (const auto& figures : device.geometries)
        if (figures.geometry == device.reference) return figures;
    throw std::logic_error("no figures at the reference geometry of " + device.device);
}

// Thresholds of every probe of one table and, at half supply, K
void read_probes(const Context& context, const DeviceSweep& sweep, const std::vector<ageing::Probe>& probes,
                 const ageing::Table& table, std::map<Geometry, GeometryFigures>& figures, DeviceFigures* device) {
    const double vdd = context.corners[sweep.corner].conditions.vdd;
    for (std::size_t index = 0; index < probes.size(); ++index) {
        const ageing::Probe& probe = probes[index];
        const std::string what = sweep_name(context, sweep, probe.geometry, probe.bias, probe.state);
        const ageing::Sweep curve = ageing::probe_sweep(table, index, what);
        GeometryFigures& entry = figures[probe.geometry];
        entry.geometry = probe.geometry;
        const double vth = ageing::constant_current_threshold(curve, probe.geometry, context.limits, what);
        entry.thresholds[probe.bias][probe.state] = vth;
        if (device && probe.geometry == device->reference) device->reference_curves[probe.bias][probe.state] = curve;
        if (probe.bias == Bias::half_supply && probe.state != ageing::AgeState::threshold_only)
            entry.fits[probe.state] = ageing::fit_square_law(curve, vth, vdd, fit_limits(context), what);
    }
}

double k_ratio(const GeometryFigures& figures, ageing::AgeState state) {
    return figures.fits.at(state).k / figures.fits.at(ageing::AgeState::fresh).k;
}

double signed_shift(const DeviceFigures& device, const GeometryFigures& figures, Bias bias, ageing::AgeState state) {
    const auto& states = figures.thresholds.at(bias);
    return ageing::signed_threshold(device.polarity, states.at(state)) -
           ageing::signed_threshold(device.polarity, states.at(ageing::AgeState::fresh));
}

std::string plot_data(const DeviceFigures& device) {
    const auto& half = device.reference_curves.at(Bias::half_supply);
    const auto& linear = device.reference_curves.at(Bias::linear);
    const std::vector<const ageing::Sweep*> curves = {&half.at(ageing::AgeState::fresh), &half.at(ageing::AgeState::aged),
                                                      &linear.at(ageing::AgeState::fresh),
                                                      &linear.at(ageing::AgeState::aged)};
    for (const auto* curve : curves)
        if (curve->gate != curves.front()->gate)
            throw std::runtime_error("Id-Vg plot of " + device.device + ": the sweeps have different gate grids");
    std::ostringstream out;
    out << "# |Vgs| (V), |Id| (A): fresh and aged at VDD/2, fresh and aged at the linear bias\n";
    for (std::size_t row = 0; row < curves.front()->gate.size(); ++row) {
        out << text::number(curves.front()->gate[row], 6);
        for (const auto* curve : curves) out << " " << text::number(curve->current[row], 8);
        out << "\n";
    }
    return out.str();
}

void plot_device(const CommonOptions& options, const IdvgOptions& idvg, const ScenarioFigures& scenario,
                 const DeviceFigures& device, const fs::path& plot, const ageing::AgeingLimits& limits,
                 double linear_vds) {
    const fs::path data = options.build / "idvg" / scenario.scenario.name / (plot.stem().string() + ".dat");
    write_file_atomic(data, plot_data(device));
    fs::create_directories(plot.parent_path());
    fs::remove(plot);

    const double target = limits.vth_current_per_square * device.reference.w / device.reference.l;
    const std::string title = short_device(device.device) + " " + ageing::geometry_label(device.reference) + " um at " +
                              device.conditions.corner + ", " + scenario.scenario.name;
    const spice::ProgramOutput run =
        spice::run_program({idvg.gnuplot, "-c", idvg.script.string(), data.string(), plot.string(), title,
                            text::number(target, 6), text::number(device.conditions.vdd / 2, 6),
                            text::number(linear_vds, 6)});
    if (run.exit_status != 0)
        throw std::runtime_error("Id-Vg plot " + plot.string() + ": gnuplot exited with status " +
                                 std::to_string(run.exit_status) + ": " + run.output);
    if (!fs::is_regular_file(plot) || fs::file_size(plot) == 0)
        throw std::runtime_error("Id-Vg plot " + plot.string() + ": gnuplot wrote nothing");

    std::string description = "Generated by make idvg (probecap idvg) from the project's own ngspice Id-Vg sweeps. ";
    description += "Scenario " + scenario.scenario.name + " (" + scenario.scenario.label + ").";
    for (const auto& note : scenario.notes) description += " Extrapolated: " + note;
    write_file_atomic(plot, report::svg_with_description(read_file(plot), description));
    fs::remove(data);
}

std::string proof_table(const DeviceFigures& device) {
    std::ostringstream out;
    out << "| W/L (um) | instances | fresh Vth (V) | K (uA/V^2) | R^2 | dvth (mV) | read at VDD/2 (mV) | read at linear "
           "bias (mV) | worst miss (mV) | K ratio, u0_ratio alone | result |\n";
    out << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& figures : device.geometries) {
        const ageing::ShiftCheck& half = figures.shift_checks.at(Bias::half_supply);
        const ageing::ShiftCheck& linear = figures.shift_checks.at(Bias::linear);
        const bool passed = half.passed && linear.passed && figures.k_follows.value_or(true);
        const ageing::SquareLawFit& fresh = figures.fits.at(ageing::AgeState::fresh);
        out << "| " << ageing::geometry_label(figures.geometry) << " | " << text::number(figures.instances, 6) << " | "
            << text::number(ageing::signed_threshold(device.polarity,
                                                     figures.thresholds.at(Bias::half_supply).at(ageing::AgeState::fresh)),
                            4, 'f')
            << " | " << text::number(fresh.k * 1e6, 2, 'f') << " | " << text::number(fresh.r_squared, 3, 'f') << " | "
            << millivolts(figures.proof_dvth) << " | " << millivolts(half.extracted) << " | "
            << millivolts(linear.extracted) << " | " << millivolts(worst_bias_miss(figures.shift_checks)) << " | "
            << text::number(k_ratio(figures, ageing::AgeState::mobility_only), 4, 'f') << " | "
            << (passed ? "pass" : "FAIL") << " |\n";
    }
    return out.str();
}

std::string scenario_table(const DeviceFigures& device) {
    std::ostringstream out;
    out << "| W/L (um) | dvth (mV) | u0_ratio | shift at VDD/2 (mV) | shift at linear bias (mV) | K ratio |\n";
    out << "| --- | --- | --- | --- | --- | --- |\n";
    for (const auto& figures : device.geometries) {
        out << "| " << ageing::geometry_label(figures.geometry) << " | " << millivolts(figures.aged.dvth) << " | "
            << text::number(figures.aged.u0_ratio, 4) << " | "
            << millivolts(signed_shift(device, figures, Bias::half_supply, ageing::AgeState::aged)) << " | "
            << millivolts(signed_shift(device, figures, Bias::linear, ageing::AgeState::aged)) << " | "
            << text::number(k_ratio(figures, ageing::AgeState::aged), 4, 'f') << " |\n";
    }
    return out.str();
}

std::string idvg_markdown(const Context& context, const std::vector<DeviceFigures>& proof,
                          const std::vector<ScenarioFigures>& scenarios,
                          const std::vector<std::string>& keys, const std::string& commit,
                          const std::map<std::string, std::string>& plots) {
    std::ostringstream out;
    out << "# Id-Vg extraction\n\n";
    out << "This file is generated by `make idvg` (`probecap idvg`) and must not be edited by hand. It was made by "
           "probecap "
        << commit << " with " << spice::ngspice_version_token(context.version_text) << " from " << keys.size()
        << " Id-Vg decks (cache-key digest " << report::keys_digest(keys).substr(0, 16) << ").\n\n";

    out << "Each device is swept alone (m = 1) with its source and body at 0 V, at |Vds| = VDD/2 and at |Vds| = "
        << text::number(context.settings.linear_vds_v * 1e3, 6) << " mV (the linear bias), in steps of "
        << text::number(context.settings.sweep_step_v * 1e3, 6) << " mV. Vth is |Vgs| at |Id| = "
        << text::number(context.limits.vth_current_per_square * 1e9, 6)
        << " nA x W/L (\"The As-grown-Generation (AG) model\", Section II.B), interpolated linearly in log |Id|. "
           "K is the least-squares fit of Id = K (|Vgs| - Vth)^2 with Vth fixed, over |Vgs| from Vth + "
        << text::number(context.settings.k_window_offset_v, 6)
        << " V to VDD at |Vds| = VDD/2, and a fit with R^2 under " << text::number(context.settings.k_fit_min_r2, 6)
        << " fails. K is not fitted at the linear bias, where the device does not follow the square law. Shifts are "
           "signed, aged minus fresh, so a PMOS whose |Vth| rises shows a negative shift.\n\n";

    // proof
    out << "## Proof of the ageing mechanism\n\n";
    out << "Every device geometry is aged by dvth alone and by u0_ratio alone. dvth is the default scenario's |Vth| "
           "rise ("
        << text::number(context.limits.default_vth_shift_rel(Polarity::nmos) * 100, 6) << " % for an NMOS and "
        << text::number(context.limits.default_vth_shift_rel(Polarity::pmos) * 100, 6)
        << " % for a PMOS, of the device's own fresh |Vth| at VDD/2), and it must read back within "
        << text::number(context.settings.vth_shift_tolerance_mv, 6)
        << " mV at both biases. u0_ratio is " << text::number(context.settings.proof_u0_ratio, 6)
        << " on both polarities, and K must fall. These are fixed so that the proof does not depend on the "
           "scenario being reported. A mobility change also moves the constant-current threshold, because the "
           "current at a given overdrive scales with mobility, so a scenario's combined shift is reported below and "
           "not held to its dvth.\n\n";
    out << "| device | corner | W/L (um) | fresh Vth (V) | K (uA/V^2) | dvth (mV) | read back (mV) | K ratio, u0_ratio "
           "alone |\n";
    out << "| --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& device : proof) {
        const GeometryFigures& reference = reference_figures(device);
        out << "| " << short_device(device.device) << (device.used ? "" : " (no cell uses it)") << " | "
            << device.conditions.corner << " | " << ageing::geometry_label(device.reference) << " | "
            << text::number(ageing::signed_threshold(device.polarity, reference.thresholds.at(Bias::half_supply)
                                                                          .at(ageing::AgeState::fresh)),
                            4, 'f')
            << " | " << text::number(reference.fits.at(ageing::AgeState::fresh).k * 1e6, 2, 'f') << " | "
            << millivolts(reference.proof_dvth) << " | " << millivolts(reference.shift_checks.at(Bias::half_supply).extracted)
            << " | " << text::number(k_ratio(reference, ageing::AgeState::mobility_only), 4, 'f') << " |\n";
    }
    out << "\nEach row above is the device's most used geometry. Every geometry follows.\n\n";
    for (const auto& device : proof) {
        out << "### " << short_device(device.device) << " at " << device.conditions.corner << "\n\n";
        out << (device.polarity == Polarity::nmos ? "NMOS" : "PMOS") << " at VDD " << text::number(device.conditions.vdd, 6)
            << " V and " << text::number(device.conditions.temperature, 6) << " C, model section "
            << device.conditions.section
            << (device.used ? "" : ", swept at the geometries of the cells' devices of its polarity") << ".\n\n";
        out << proof_table(device) << "\n";
    }

    // scenarios
    for (const auto& figures : scenarios) {
        out << "## Scenario " << figures.scenario.name << "\n\n";
        out << "This is a " << figures.scenario.label << ".\n\n";
        out << "| polarity | shift | source |\n| --- | --- | --- |\n";
        for (Polarity polarity : {Polarity::nmos, Polarity::pmos}) {
            const ageing::PolarityShift& shift = figures.scenario.of(polarity);
            out << "| " << ageing::polarity_name(polarity) << " | " << table_cell(shift.describe()) << " | "
                << table_cell(shift.source) << " |\n";
        }
        out << "\n";
        if (figures.notes.empty()) {
            out << "No stress or corner temperature lies outside " << text::number(context.limits.temperature_min_c, 6)
                << " to " << text::number(context.limits.temperature_max_c, 6) << " C.\n\n";
        } else {
            for (const auto& note : figures.notes) out << "Extrapolated: " << note << "\n\n";
        }
        out << "| device | corner | W/L (um) | dvth (mV) | u0_ratio | shift at VDD/2 (mV) | K ratio |\n";
        out << "| --- | --- | --- | --- | --- | --- | --- |\n";
        for (const auto& device : figures.devices) {
            const GeometryFigures& reference = reference_figures(device);
            out << "| " << short_device(device.device) << " | " << device.conditions.corner << " | "
                << ageing::geometry_label(device.reference) << " | " << millivolts(reference.aged.dvth) << " | "
                << text::number(reference.aged.u0_ratio, 4) << " | "
                << millivolts(signed_shift(device, reference, Bias::half_supply, ageing::AgeState::aged)) << " | "
                << text::number(k_ratio(reference, ageing::AgeState::aged), 4, 'f') << " |\n";
        }
        out << "\n";
        for (const auto& device : figures.devices) {
            out << "### " << short_device(device.device) << " at " << device.conditions.corner << ", "
                << figures.scenario.name << "\n\n";
            out << scenario_table(device) << "\n";
            const auto plot = plots.find(figures.scenario.name + "/" + device.device + "/" + device.conditions.corner);
            if (plot != plots.end())
                out << "![" << short_device(device.device) << " at " << device.conditions.corner << "](" << plot->second
                    << ")\n\n";
        }
    }
    return out.str();
}

// Devices to sweep with the weight of each geometry: the cells' own devices with their
// instance counts, and each listed device that no cell uses at the geometries of the cells'
// devices of its polarity, weighted by theirs
std::map<std::string, std::map<Geometry, double>> idvg_devices(Context& context) {
    std::map<std::string, std::map<Geometry, double>> devices;
    std::map<Polarity, std::map<Geometry, double>> by_polarity;
    for (const auto& [device, geometries] : context.usage) {
        devices[device] = geometries;
        for (const auto& [geometry, count] : geometries)
            by_polarity[context.corners.front().device(device).polarity][geometry] += count;
    }
    for (const auto& device : context.settings.devices) {
        if (devices.count(device)) continue;
        const Polarity polarity = context.corners.front().device(device).polarity;
        if (!by_polarity.count(polarity))
            throw std::runtime_error("ageing.devices: " + device + " is " + ageing::polarity_name(polarity) +
                                     ", and no cell uses a device of that polarity to take geometries from");
        devices[device] = by_polarity.at(polarity);
    }
    return devices;
}

}  // namespace

double worst_bias_miss(const std::map<Bias, ageing::ShiftCheck>& checks) {
    const auto half = checks.find(Bias::half_supply);
    const auto linear = checks.find(Bias::linear);
    if (half == checks.end() || linear == checks.end())
        throw std::runtime_error("Id-Vg proof: a geometry lacks its dvth check at VDD/2 or at the linear bias");
    if (!std::isfinite(half->second.miss) || !std::isfinite(linear->second.miss))
        throw std::runtime_error("Id-Vg proof: a dvth miss is not a finite number");
    return std::max(half->second.miss, linear->second.miss);
}

int run_idvg(const CommonOptions& options, const IdvgOptions& idvg) {
    Context context = load_context(options);
    const std::vector<std::string> names = idvg.scenarios.empty() ? context.settings.scenarios : idvg.scenarios;
    const double tolerance = context.settings.vth_shift_tolerance_mv * 1e-3;
    std::vector<ScenarioFigures> scenarios;
    for (const auto& name : names) {
        check_listed(context, name, options.config);
        ScenarioFigures figures;
        figures.scenario = ageing::load_scenario(scenario_file(options, name), context.limits);
        figures.notes = corner_temperatures_notes(context, figures.scenario);
        scenarios.push_back(std::move(figures));
    }

    // fresh sweeps
    const std::map<std::string, std::map<Geometry, double>> weights = idvg_devices(context);
    std::map<std::string, std::vector<Geometry>> devices;
    for (const auto& [device, geometries] : weights) devices[device] = geometries_of(geometries);
    const FreshRun fresh = run_fresh(options, context, devices, "idvg fresh");
    std::vector<std::string> keys;
    for (const auto& sweep : fresh.sweeps) keys.push_back(sweep.job.key);

    // proof decks, then one deck of each scenario, for every device and corner
    std::vector<spice::Job> jobs;
    std::vector<std::vector<ageing::Probe>> proof_probes(fresh.sweeps.size());
    std::vector<std::vector<std::vector<ageing::Probe>>> aged_probes(scenarios.size(),
                                                                     std::vector<std::vector<ageing::Probe>>(fresh.sweeps.size()));
    std::vector<std::map<Geometry, double>> fresh_half(fresh.sweeps.size());
    for (std::size_t index = 0; index < fresh.sweeps.size(); ++index) {
        const DeviceSweep& sweep = fresh.sweeps[index];
        CornerModels& models = context.corners[sweep.corner];
        const std::string variant = ageing::aged_variant(models.device(sweep.device));
        const std::string prefix = process_code(models.conditions.corner) + " " + short_device(sweep.device) + " Id-Vg ";
        fresh_half[index] = fresh_thresholds(context, sweep, fresh.tables[index]);

        std::map<Geometry, double> dvth;
        for (const auto& [geometry, vth] : fresh_half[index])
            dvth[geometry] = ageing::device_dvth(sweep.polarity, context.limits.default_vth_shift_rel(sweep.polarity) * vth);
        proof_probes[index] = ageing::proof_probes(sweep.geometries, dvth, context.settings.proof_u0_ratio);
        jobs.push_back(make_job(context, prefix + "proof",
                                ageing::idvg_deck(context.template_text, models.conditions, context.config.models,
                                                  models.model_lines, sweep.device, sweep.polarity, variant,
                                                  proof_probes[index], context.sweep)));
    }
    for (std::size_t scenario = 0; scenario < scenarios.size(); ++scenario) {
        for (std::size_t index = 0; index < fresh.sweeps.size(); ++index) {
            const DeviceSweep& sweep = fresh.sweeps[index];
            CornerModels& models = context.corners[sweep.corner];
            std::map<Geometry, AgedParameters> parameters;
            for (const auto& [geometry, vth] : fresh_half[index])
                parameters[geometry] =
                    ageing::aged_parameters(scenarios[scenario].scenario, sweep.polarity, vth);
            aged_probes[scenario][index] = ageing::aged_probes(sweep.geometries, parameters);
            jobs.push_back(make_job(context,
                                    process_code(models.conditions.corner) + " " + short_device(sweep.device) +
                                        " Id-Vg " + scenarios[scenario].scenario.name,
                                    ageing::idvg_deck(context.template_text, models.conditions, context.config.models,
                                                      models.model_lines, sweep.device, sweep.polarity,
                                                      ageing::aged_variant(models.device(sweep.device)),
                                                      aged_probes[scenario][index], context.sweep)));
        }
    }
    const auto results = run_jobs(options, "idvg aged", jobs);
    for (const auto& job : jobs) keys.push_back(job.key);

    // proof figures and checks
    bool passed = true;
    std::vector<DeviceFigures> proof;
    std::vector<std::map<Geometry, GeometryFigures>> measured(fresh.sweeps.size());
    for (std::size_t index = 0; index < fresh.sweeps.size(); ++index) {
        const DeviceSweep& sweep = fresh.sweeps[index];
        DeviceFigures device;
        device.device = sweep.device;
        device.polarity = sweep.polarity;
        device.used = context.usage.count(sweep.device) > 0;
        device.conditions = context.corners[sweep.corner].conditions;
        device.reference = ageing::reference_geometry(weights.at(sweep.device));
        read_probes(context, sweep, sweep.probes, fresh.tables[index], measured[index], &device);
        read_probes(context, sweep, proof_probes[index], result_table(jobs[index], results[index]), measured[index],
                    nullptr);

        for (const auto& geometry : sweep.geometries) {
            GeometryFigures entry = measured[index].at(geometry);
            entry.instances = device.used ? context.usage.at(sweep.device).at(geometry) : 0;
            entry.proof_dvth = ageing::device_dvth(sweep.polarity, context.limits.default_vth_shift_rel(sweep.polarity) * fresh_half[index].at(geometry));
            for (Bias bias : {Bias::half_supply, Bias::linear}) {
                const auto& states = entry.thresholds.at(bias);
                entry.shift_checks[bias] = ageing::check_vth_shift(
                    entry.proof_dvth, ageing::signed_threshold(device.polarity, states.at(ageing::AgeState::fresh)),
                    ageing::signed_threshold(device.polarity, states.at(ageing::AgeState::threshold_only)), tolerance);
            }
            entry.k_follows = ageing::k_follows_mobility(entry.fits.at(ageing::AgeState::fresh).k,
                                                         entry.fits.at(ageing::AgeState::mobility_only).k,
                                                         context.settings.proof_u0_ratio);

            // name each miss
            const std::string where = device.conditions.corner + " " + device.device + " " + ageing::geometry_label(geometry);
            for (const auto& [bias, check] : entry.shift_checks) {
                if (check.passed) continue;
                std::cerr << "idvg: " << where << " dvth alone at " << ageing::bias_name(bias) << " reads "
                          << millivolts(check.extracted) << " mV against " << millivolts(check.applied)
                          << " mV applied, " << millivolts(check.miss) << " mV off (limit "
                          << text::number(context.settings.vth_shift_tolerance_mv, 6) << " mV)\n";
                passed = false;
            }
            if (!entry.k_follows.value_or(false)) {
                std::cerr << "idvg: " << where << " u0_ratio " << text::number(context.settings.proof_u0_ratio, 6)
                          << " alone gives a K ratio of " << text::number(k_ratio(entry, ageing::AgeState::mobility_only), 6)
                          << ", and K must fall\n";
                passed = false;
            }
            device.geometries.push_back(entry);
        }
        proof.push_back(std::move(device));
    }

    // scenario figures
    for (std::size_t scenario = 0; scenario < scenarios.size(); ++scenario) {
        for (std::size_t index = 0; index < fresh.sweeps.size(); ++index) {
            const DeviceSweep& sweep = fresh.sweeps[index];
            const std::size_t job = fresh.sweeps.size() * (1 + scenario) + index;
            DeviceFigures device = proof[index];
            device.reference_curves.clear();
            std::map<Geometry, GeometryFigures> figures = measured[index];
            read_probes(context, sweep, sweep.probes, fresh.tables[index], figures, &device);
            read_probes(context, sweep, aged_probes[scenario][index], result_table(jobs[job], results[job]), figures,
                        &device);
            for (auto& entry : device.geometries) {
                const GeometryFigures& read = figures.at(entry.geometry);
                entry.thresholds = read.thresholds;
                entry.fits = read.fits;
                entry.aged = ageing::aged_parameters(scenarios[scenario].scenario, sweep.polarity,
                                                     fresh_half[index].at(entry.geometry));
            }
            scenarios[scenario].devices.push_back(std::move(device));
        }
    }

    // plots and report
    std::map<std::string, std::string> plots;
    for (const auto& figures : scenarios) {
        for (const auto& device : figures.devices) {
            const std::string file = short_device(device.device) + "__" + device.conditions.corner + ".svg";
            const fs::path plot = idvg.output_dir / "idvg" / figures.scenario.name / file;
            plot_device(options, idvg, figures, device, plot, context.limits, context.settings.linear_vds_v);
            plots[figures.scenario.name + "/" + device.device + "/" + device.conditions.corner] =
                "idvg/" + figures.scenario.name + "/" + file;
            std::cout << "idvg: plot " << plot.string() << std::endl;
        }
    }
    const fs::path report = idvg.output_dir / "idvg.md";
    write_file_atomic(report, idvg_markdown(context, proof, scenarios, keys,
                                            report::describe_checkout_outside(fs::current_path(), idvg.output_dir), plots));
    std::cout << "idvg: report " << report.string() << std::endl;

    // summary of each device and corner
    for (const auto& device : proof) {
        std::vector<ageing::ShiftCheck> checks;
        for (const auto& entry : device.geometries)
            for (const auto& [bias, check] : entry.shift_checks) checks.push_back(check);
        const ageing::ShiftCheck& worst = checks[ageing::worst_shift(checks)];
        const GeometryFigures& reference = reference_figures(device);
        std::cout << "idvg: " << device.conditions.corner << " " << short_device(device.device) << " "
                  << ageing::geometry_label(device.reference) << " fresh Vth "
                  << text::number(ageing::signed_threshold(device.polarity,
                                                           reference.thresholds.at(Bias::half_supply).at(ageing::AgeState::fresh)),
                                  4, 'f')
                  << " V, K " << text::number(reference.fits.at(ageing::AgeState::fresh).k * 1e6, 2, 'f')
                  << " uA/V^2; worst dvth-alone miss " << millivolts(worst.miss, 3) << " mV (" << millivolts(worst.extracted)
                  << " against " << millivolts(worst.applied) << " mV)\n";
    }
    std::cout << "idvg: " << (passed ? "PASS" : "FAIL") << std::endl;
    return passed ? 0 : 1;
}

}  // namespace probecap::app
