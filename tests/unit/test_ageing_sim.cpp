// Aged devices and netlists in ngspice
#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <string>
#include <vector>

#include "ageing/aged_netlist.h"
#include "ageing/idvg.h"
#include "ageing/idvg_fit.h"
#include "ageing/scenario.h"
#include "ageing/variant.h"
#include "app/ageing.h"
#include "app/commands.h"
#include "kit/netlist.h"
#include "paths.h"
#include "spice/key.h"
#include "spice/models.h"
#include "spice/runner.h"
#include "util/text.h"

namespace fs = std::filesystem;
using namespace probecap;
using ageing::AgeState;
using ageing::Bias;
using ageing::Geometry;
using ageing::Polarity;

namespace {

const ageing::CornerConditions tt{"tt_025C_1v80", "tt", 1.8, 25};
const ageing::CornerConditions ff{"ff_100C_1v95", "ff", 1.95, 100};
const ageing::SweepSettings sweep_settings{0.005, 0.05};

std::string models() { return test::kit_path("sky130A/libs.tech/combined/sky130.lib.spice").string(); }

std::string template_text() { return app::read_file(test::source_path("decks/idvg.sp.in")); }

ageing::AgeingLimits limits() { return ageing::read_ageing_limits(test::source_path("config/spec.toml")); }

// One corner's model lines and the device found in the files they reach
struct CornerDevice {
    std::string model_lines;
    ageing::DeviceSubcircuit device;
};

CornerDevice corner_device(const ageing::CornerConditions& conditions, const std::string& device) {
    CornerDevice out;
    out.model_lines = spice::model_section_lines(models(), conditions.section);
    out.device = ageing::find_device(spice::model_files_of_deck(out.model_lines, fs::current_path()), device,
                                     conditions.section);
    return out;
}

spice::JobResult run(const std::string& label, const std::string& body, const std::vector<std::string>& outputs) {
    spice::Job job;
    job.label = label;
    job.key = label;
    job.body = body;
    job.outputs = outputs;
    const fs::path folder = fs::temp_directory_path() / (label + "-" + std::to_string(::getpid()));
    std::cout << "running " << label << std::endl;
    auto result = spice::run_job(job, folder, spice::RunSettings{});
    fs::remove_all(folder);
    for (const auto& error : result.errors) std::cout << "  " << error << std::endl;
    return result;
}

struct ProbeFigures {
    double vth = 0;  // |Vth|
    double k = 0;
};

// Threshold and K of every probe of one deck, in probe order
std::vector<ProbeFigures> sweep_probes(const std::string& label, const ageing::CornerConditions& conditions,
                                       const CornerDevice& corner, const std::string& variant,
                                       const std::vector<ageing::Probe>& probes) {
    const std::string body = ageing::idvg_deck(template_text(), conditions, models(), corner.model_lines,
                                               corner.device.name, corner.device.polarity, variant, probes,
                                               sweep_settings);
    const spice::JobResult result = run(label, body, {"idvg.txt"});
    EXPECT_TRUE(result.ok) << label;
    if (!result.ok) return {};
    const ageing::Table table = ageing::parse_wrdata(result.outputs.at("idvg.txt"), label);
    std::vector<ProbeFigures> figures;
    for (std::size_t index = 0; index < probes.size(); ++index) {
        const ageing::Sweep curve = ageing::probe_sweep(table, index, label);
        ProbeFigures entry;
        entry.vth = ageing::constant_current_threshold(curve, probes[index].geometry, limits(), label);
        entry.k = ageing::fit_square_law(curve, entry.vth, conditions.vdd, ageing::FitLimits{}, label).k;
        figures.push_back(entry);
    }
    return figures;
}

bool same_to_four_digits(double left, double right) { return std::fabs(left - right) <= 0.5e-4 * std::fabs(left); }

// Drop the kit's term from the variant's delvto, keeping dvth alone
std::string without_kit_delvto(const std::string& variant) {
    const std::string key = "delvto = {";
    const std::size_t start = variant.find(key);
    if (start == std::string::npos) return "";
    std::size_t end = start + key.size();
    for (int depth = 1; end < variant.size() && depth > 0; ++end) {
        if (variant[end] == '{') ++depth;
        if (variant[end] == '}') --depth;
    }
    return variant.substr(0, start) + "delvto = {dvth}" + variant.substr(end);
}

}  // namespace

