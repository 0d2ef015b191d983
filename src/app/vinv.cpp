// probecap vinv
#include "app/vinv.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "ageing/vinv.h"
#include "app/ageing.h"
#include "app/ageing_run.h"
#include "app/signoff_config.h"
#include "report/aged_findings.h"
#include "report/findings.h"
#include "spice/deck.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::app {

using ageing::Bias;
using ageing::Geometry;
using ageing::Polarity;
using namespace ageing_run;

namespace {

// Parallel devices of one geometry read the same threshold, so any spread beyond this is real.
constexpr double parallel_vth_tolerance = 0.001;

using StrengthKey = std::tuple<std::size_t, std::string, Geometry>;
using Strengths = std::map<StrengthKey, ageing::DeviceStrength>;

struct Networks {
    ageing::Branch pulldown;
    ageing::Branch pullup;
    bool in_relation() const { return pulldown.in_relation && pullup.in_relation; }
};

struct Thresholds {
    double n = 0;  // |Vth|
    double p = 0;
};

// One inverter at one corner and scale of the scenario's shifts
struct VinvCase {
    const LibraryConfig* library = nullptr;
    std::size_t corner = 0;
    std::string cell;
    std::string cell_name;
    bool held = false;
    double scale = 1;
    Networks networks;
    Thresholds fresh_vth, aged_vth;
    double predicted_fresh = 0, predicted_aged = 0;
    double simulated_fresh = 0, simulated_aged = 0;
    double overdrive_n_fresh = 0, overdrive_p_fresh = 0, overdrive_n_aged = 0, overdrive_p_aged = 0;
    bool in_range = false;
    bool listed = false;  // a held case at a corner of outside_range_corners

