// probecap age
#include "app/ageing.h"

#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "app/ageing_run.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::app {

using ageing::AgedParameters;
using ageing::Geometry;
using namespace ageing_run;

std::string nest_variants(const std::string& subckt_text, const std::string& variants) {
    // end of the .subckt statement, continuation lines included
    std::size_t end = subckt_text.find('\n');
    if (end == std::string::npos || text::lower(text::trim(subckt_text.substr(0, end))).rfind(".subckt", 0) != 0)
        throw std::invalid_argument("nest variants: the text does not begin with a .subckt line");
    while (end + 1 < subckt_text.size() && subckt_text[end + 1] == '+') {
        const std::size_t next = subckt_text.find('\n', end + 1);
        if (next == std::string::npos) throw std::invalid_argument("nest variants: the .subckt statement never ends");
        end = next;
    }
    return subckt_text.substr(0, end + 1) + variants + subckt_text.substr(end + 1);
}

fs::path aged_netlist_file(const CommonOptions& options, const std::string& scenario, const std::string& library,
                           const std::string& corner, const std::string& cell_name) {
    return options.build / "netlists" / scenario / pair_name(library, corner) / (cell_name + ".sp");
}

fs::path scenario_file(const CommonOptions& options, const std::string& scenario) {
    return options.config.parent_path().parent_path() / "scenarios" / (scenario + ".toml");
}

std::vector<std::string> aged_library_comment(const fs::path& scenario_toml, const fs::path& spec_toml,
                                              const std::string& corner, double temperature_c) {
    const ageing::AgeingLimits limits = ageing::read_ageing_limits(spec_toml);
    const ageing::Scenario scenario = ageing::load_scenario(scenario_toml, limits);
    const std::vector<std::string> notes = ageing::extrapolation_notes(scenario, {{corner, temperature_c}}, limits);

    std::vector<std::string> lines;
    std::istringstream text(scenario_lines(scenario, notes, ""));
    for (std::string line; std::getline(text, line);) lines.push_back(line);
    return lines;
}

int run_age(const CommonOptions& options, const std::string& scenario_name) {
    Context context = load_context(options);
    check_listed(context, scenario_name, options.config);
    const ageing::Scenario scenario = ageing::load_scenario(scenario_file(options, scenario_name), context.limits);
    const std::vector<std::string> notes = corner_temperatures_notes(context, scenario);
    std::cout << "age: scenario " << scenario.name << " (" << scenario.label << ")" << std::endl;
    for (const auto& note : notes) std::cout << "age: extrapolated: " << note << std::endl;

    // fresh thresholds of every device geometry the cells use
    std::map<std::string, std::vector<Geometry>> devices;
    for (const auto& [device, geometries] : context.usage) devices[device] = geometries_of(geometries);
    const FreshRun fresh = run_fresh(options, context, devices, "age");

    // parameters of each device geometry at each corner
    std::map<std::pair<std::size_t, std::string>, std::map<Geometry, double>> thresholds;
    std::map<std::pair<std::size_t, std::string>, std::map<Geometry, AgedParameters>> parameters;
    for (std::size_t index = 0; index < fresh.sweeps.size(); ++index) {
        const DeviceSweep& sweep = fresh.sweeps[index];
        const auto key = std::make_pair(sweep.corner, sweep.device);
        thresholds[key] = fresh_thresholds(context, sweep, fresh.tables[index]);
        for (const auto& [geometry, vth] : thresholds[key])
            parameters[key][geometry] = ageing::aged_parameters(scenario, sweep.polarity, vth);
    }

    // aged netlists
    std::size_t written = 0;
    for (std::size_t corner = 0; corner < context.corners.size(); ++corner) {
        CornerModels& models = context.corners[corner];
        const std::string& corner_name = models.conditions.corner;
        for (const auto& cell : context.cells) {
            std::ostringstream out;
            out << "* Aged netlist of " << cell.cell_name << " at " << corner_name << ", written by probecap age --scenario "
                << scenario.name << " from " << netlist_file(options, cell.library, cell.cell_name).string()
                << " and section " << models.conditions.section << " of " << context.config.models << "\n";
            out << scenario_lines(scenario, notes, "* ");
            out << "* Each device calls an aged variant of its kit device with its own dvth and u0_ratio.\n";
            out << "* dvth is the polarity's |Vth| rise at the device's fresh |Vth| (|Id| = "
                << text::number(context.limits.vth_current_per_square * 1e9, 6) << " nA x W/L, |Vds| = VDD/2 = "
                << text::number(models.conditions.vdd / 2, 6) << " V, " << text::number(models.conditions.temperature, 6)
                << " C), positive for an NMOS and negative for a PMOS.\n";
            for (const auto& call : cell.calls) {
                const auto key = std::make_pair(corner, call.device);
                const Geometry geometry{call.w, call.l};
                out << "* " << call.instance << " " << short_device(call.device) << " " << ageing::geometry_label(geometry)
                    << ": fresh |Vth| " << text::number(thresholds.at(key).at(geometry), 6) << " V, dvth "
                    << text::number(parameters.at(key).at(geometry).dvth, 6) << " V, u0_ratio "
                    << text::number(parameters.at(key).at(geometry).u0_ratio, 6) << "\n";
            }
            out << aged_subcircuit(models, cell, [&](const ageing::DeviceCall& call) {
                return parameters.at({corner, call.device}).at(Geometry{call.w, call.l});
            });
            write_file_atomic(aged_netlist_file(options, scenario.name, cell.library, corner_name, cell.cell_name),
                              out.str());
            ++written;
        }
    }
    std::cout << "age: " << written << " aged netlists in "
              << (options.build / "netlists" / scenario.name).string() << std::endl;

    // ageing report
    std::ostringstream report;
    report << "# Ageing " << scenario.name << "\n\n";
    report << "Written by `probecap age --scenario " << scenario.name << "`.\n\n";
    report << scenario_lines(scenario, notes, "- ");
    report << "\n| corner | device | W/L (um) | instances | fresh Vth (V) | dvth (mV) | u0_ratio |\n";
    report << "| --- | --- | --- | --- | --- | --- | --- |\n";
    for (const auto& sweep : fresh.sweeps) {
        const auto key = std::make_pair(sweep.corner, sweep.device);
        for (const auto& geometry : sweep.geometries) {
            const AgedParameters& aged = parameters.at(key).at(geometry);
            report << "| " << context.corners[sweep.corner].conditions.corner << " | " << short_device(sweep.device)
                   << " | " << ageing::geometry_label(geometry) << " | "
                   << text::number(context.usage.at(sweep.device).at(geometry), 6) << " | "
                   << text::number(ageing::signed_threshold(sweep.polarity, thresholds.at(key).at(geometry)), 4, 'f')
                   << " | " << millivolts(aged.dvth) << " | " << text::number(aged.u0_ratio, 4) << " |\n";
        }
    }
    const fs::path report_path = options.build / "reports" / ("age_" + scenario.name + ".md");
    write_file_atomic(report_path, report.str());
    std::cout << "age: report " << report_path.string() << std::endl;
    return 0;
}

}  // namespace probecap::app