// A variant with dvth = 0 and u0_ratio = 1 is the kit device: a second simulation of each
TEST(AgeingSim, NeutralVariantMatchesKitDevice) {
    const std::vector<std::pair<std::string, Geometry>> devices = {
        {"sky130_fd_pr__nfet_01v8", {0.65, 0.15}},
        {"sky130_fd_pr__pfet_01v8", {1.0, 0.15}},
        {"sky130_fd_pr__pfet_01v8_hvt", {1.0, 0.15}},
        {"sky130_fd_pr__special_nfet_01v8", {0.36, 0.15}},
    };
    for (const auto& [name, geometry] : devices) {
        const CornerDevice corner = corner_device(tt, name);
        const std::vector<ageing::Probe> probes = {{geometry, Bias::half_supply, AgeState::fresh, {}},
                                                   {geometry, Bias::half_supply, AgeState::aged, {0.0, 1.0}}};
        const auto figures = sweep_probes("neutral-" + name, tt, corner, ageing::aged_variant(corner.device), probes);
        ASSERT_EQ(figures.size(), 2u) << name;
        std::cout << name << " Vth " << figures[0].vth << " and " << figures[1].vth << " V, K " << figures[0].k
                  << " and " << figures[1].k << " A/V^2" << std::endl;
        EXPECT_TRUE(same_to_four_digits(figures[0].vth, figures[1].vth)) << name;
        EXPECT_TRUE(same_to_four_digits(figures[0].k, figures[1].k)) << name;
        EXPECT_GT(figures[0].vth, 0.2) << name;
    }
}

// Replacing the kit's delvto term by dvth moves Vth at ff, where the kit's term is not zero,
// so the transform's keeping of the term is visible in a simulation.
TEST(AgeingSim, ReplacedDelvtoTermReadsDifferentVthAtFf) {
    const std::string name = "sky130_fd_pr__nfet_01v8";
    const Geometry geometry{0.65, 0.15};
    const std::vector<ageing::Probe> probes = {{geometry, Bias::half_supply, AgeState::fresh, {}},
                                               {geometry, Bias::half_supply, AgeState::aged, {0.0, 1.0}}};
    std::map<std::string, double> moved;
    for (const auto* conditions : {&tt, &ff}) {
        const CornerDevice corner = corner_device(*conditions, name);
        const std::string kept = ageing::aged_variant(corner.device);
        const std::string replaced = without_kit_delvto(kept);
        ASSERT_FALSE(replaced.empty());
        ASSERT_NE(replaced, kept);
        const auto with_term = sweep_probes("kept-" + conditions->section, *conditions, corner, kept, probes);
        const auto without_term = sweep_probes("replaced-" + conditions->section, *conditions, corner, replaced, probes);
        ASSERT_EQ(with_term.size(), 2u);
        ASSERT_EQ(without_term.size(), 2u);
        EXPECT_TRUE(same_to_four_digits(with_term[0].vth, with_term[1].vth)) << conditions->section;
        moved[conditions->section] = without_term[1].vth - with_term[1].vth;
        std::cout << conditions->section << ": the replaced term moves Vth by " << moved[conditions->section] * 1e3
                  << " mV" << std::endl;
    }
    EXPECT_GT(std::fabs(moved.at("ff")), 0.005);
    EXPECT_LT(std::fabs(moved.at("tt")), 0.0001);
}