    double least_overdrive() const {
        return std::min({overdrive_n_fresh, overdrive_p_fresh, overdrive_n_aged, overdrive_p_aged});
    }
    double predicted_shift() const { return predicted_aged - predicted_fresh; }
    double simulated_shift() const { return simulated_aged - simulated_fresh; }
    double shift_error() const { return predicted_shift() - simulated_shift(); }
    // in percent of the predicted shift; nothing when no shift is predicted
    std::optional<double> relative_error() const {
        if (predicted_shift() == 0) return std::nullopt;
        return shift_error() / std::fabs(predicted_shift()) * 100;
    }
    std::string name(const Context& context) const {
        return library->short_name + " " + cell + " " + context.corners[corner].conditions.corner + " x" +
               text::number(scale, 6);
    }
};

std::string role(const VinvCase& entry) { return entry.held ? "held" : "class"; }

// K and |Vth| of every device geometry at half supply, from the fresh Id-Vg sweeps
Strengths fresh_strengths(const Context& context, const FreshRun& fresh) {
    Strengths strengths;
    for (std::size_t index = 0; index < fresh.sweeps.size(); ++index) {
        const DeviceSweep& sweep = fresh.sweeps[index];
        const double vdd = context.corners[sweep.corner].conditions.vdd;
        for (std::size_t probe = 0; probe < sweep.probes.size(); ++probe) {
            const ageing::Probe& entry = sweep.probes[probe];
            if (entry.bias != Bias::half_supply) continue;
            const std::string what = sweep_name(context, sweep, entry.geometry, entry.bias, entry.state);
            const ageing::Sweep curve = ageing::probe_sweep(fresh.tables[index], probe, what);
            ageing::DeviceStrength strength;
            strength.vth = ageing::constant_current_threshold(curve, entry.geometry, context.limits, what);
            strength.k = ageing::fit_square_law(curve, strength.vth, vdd, fit_limits(context), what).k;
            strengths[{sweep.corner, sweep.device, entry.geometry}] = strength;
        }
    }
    return strengths;
}

const CellNetlist& cell_netlist(const Context& context, const std::string& library, const std::string& cell_name) {
    for (const auto& cell : context.cells)
        if (cell.library == library && cell.cell_name == cell_name) return cell;
    throw std::runtime_error("no prepared netlist of " + cell_name);
}

// Pull-down to VGND and pull-up to VPWR of the devices gated by the input
Networks networks_of(Context& context, std::size_t corner, const CellNetlist& cell, const VinvSettings& vinv,
                     const Strengths& strengths) {
    std::vector<ageing::NetworkDevice> nmos, pmos;
    for (const auto& call : cell.calls) {
        if (call.nodes.size() < 3)
            throw std::runtime_error(cell.cell_name + ": device call " + call.instance + " has no drain, gate and source");
        const Geometry geometry{call.w, call.l};
        const Polarity polarity = context.corners[corner].device(call.device).polarity;
        ageing::NetworkDevice device;
        device.instance = call.instance;
        device.drain = call.nodes[0];
        device.gate = call.nodes[1];
        device.source = call.nodes[2];
        device.m = call.m;
        device.strength = strengths.at({corner, call.device, geometry});
        device.size = short_device(call.device) + " " + ageing::geometry_label(geometry);
        (polarity == Polarity::nmos ? nmos : pmos).push_back(device);
    }
    Networks networks;
    networks.pulldown = ageing::reduce_network(nmos, vinv.input, vinv.output, "VGND", parallel_vth_tolerance);
    networks.pullup = ageing::reduce_network(pmos, vinv.input, vinv.output, "VPWR", parallel_vth_tolerance);
    return networks;
}

// |Vth| after the scenario's rise, scaled
double aged_threshold(const ageing::PolarityShift& shift, double vth, double scale) {
    return vth + shift.vth_rise(vth) * scale;
}

void predict(VinvCase& entry, const ageing::Scenario& scenario, double vdd, double alpha) {
    const ageing::Branch& n = entry.networks.pulldown;
    const ageing::Branch& p = entry.networks.pullup;
    entry.fresh_vth = {n.vth, p.vth};
    entry.aged_vth = {aged_threshold(scenario.nmos, n.vth, entry.scale), aged_threshold(scenario.pmos, p.vth, entry.scale)};
    const double kn_aged = n.k * (1 + scenario.nmos.mobility_rel * entry.scale);
    const double kp_aged = p.k * (1 + scenario.pmos.mobility_rel * entry.scale);
    entry.predicted_fresh = ageing::inversion_voltage(vdd, n.k, n.vth, p.k, -p.vth, alpha);
    entry.predicted_aged = ageing::inversion_voltage(vdd, kn_aged, entry.aged_vth.n, kp_aged, -entry.aged_vth.p, alpha);
}

void judge(VinvCase& entry, double vdd, double min_overdrive) {
    entry.overdrive_n_fresh = ageing::overdrive_nmos(entry.simulated_fresh, entry.fresh_vth.n);
    entry.overdrive_p_fresh = ageing::overdrive_pmos(vdd, entry.simulated_fresh, entry.fresh_vth.p);
    entry.overdrive_n_aged = ageing::overdrive_nmos(entry.simulated_aged, entry.aged_vth.n);
    entry.overdrive_p_aged = ageing::overdrive_pmos(vdd, entry.simulated_aged, entry.aged_vth.p);
    entry.in_range = ageing::in_range(
        {entry.overdrive_n_fresh, entry.overdrive_p_fresh, entry.overdrive_n_aged, entry.overdrive_p_aged}, min_overdrive);
}

// The subcircuit under another name, so that fresh and aged copies share a deck
std::string renamed(const kit::Subcircuit& subckt, const std::string& name) {
    std::istringstream lines(subckt.text);
    std::vector<std::string> kept;
    for (std::string line; std::getline(lines, line);) kept.push_back(line);
    while (!kept.empty() && text::trim(kept.back()).empty()) kept.pop_back();
    if (kept.empty()) throw std::runtime_error("subcircuit " + subckt.name + " is empty");

    const std::vector<std::string> head = text::words(kept.front());
    const std::vector<std::string> tail = text::words(kept.back());
    if (head.size() < 2 || text::lower(head[0]) != ".subckt" || head[1] != subckt.name || tail.empty() ||
        text::lower(tail[0]) != ".ends")
        throw std::runtime_error("subcircuit " + subckt.name + " does not start with its .subckt line and end with .ends");
    kept.front().replace(kept.front().find(subckt.name), subckt.name.size(), name);
    kept.back() = ".ends " + name;
    std::string out;
    for (const auto& line : kept) out += line + "\n";
    return out;
}

struct SweepDeck {
    std::string body;
    std::vector<std::string> vectors;  // one output a netlist, in order
};

// One DC sweep of several copies of one inverter on a shared input
SweepDeck sweep_deck(const std::string& template_text, const std::string& models_block,
                     const kit::CornerRecord& record, const VinvSettings& vinv,
                     const std::vector<std::pair<std::string, kit::Subcircuit>>& netlists) {
    static const std::map<std::string, std::string> supplies = {
        {"VPWR", "vpwr"}, {"VGND", "vgnd"}, {"VPB", "vpb"}, {"VNB", "vnb"}};
    SweepDeck deck;
    std::string texts, instances;
    for (std::size_t index = 0; index < netlists.size(); ++index) {
        const auto& [name, subckt] = netlists[index];
        texts += renamed(subckt, name);
        const std::string output = "out" + std::to_string(index);
        instances += "x" + std::to_string(index);
        for (const auto& port : subckt.ports) {
            if (port == vinv.input) instances += " in";
            else if (port == vinv.output) instances += " " + output;
            else if (supplies.count(port)) instances += " " + supplies.at(port);
            else throw std::runtime_error(subckt.name + ": port " + port + " is neither the input, the output nor a supply");
        }
        instances += " " + name + "\n";
        deck.vectors.push_back("v(" + output + ")");
    }
    std::string vectors;
    for (const auto& vector : deck.vectors) vectors += (vectors.empty() ? "" : " ") + vector;
    deck.body = spice::expand_template(template_text, {{"MODELS", models_block},
                                                       {"NETLISTS", texts},
                                                       {"VPWR", text::number(record.supply("VPWR"), 12)},
                                                       {"VGND", text::number(record.supply("VGND"), 12)},
                                                       {"VPB", text::number(record.supply("VPB"), 12)},
                                                       {"VNB", text::number(record.supply("VNB"), 12)},
                                                       {"INSTANCES", instances},
                                                       {"VDD", text::number(record.voltage, 12)},
                                                       {"STEP", text::number(vinv.sweep_step_v, 12)},
                                                       {"VECTORS", vectors}});
    return deck;
}

spice::Job sweep_job(const Context& context, const std::string& label, const std::string& body) {
    spice::Job job;
    job.label = label;
    job.body = body;
    job.key = spice::cache_key(body, spice::model_files_of_deck(body, fs::current_path()), context.version_text);
    job.outputs = {"vinv.txt"};
    return job;
}

// Vout = Vin of each output of a finished sweep
std::vector<double> crossings(const spice::Job& job, const spice::JobResult& result, const SweepDeck& deck) {
    if (!result.ok) {
        std::string errors;
        for (const auto& error : result.errors) errors += "\n  " + error;
        throw std::runtime_error(job.label + " failed:" + errors);
    }
    const ageing::Table table = ageing::parse_wrdata(result.outputs.at("vinv.txt"), job.label);
    std::vector<double> out;
    for (const auto& vector : deck.vectors) {
        try {
            out.push_back(ageing::transfer_crossing(table.columns.front(), table.column(vector)));
        } catch (const std::exception& error) {
            throw std::runtime_error(job.label + " " + vector + ": " + error.what());
        }
    }
    return out;
}

std::string models_block(const CornerModels& models, const std::string& library_path) {
    return "* models: section " + models.conditions.section + " of " + library_path + "\n" + models.model_lines +
           ".temp " + text::number(models.conditions.temperature, 12) + "\n";
}

// The corner, supply, header and netlist that signoff hands a bench
struct BenchEnvironment {
    std::string corner;
    double vdd = 0;
    std::string header;
    std::string netlist;
};

BenchEnvironment bench_environment() {
    BenchEnvironment environment;
    const auto variable = [](const char* name) {
        const char* value = std::getenv(name);
        if (!value || !*value) throw std::runtime_error(std::string("vinv --bench: ") + name + " is not set");
        return std::string(value);
    };
    environment.corner = variable("SIGNOFF_CORNER");
    environment.header = variable("SIGNOFF_HEADER");
    environment.netlist = variable("SIGNOFF_NETLIST");
    const std::string vdd = variable("SIGNOFF_VDD");
    if (!text::parse_finite(vdd, environment.vdd))
        throw std::runtime_error("vinv --bench: SIGNOFF_VDD is not a number: " + vdd);
    return environment;
}

// Text of a netlist file with every .include it makes put in its place, as ngspice reads it
std::string with_includes(const fs::path& path, int depth = 0) {
    if (depth > 8) throw std::runtime_error(path.string() + ": .include nested too deep");
    std::istringstream lines(read_file(path));
    std::string out;
    for (std::string line; std::getline(lines, line);) {
        const std::vector<std::string> words = text::words(line);
        if (words.size() >= 2 && (text::lower(words[0]) == ".include" || text::lower(words[0]) == ".inc")) {
            std::string target = words[1];
            if (target.size() >= 2 && (target.front() == '"' || target.front() == '\''))
                target = target.substr(1, target.size() - 2);
            fs::path included = target;
            if (included.is_relative()) included = path.parent_path() / included;
            out += with_includes(included, depth + 1);
            continue;
        }
        out += line + "\n";
    }
    return out;
}

std::string mv(double volts, int decimals = 2) { return millivolts(volts, decimals); }
std::string v4(double volts) { return text::number(volts, 4, 'f'); }

std::string overdrives_text(const VinvCase& entry) {
    return "NMOS " + v4(entry.overdrive_n_fresh) + " and " + v4(entry.overdrive_n_aged) + " V, PMOS " +
           v4(entry.overdrive_p_fresh) + " and " + v4(entry.overdrive_p_aged) + " V fresh and aged";
}

std::string shifts_text(const VinvCase& entry) {
    return "shift " + mv(entry.predicted_shift()) + " mV predicted, " + mv(entry.simulated_shift()) +
           " mV simulated, error " + mv(entry.shift_error()) + " mV";
}

}  // namespace

int run_vinv(const CommonOptions& options, const VinvOptions& options_vinv) {
    Context context = load_context(options);
    const VinvSettings& vinv = vinv_settings(context.config);
    const ageing::Scenario scenario = ageing::load_scenario(scenario_file(options, vinv.scenario), context.limits);
    const double alpha = context.limits.alpha;
    const std::string template_text = read_file("decks/vinv.sp.in");
    const bool bench = !options_vinv.bench_cell.empty();
    const BenchEnvironment environment = bench ? bench_environment() : BenchEnvironment{};

    // fresh strengths of every device the cells use
    std::map<std::string, std::vector<Geometry>> devices;
    for (const auto& [device, geometries] : context.usage) devices[device] = geometries_of(geometries);
    const FreshRun fresh = run_fresh(options, context, devices, "vinv fresh");
    const Strengths strengths = fresh_strengths(context, fresh);

    // cases to run
    struct Planned {
        std::vector<std::size_t> cases;  // into all
        SweepDeck deck;
        spice::Job job;
    };
    std::vector<VinvCase> all;
    std::vector<Planned> planned;
    for (const auto& library : context.config.libraries) {
        for (std::size_t corner = 0; corner < context.corners.size(); ++corner) {
            CornerModels& models = context.corners[corner];
            const std::string& corner_name = models.conditions.corner;
            const kit::CornerRecord& record = models.records.at(library.name);

            std::vector<std::pair<std::string, bool>> cells;
            for (const auto& cell : vinv.class_cells) cells.push_back({cell, false});
            for (const auto& cell : vinv.held_cells) cells.push_back({cell, true});
            for (const auto& [cell, held] : cells) {
                const std::string cell_name = library.cell_name(cell);
                if (bench && (cell_name != options_vinv.bench_cell || corner_name != environment.corner)) continue;
                if (bench && std::fabs(record.voltage - environment.vdd) > 1e-9)
                    throw std::runtime_error("vinv --bench: SIGNOFF_VDD is " + text::number(environment.vdd, 12) +
                                             " V, but " + library.name + " " + corner_name + " is at " +
                                             text::number(record.voltage, 12) + " V");
                const CellNetlist& netlist = cell_netlist(context, library.name, cell_name);
                const Networks networks = networks_of(context, corner, netlist, vinv, strengths);

                // the written aged netlist at the scenario itself, the same transform at other scales
                Planned plan;
                std::vector<std::pair<std::string, kit::Subcircuit>> netlists = {{cell_name + "__fresh", netlist.subckt}};
                const std::vector<double> scales = held || bench ? std::vector<double>{1.0} : vinv.scales;
                for (double scale : scales) {
                    kit::Subcircuit aged;
                    if (scale == 1.0) {
                        const fs::path path = bench ? fs::path(environment.netlist)
                                                    : aged_netlist_file(options, scenario.name, library.name,
                                                                        corner_name, cell_name);
                        aged = kit::extract_spice_subckt(with_includes(path), cell_name);
                    } else {
                        aged = netlist.subckt;
                        aged.text = aged_subcircuit(models, netlist, [&](const ageing::DeviceCall& call) {
                            const Polarity polarity = models.device(call.device).polarity;
                            const double vth = strengths.at({corner, call.device, Geometry{call.w, call.l}}).vth;
                            return ageing::aged_parameters(scenario, polarity, vth, scale);
                        });
                    }
                    netlists.push_back({cell_name + "__aged_" + std::to_string(netlists.size()), aged});

                    VinvCase entry;
                    entry.library = &library;
                    entry.corner = corner;
                    entry.cell = cell;
                    entry.cell_name = cell_name;
                    entry.held = held;
                    entry.listed = held && std::find(vinv.outside_range_corners.begin(),
                                                     vinv.outside_range_corners.end(),
                                                     corner_name) != vinv.outside_range_corners.end();
                    entry.scale = scale;
                    entry.networks = networks;
                    if (networks.in_relation()) predict(entry, scenario, models.conditions.vdd, alpha);
                    plan.cases.push_back(all.size());
                    all.push_back(entry);
                }

                // models: the project's section lines, or signoff's header
                std::string block = models_block(models, context.config.models);
                if (bench) block = ".include \"" + environment.header + "\"\n";
                plan.deck = sweep_deck(template_text, block, record, vinv, netlists);
                plan.job = sweep_job(context,
                                     library.short_name + " " + process_code(corner_name) + " " + cell + " vinv",
                                     plan.deck.body);
                planned.push_back(std::move(plan));
            }
        }
    }
    if (all.empty())
        throw std::runtime_error(bench ? "vinv --bench: no inverter " + options_vinv.bench_cell + " at corner " +
                                             environment.corner
                                       : std::string("vinv: no inverter to run"));

    // simulate
    std::vector<spice::Job> jobs;
    for (const auto& plan : planned) jobs.push_back(plan.job);
    const auto results = run_jobs(options, "vinv", jobs);
    for (std::size_t index = 0; index < planned.size(); ++index) {
        const std::vector<double> found = crossings(jobs[index], results[index], planned[index].deck);
        for (std::size_t slot = 0; slot < planned[index].cases.size(); ++slot) {
            VinvCase& entry = all[planned[index].cases[slot]];
            entry.simulated_fresh = found.front();
            entry.simulated_aged = found[slot + 1];
            if (entry.networks.in_relation())
                judge(entry, context.corners[entry.corner].conditions.vdd, vinv.min_overdrive_v);
        }
    }

    // signoff's bench prints the figures of its one case
    if (bench) {
        const VinvCase& entry = all.front();
        if (!entry.networks.in_relation())
            throw std::runtime_error(entry.cell_name + " is outside the relation: " + entry.networks.pulldown.reason +
                                     entry.networks.pullup.reason);
        std::cout << "vinv_fresh_predicted_v = " << text::number(entry.predicted_fresh, 6) << "\n"
                  << "vinv_fresh_simulated_v = " << text::number(entry.simulated_fresh, 6) << "\n"
                  << "vinv_aged_predicted_v = " << text::number(entry.predicted_aged, 6) << "\n"
                  << "vinv_aged_simulated_v = " << text::number(entry.simulated_aged, 6) << "\n"
                  << "shift_predicted_mv = " << text::number(entry.predicted_shift() * 1e3, 6) << "\n"
                  << "shift_simulated_mv = " << text::number(entry.simulated_shift() * 1e3, 6) << "\n"
                  << "shift_error_mv = " << text::number(entry.shift_error() * 1e3, 6) << "\n"
                  << "shift_error_pct = " << text::number(entry.relative_error().value_or(0), 6) << "\n"
                  << "sign_agrees = " << (ageing::signs_agree(entry.predicted_shift(), entry.simulated_shift()) ? 1 : 0)
                  << "\n"
                  << "overdrive_n_fresh_v = " << text::number(entry.overdrive_n_fresh, 6) << "\n"
                  << "overdrive_p_fresh_v = " << text::number(entry.overdrive_p_fresh, 6) << "\n"
                  << "overdrive_n_aged_v = " << text::number(entry.overdrive_n_aged, 6) << "\n"
                  << "overdrive_p_aged_v = " << text::number(entry.overdrive_p_aged, 6) << "\n"
                  << "overdrive_least_v = " << text::number(entry.least_overdrive(), 6) << std::endl;
        return 0;
    }

    // class bound
    std::vector<ageing::ShiftCase> class_cases;
    std::vector<std::size_t> class_index;
    for (std::size_t index = 0; index < all.size(); ++index) {
        const VinvCase& entry = all[index];
        if (entry.held) continue;
        const std::optional<double> relative = entry.relative_error();
        class_cases.push_back({entry.name(context), relative.value_or(0),
                               entry.networks.in_relation() && entry.in_range && relative.has_value()});
        class_index.push_back(index);
    }
    const ageing::ClassBound measured = ageing::class_bound(class_cases);
    const double measured_pct = std::ceil(std::fabs(class_cases[measured.largest].shift_error) * 10) / 10;
    const std::string commit = report::describe_checkout_outside(fs::current_path(), options_vinv.output_dir);
    const std::string run = "probecap " + commit + " with " + spice::ngspice_version_token(context.version_text) +
                            ", " + std::to_string(measured.used) + " of " + std::to_string(class_cases.size()) +
                            " class cases inside the relation's range";
    if (options_vinv.write_bound) {
        std::ostringstream out;
        out << "# Generated by make vinv-bound (probecap vinv --write-bound); do not edit.\n";
        out << "# The largest |shift error| of the inverter-class cases inside the relation's range, in percent\n";
        out << "# of the predicted shift, rounded up to 0.1 %.\n\n";
        out << "[bound]\n";
        out << "shift_error_pct = " << text::number(measured_pct, 1, 'f') << "\n";
        out << "run = \"" << run << "\"\n";
        out << "largest = \"" << class_cases[measured.largest].name << ", "
            << text::number(class_cases[measured.largest].shift_error, 2, 'f') << " %\"\n";

        // class cases at the scenario itself, which the sign-off rows follow
        out << "\n# Class cases at the scenario itself; a case outside the range is not held to the bound.\n";
        for (std::size_t index = 0; index < class_cases.size(); ++index) {
            const VinvCase& entry = all[class_index[index]];
            if (entry.scale != 1.0) continue;
            out << "\n[[case]]\nlibrary = \"" << entry.library->name << "\"\ncell = \"" << entry.cell
                << "\"\ncorner = \"" << context.corners[entry.corner].conditions.corner << "\"\nin_range = "
                << (class_cases[index].in_range ? "true" : "false") << "\nshift_error_pct = "
                << text::number(class_cases[index].shift_error, 3, 'f') << "\n";
        }
        write_file_atomic(options_vinv.bound_file, out.str());
        std::cout << "vinv: wrote " << options_vinv.bound_file.string() << " (" << text::number(measured_pct, 1, 'f')
                  << " %)" << std::endl;
    }
    const VinvBound stated = read_vinv_bound(options_vinv.bound_file);

    // held cases
    bool passed = true;
    std::vector<std::string> misses;
    std::vector<std::string> listed;
    if (std::fabs(stated.percent - measured_pct) > 0.05) {
        misses.push_back(options_vinv.bound_file.string() + " states " + text::number(stated.percent, 6) +
                         " %, but the class cases give " + text::number(measured_pct, 6) +
                         " %; measure it again with make vinv-bound");
    }
    for (const auto& entry : all) {
        if (!entry.held) continue;
        const std::string name = entry.name(context);
        if (!entry.networks.in_relation()) {
            misses.push_back(name + " is outside the relation: " + entry.networks.pulldown.reason + " " +
                             entry.networks.pullup.reason);
            continue;
        }

        // A listed corner drops the shift and sign checks, so it must stay outside the range.
        if (entry.listed) {
            if (entry.in_range)
                misses.push_back(name + ": inside the range (" + overdrives_text(entry) +
                                 "), but vinv.outside_range_corners lists its corner; take the corner off the list");
            else
                listed.push_back(name + ": outside the range (" + overdrives_text(entry) + "), " + shifts_text(entry));
            continue;
        }
        if (!ageing::signs_agree(entry.predicted_shift(), entry.simulated_shift()))
            misses.push_back(name + ": predicted shift " + mv(entry.predicted_shift()) + " mV against " +
                             mv(entry.simulated_shift()) + " mV simulated, signs differ");
        const std::optional<double> relative = entry.relative_error();
        if (!relative || !ageing::within_bound(*relative, stated.percent))
            misses.push_back(name + ": shift error " + mv(entry.shift_error()) + " mV (" +
                             (relative ? text::number(*relative, 3) + " %" : std::string("no predicted shift")) +
                             ") beyond the bound of " + text::number(stated.percent, 6) + " %");
        if (!entry.in_range)
            misses.push_back(name + ": overdrive under " + text::number(vinv.min_overdrive_v, 6) + " V (" +
                             overdrives_text(entry) + ")");
    }
    for (const auto& miss : misses) {
        std::cerr << "vinv: MISS " << miss << "\n";
        passed = false;
    }
    for (const auto& miss : listed) std::cout << "vinv: LISTED " << miss << std::endl;

    // report
    std::ostringstream out;
    out << "# Inversion voltage\n\n";
    out << "This file is generated by `make vinv` (`probecap vinv`) and must not be edited by hand. It was made by "
        << run << ".\n\n";
    out << "The prediction is Eq. 6 of \"Modeling of the degradation of CMOS inverters under pulsed stress conditions "
           "from 'on-the-fly' measurements\", Section IV, with alpha = "
        << text::number(alpha, 6)
        << ": Vinv = (Kp^(1/alpha) (VDD + Vthp) + Kn^(1/alpha) Vthn) / (Kp^(1/alpha) + Kn^(1/alpha)). Kn and Kp sum the "
           "parallel pull-down and pull-up devices, and N equal devices in series count as one with K/N. Vth and K of "
           "each device come from the fresh Id-Vg extraction at |Vds| = VDD/2 (`reports/idvg.md`). The aged prediction "
           "applies the scenario's shifts, times the scale, to the fresh Vth and K and never reads the aged netlist. "
           "The simulated Vinv is the point of a DC sweep ("
        << text::number(vinv.sweep_step_v * 1e3, 6)
        << " mV steps, output open) where Vout = Vin, interpolated linearly, on the fresh netlist and on the aged one "
           "(the written aged netlist at scale 1, the same transform at the other scales). The shift error is the "
           "predicted shift minus the simulated one. The overdrive is taken at the simulated inversion point, with "
           "the fresh and the predicted aged thresholds, and a case with less than "
        << text::number(vinv.min_overdrive_v, 6) << " V on either device is outside the relation's range.\n\n";
    out << "Scenario " << scenario.name << " (" << scenario.label << ").\n\n";
    out << "The shift error is judged relative to the predicted shift, because it grows with the shift: the class "
           "bound is the largest |shift error| / |predicted shift| of the class cases inside the range, at every "
           "scale. It is "
        << text::number(stated.percent, 1, 'f') << " %, stated in `" << options_vinv.bound_file.generic_string()
        << "` by " << stated.run << ". The class cases of this run give " << text::number(measured_pct, 1, 'f')
        << " %, at " << class_cases[measured.largest].name << ".\n\n";
    if (misses.empty()) {
        out << "Every held inverter " << (listed.empty() ? "passes" : "at the other corners passes")
            << ": the signs agree, the shift error lies within the bound and every overdrive is at least "
            << text::number(vinv.min_overdrive_v, 6) << " V.\n\n";
    } else {
        out << "Misses:\n\n";
        for (const auto& miss : misses) out << "- " << miss << "\n";
        out << "\n";
    }
    if (!listed.empty()) {
        out << "Outside the relation's range at a corner of `vinv.outside_range_corners`, so neither held to the "
               "bound nor to the sign. Each stands in `signoff/pending` with these figures:\n\n";
        for (const auto& miss : listed) out << "- " << miss << "\n";
        out << "\n";
    }
    out << "| role | library | cell | corner | scale | Vinv fresh pred / sim (V) | error (mV) | Vinv aged pred / sim (V) "
           "| error (mV) | shift pred / sim (mV) | shift error (mV) | shift error (%) | overdrive N, P fresh (V) | "
           "overdrive N, P aged (V) | range |\n";
    out << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& entry : all) {
        out << "| " << role(entry) << " | " << entry.library->short_name << " | " << entry.cell << " | "
            << context.corners[entry.corner].conditions.corner << " | " << text::number(entry.scale, 6) << " | ";
        if (!entry.networks.in_relation()) {
            out << "outside the relation: " << entry.networks.pulldown.reason << " " << entry.networks.pullup.reason
                << " | | | | | | | | | no |\n";
            continue;
        }
        out << v4(entry.predicted_fresh) << " / " << v4(entry.simulated_fresh) << " | "
            << mv(entry.predicted_fresh - entry.simulated_fresh) << " | " << v4(entry.predicted_aged) << " / "
            << v4(entry.simulated_aged) << " | " << mv(entry.predicted_aged - entry.simulated_aged) << " | "
            << mv(entry.predicted_shift()) << " / " << mv(entry.simulated_shift()) << " | " << mv(entry.shift_error())
            << " | " << (entry.relative_error() ? text::number(*entry.relative_error(), 1, 'f') : std::string("none"))
            << " | " << v4(entry.overdrive_n_fresh) << ", " << v4(entry.overdrive_p_fresh) << " | "
            << v4(entry.overdrive_n_aged) << ", " << v4(entry.overdrive_p_aged) << " | "
            << (entry.in_range ? "yes" : entry.listed ? "no, listed" : "no") << " |\n";
    }
    const fs::path report = options_vinv.output_dir / "vinv.md";
    write_file_atomic(report, out.str());
    std::cout << "vinv: report " << report.string() << std::endl;
    std::cout << "vinv: class bound " << text::number(measured_pct, 1, 'f') << " % from " << measured.used << " of "
              << class_cases.size() << " class cases, stated " << text::number(stated.percent, 1, 'f') << " %"
              << std::endl;
    for (const auto& entry : all)
        if (entry.held && entry.networks.in_relation() && !entry.listed)
            std::cout << "vinv: " << entry.name(context) << " shift " << mv(entry.predicted_shift()) << " mV predicted, "
                      << mv(entry.simulated_shift()) << " mV simulated, error " << mv(entry.shift_error()) << " mV, "
                      << text::number(entry.relative_error().value_or(0), 3) << " % (bound "
                      << text::number(stated.percent, 1, 'f') << " %), margin "
                      << text::number(stated.percent - std::fabs(entry.relative_error().value_or(0)), 3) << " %"
                      << std::endl;
    std::cout << "vinv: " << (passed ? "PASS" : "FAIL") << std::endl;
    return passed ? 0 : 1;
}

}  // namespace probecap::app