// The interpolated threshold against ngspice's own .measure on the same sweep
TEST(AgeingSim, ThresholdMatchesNgspiceMeasure) {
    const CornerDevice corner = corner_device(tt, "sky130_fd_pr__nfet_01v8");
    const Geometry geometry{0.65, 0.15};
    const std::vector<ageing::Probe> probes = {{geometry, Bias::half_supply, AgeState::fresh, {}}};
    std::string body = ageing::idvg_deck(template_text(), tt, models(), corner.model_lines, corner.device.name,
                                         corner.device.polarity, "", probes, sweep_settings);

    // measure where the drain source carries -100 nA x W/L (an NMOS draws current out of it)
    const double target = limits().vth_current_per_square * geometry.w / geometry.l;
    const std::string after = "wrdata idvg.txt i(vd0)\n";
    const std::size_t at = body.find(after);
    ASSERT_NE(at, std::string::npos);
    body.insert(at + after.size(), "meas dc vth_when when i(vd0)=" + text::number(-target, 12) +
                                       "\nprint vth_when > measure.txt\n");
    const spice::JobResult result = run("measure-when", body, {"idvg.txt", "measure.txt"});
    ASSERT_TRUE(result.ok);

    const std::smatch match = [&] {
        std::smatch found;
        static const std::regex line(R"(vth_when\s*=\s*(\S+))");
        const std::string& text = result.outputs.at("measure.txt");
        std::regex_search(text.begin(), text.end(), found, line);
        return found;
    }();
    ASSERT_EQ(match.size(), 2u) << result.outputs.at("measure.txt");
    const double measured = std::stod(match[1]);
    const ageing::Table table = ageing::parse_wrdata(result.outputs.at("idvg.txt"), "measure-when");
    const double interpolated =
        ageing::constant_current_threshold(ageing::probe_sweep(table, 0, "measure-when"), geometry, limits(), "measure-when");
    std::cout << "Vth " << interpolated << " V interpolated in log |Id|, " << measured << " V from .measure" << std::endl;

    // .measure interpolates linearly in Id, which differs by well under 0.2 mV on a 5 mV grid
    EXPECT_NEAR(interpolated, measured, 0.0002);
}

// probecap age on hd inv_2: each corner's NMOS carries 6 % of that corner's own threshold
TEST(AgeingFlow, Inv2NmosDvthFollowsEachCorner) {
    const fs::path root = fs::temp_directory_path() / ("probecap_age_" + std::to_string(::getpid()));
    fs::remove_all(root);
    fs::create_directories(root / "config");
    fs::create_directories(root / "scenarios");
    fs::copy_file(test::source_path("tests/cases/ageing/probecap.toml"), root / "config/probecap.toml");
    fs::copy_file(test::source_path("config/spec.toml"), root / "config/spec.toml");
    fs::copy_file(test::source_path("scenarios/aged_nmos_dominant.toml"), root / "scenarios/aged_nmos_dominant.toml");

    const std::string probecap = std::string("cd '") + PROBECAP_SOURCE_DIR + "' && '" + PROBECAP_BINARY +
                                 "' --config '" + (root / "config/probecap.toml").string() + "' --build '" +
                                 (root / "build").string() + "' ";
    for (const std::string step : {"prepare", "age --scenario aged_nmos_dominant"}) {
        std::cout << "running probecap " << step << std::endl;
        ASSERT_EQ(std::system((probecap + step + " > '" + (root / "log.txt").string() + "' 2>&1").c_str()), 0)
            << app::read_file(root / "log.txt");
    }

    const ageing::Scenario scenario =
        ageing::load_scenario(test::source_path("scenarios/aged_nmos_dominant.toml"), limits());
    std::map<std::string, double> nmos_dvth;
    for (const auto* conditions : {&tt, &ff}) {
        const fs::path netlist = root / "build/netlists/aged_nmos_dominant" /
                                 ("sky130_fd_sc_hd__" + conditions->corner) / "sky130_fd_sc_hd__inv_2.sp";
        const std::string text = app::read_file(netlist);

        // own thresholds of the two devices at this corner, from a second run
        const CornerDevice nfet = corner_device(*conditions, "sky130_fd_pr__nfet_01v8");
        const CornerDevice pfet = corner_device(*conditions, "sky130_fd_pr__pfet_01v8_hvt");
        const auto nfet_figures = sweep_probes("inv2-nfet-" + conditions->section, *conditions, nfet, "",
                                               {{Geometry{0.65, 0.15}, Bias::half_supply, AgeState::fresh, {}}});
        const auto pfet_figures = sweep_probes("inv2-pfet-" + conditions->section, *conditions, pfet, "",
                                               {{Geometry{1.0, 0.15}, Bias::half_supply, AgeState::fresh, {}}});
        ASSERT_EQ(nfet_figures.size(), 1u);
        ASSERT_EQ(pfet_figures.size(), 1u);

        // every device call of the aged subcircuit
        const kit::Subcircuit cell = kit::extract_spice_subckt(text, "sky130_fd_sc_hd__inv_2");
        std::size_t nmos = 0, pmos = 0;
        static const std::regex call(R"(^X\d+ .* (sky130_fd_pr__\w+_aged) .*dvth=(\S+) u0_ratio=(\S+))");
        std::istringstream lines(cell.text);
        for (std::string line; std::getline(lines, line);) {
            std::smatch match;
            if (!std::regex_search(line, match, call)) continue;
            const double dvth = std::stod(match[2]);
            const double u0_ratio = std::stod(match[3]);
            if (match[1] == "sky130_fd_pr__nfet_01v8_aged") {
                ++nmos;
                EXPECT_NEAR(dvth, *scenario.nmos.vth_shift_rel * nfet_figures[0].vth, 1e-6) << line;
                EXPECT_NEAR(u0_ratio, 0.65, 1e-9) << line;
                nmos_dvth[conditions->section] = dvth;
            } else {
                ++pmos;
                EXPECT_NEAR(dvth, -*scenario.pmos.vth_shift_rel * pfet_figures[0].vth, 1e-6) << line;
                EXPECT_LT(dvth, 0) << line;
                EXPECT_NEAR(u0_ratio, 1.0, 1e-9) << line;
            }
        }
        EXPECT_EQ(nmos, 2u);
        EXPECT_EQ(pmos, 2u);

        // the variants travel inside the cell, so a deck that takes the subcircuit loads
        const std::string body = ".option scale=1e-6\n" + nfet.model_lines + ".temp " + std::to_string(conditions->temperature) +
                                 "\n" + cell.text + "xcell a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2\nvdd vdd 0 " +
                                 std::to_string(conditions->vdd) + "\nva a 0 0\n.control\nop\nprint v(y) > op.txt\nquit\n.endc\n.end\n";
        const spice::JobResult loaded = run("aged-inv2-" + conditions->section, body, {"op.txt"});
        EXPECT_TRUE(loaded.ok) << conditions->section;
    }
    std::cout << "inv_2 NMOS dvth " << nmos_dvth["tt"] * 1e3 << " mV at tt and " << nmos_dvth["ff"] * 1e3 << " mV at ff"
              << std::endl;
    EXPECT_GT(std::fabs(nmos_dvth.at("tt") - nmos_dvth.at("ff")), 0.001);

    // the Id-Vg proof passes at 2 mV and fails when the tolerance drops below the misses
    const std::string idvg = probecap + "idvg --output-dir '" + (root / "reports").string() + "' > '" +
                             (root / "idvg.txt").string() + "' 2>&1";
    std::cout << "running probecap idvg" << std::endl;
    EXPECT_EQ(std::system(idvg.c_str()), 0) << app::read_file(root / "idvg.txt");
    EXPECT_NE(app::read_file(root / "reports/idvg.md").find("| pass |"), std::string::npos);
    EXPECT_TRUE(fs::exists(root / "reports/idvg/aged_nmos_dominant/nfet_01v8__ff_100C_1v95.svg"));

    std::string config = app::read_file(root / "config/probecap.toml");
    const std::string tolerance = "vth_shift_tolerance_mv = 2.0";
    ASSERT_NE(config.find(tolerance), std::string::npos);
    config.replace(config.find(tolerance), tolerance.size(), "vth_shift_tolerance_mv = 0.1");
    std::ofstream(root / "config/probecap.toml") << config;
    std::cout << "running probecap idvg with a 0.1 mV tolerance" << std::endl;
    EXPECT_NE(std::system(idvg.c_str()), 0);
    const std::string log = app::read_file(root / "idvg.txt");
    EXPECT_NE(log.find("dvth alone at VDD/2 reads"), std::string::npos) << log;
    EXPECT_NE(log.find("idvg: FAIL"), std::string::npos) << log;
    fs::remove_all(root);
}
