// Ageing scenarios and the power law
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include <unistd.h>

#include <toml++/toml.hpp>

#include "ageing/scenario.h"
#include "paths.h"

namespace fs = std::filesystem;
using namespace probecap::ageing;
using probecap::test::source_path;

namespace {

const AgeingLimits& spec_limits() {
    static const AgeingLimits limits = read_ageing_limits(source_path("config/spec.toml"));
    return limits;
}

const std::string inline_source = "cases/inline.toml";

// NMOS by relative shift, PMOS by stress without n
const std::string valid_text = R"(name = "inline"
label = "test case, not a prediction for sky130"

[nmos]
vth_shift_rel = 0.06
mobility_rel = -0.35
source = "test case for nmos"

[pmos]
mobility_rel = 0
source = "test case for pmos"

[pmos.stress]
a_v = 50.0
beta_per_v = 1.5
voltage_v = 1.8
ea_ev = 0.5
temperature_c = 125.0
time_s = 1e8
)";

// The text with the one line that holds fragment replaced (removed when line is empty)
std::string with_line(const std::string& text, const std::string& fragment, const std::string& line) {
    const std::size_t found = text.find(fragment);
    if (found == std::string::npos || text.find(fragment, found + 1) != std::string::npos)
        throw std::runtime_error("fragment '" + fragment + "' is not in the case exactly once");
    const std::size_t begin = text.rfind('\n', found) + 1;
    const std::size_t end = text.find('\n', found) + 1;
    return text.substr(0, begin) + (line.empty() ? "" : line + "\n") + text.substr(end);
}

Scenario parse_inline(const std::string& text) {
    return parse_scenario(text, inline_source, spec_limits());
}

// Expect a rejection whose message names the file and every fragment
void expect_rejected(const std::string& text, const std::vector<std::string>& fragments) {
    try {
        parse_inline(text);
        ADD_FAILURE() << "accepted a scenario for which '" << fragments.front() << "' was expected";
    } catch (const ScenarioError& error) {
        const std::string message = error.what();
        std::cout << "  rejected: " << message << "\n";
        EXPECT_NE(message.find("inline.toml"), std::string::npos) << message;
        for (const auto& fragment : fragments) EXPECT_NE(message.find(fragment), std::string::npos) << message;
    }
}

fs::path temporary_folder(const std::string& name) {
    const fs::path folder = fs::temp_directory_path() / ("probecap-" + name + "-" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

void write(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
}

}  // namespace

// Hand calculation at A = 50 V, beta = 1.5 /V, V = 1.8 V, Ea = 0.5 eV, 125 C, t = 1e8 s:
//   T = 125 + 273.15 = 398.15 K, kT = 8.617333e-5 x 398.15 = 0.0343099 eV
//   Ea / kT = 14.57305, exp(-14.57305) = 4.688193e-7
//   beta V = 2.7, exp(2.7) = 14.87973
//   n = 0.20: t^n = 10^1.6 = 39.81072, dVth = 50 x 14.87973 x 4.688193e-7 x 39.81072 = 13.88579 mV
//   n = 0.25: t^n = 100, dVth = 34.87953 mV
// The tolerance of 0.01 mV catches 273 in place of 273.15 (13.80973 mV) as well as a factor
// of 2, a temperature left in Celsius or a dropped sign of Ea.
TEST(PowerLaw, HandCalculationWithDefaultExponent) {
    std::cout << "power law: default n from config/spec.toml" << std::endl;
    const Scenario scenario = parse_inline(valid_text);
    const StressConditions& stress = *scenario.pmos.stress;
    EXPECT_FALSE(stress.exponent_given);
    EXPECT_DOUBLE_EQ(stress.exponent, 0.20);
    EXPECT_NEAR(power_law_shift(stress), 13.88579e-3, 1e-5);
    EXPECT_NEAR(scenario.pmos.vth_rise(0.5), 13.88579e-3, 1e-5);
}

TEST(PowerLaw, HandCalculationWithGivenExponent) {
    std::cout << "power law: n = 0.25 from tests/cases/scenarios/stressed_pmos.toml" << std::endl;
    const Scenario scenario = load_scenario(source_path("tests/cases/scenarios/stressed_pmos.toml"), spec_limits());
    const StressConditions& stress = *scenario.pmos.stress;
    EXPECT_TRUE(stress.exponent_given);
    EXPECT_DOUBLE_EQ(stress.exponent, 0.25);
    EXPECT_NEAR(power_law_shift(stress), 34.87953e-3, 1e-5);
}

TEST(PowerLaw, NoStressTimeGivesNoShift) {
    StressConditions stress{50.0, 1.5, 1.8, 0.5, 125.0, 0.0, 0.20, false};
    EXPECT_EQ(power_law_shift(stress), 0.0);
}

TEST(ScenarioLimits, ReadFromSpec) {
    std::cout << "limits: [ageing] of config/spec.toml" << std::endl;
    const AgeingLimits& limits = spec_limits();
    EXPECT_DOUBLE_EQ(limits.time_exponent_default, 0.20);
    EXPECT_DOUBLE_EQ(limits.temperature_min_c, -40.0);
    EXPECT_DOUBLE_EQ(limits.temperature_max_c, 125.0);
    EXPECT_DOUBLE_EQ(limits.vth_current_per_square, 100e-9);
    EXPECT_DOUBLE_EQ(limits.alpha, 2.0);
    EXPECT_DOUBLE_EQ(limits.default_vth_shift_rel(Polarity::nmos), 0.06);
    EXPECT_DOUBLE_EQ(limits.default_vth_shift_rel(Polarity::pmos), 0.01);
}

TEST(ScenarioLimits, MissingOrGarbledSpecFails) {
    const fs::path folder = temporary_folder("spec");
    const std::string complete = "[ageing]\ntime_exponent_default = 0.20\ntemperature_min_c = -40.0\n"
                                 "temperature_max_c = 125.0\nvth_current_per_square_na = 100.0\nalpha = 2.0\n"
                                 "[ageing.default_scenario]\nnmos_vth_shift_rel = 0.06\npmos_vth_shift_rel = 0.01\n";
    write(folder / "spec.toml", complete);
    EXPECT_DOUBLE_EQ(read_ageing_limits(folder / "spec.toml").temperature_max_c, 125.0);

    const auto expect_fails = [&](const std::string& text, const std::string& key) {
        write(folder / "spec.toml", text);
        try {
            read_ageing_limits(folder / "spec.toml");
            ADD_FAILURE() << "accepted a spec for which '" << key << "' was expected";
        } catch (const ScenarioError& error) {
            const std::string message = error.what();
            std::cout << "  rejected: " << message << "\n";
            EXPECT_NE(message.find((folder / "spec.toml").string()), std::string::npos) << message;
            EXPECT_NE(message.find(key), std::string::npos) << message;
        }
    };

    // drop, retype or garble one key
    std::cout << "limits: spec.toml with a key missing or garbled" << std::endl;
    expect_fails(with_line(complete, "temperature_max_c", ""), "ageing.temperature_max_c");
    expect_fails(with_line(complete, "time_exponent_default", "time_exponent_default = \"0.2\""),
                 "ageing.time_exponent_default");
    expect_fails(with_line(complete, "vth_current_per_square_na", "vth_current_per_square_na = 0"),
                 "ageing.vth_current_per_square_na");
    expect_fails("[capacitance]\ndirect_bound_pct = 5.0\n", "ageing");
    expect_fails(with_line(complete, "alpha", "alpha = 0"), "ageing.alpha");
    expect_fails(with_line(complete, "pmos_vth_shift_rel", ""), "ageing.default_scenario.pmos_vth_shift_rel");
    expect_fails(with_line(complete, "temperature_min_c", "temperature_min_c = -40.0 C"), "line 3");

    fs::remove_all(folder);
    EXPECT_THROW(read_ageing_limits(folder / "spec.toml"), ScenarioError);
}

TEST(ScenarioExtrapolation, BoundsAreInsideTheRange) {
    std::cout << "extrapolation: -40 and 125 C inside, just past each outside" << std::endl;
    EXPECT_FALSE(temperature_extrapolated(-40.0, spec_limits()));
    EXPECT_FALSE(temperature_extrapolated(125.0, spec_limits()));
    EXPECT_FALSE(temperature_extrapolated(25.0, spec_limits()));
    EXPECT_TRUE(temperature_extrapolated(-40.01, spec_limits()));
    EXPECT_TRUE(temperature_extrapolated(125.01, spec_limits()));
}

TEST(ScenarioExtrapolation, StressTemperatureGivesOneNote) {
    std::cout << "extrapolation: stress at 125 and 125.01 C" << std::endl;
    EXPECT_TRUE(extrapolation_notes(parse_inline(valid_text), {}, spec_limits()).empty());

    const Scenario hot = parse_inline(with_line(valid_text, "temperature_c", "temperature_c = 125.01"));
    const auto notes = extrapolation_notes(hot, {}, spec_limits());
    ASSERT_EQ(notes.size(), 1u);
    std::cout << "  note: " << notes.front() << "\n";
    EXPECT_NE(notes.front().find("pmos"), std::string::npos);
    EXPECT_NE(notes.front().find("125.01"), std::string::npos);
    EXPECT_EQ(notes.front().find("nmos"), std::string::npos);
}

TEST(ScenarioExtrapolation, CornerTemperatureGivesOneNote) {
    std::cout << "extrapolation: corners at 25, 100 and 130 C" << std::endl;
    const Scenario scenario = parse_inline(valid_text);
    EXPECT_TRUE(
        extrapolation_notes(scenario, {{"tt_025C_1v80", 25.0}, {"ff_100C_1v95", 100.0}}, spec_limits()).empty());

    const auto notes = extrapolation_notes(scenario, {{"tt_025C_1v80", 25.0}, {"ff_130C_1v95", 130.0}}, spec_limits());
    ASSERT_EQ(notes.size(), 1u);
    std::cout << "  note: " << notes.front() << "\n";
    EXPECT_NE(notes.front().find("ff_130C_1v95"), std::string::npos);
    EXPECT_NE(notes.front().find("130"), std::string::npos);
}

TEST(ScenarioFile, DefaultScenarioMatchesSpec) {
    std::cout << "file: scenarios/aged_nmos_dominant.toml against [ageing.default_scenario]" << std::endl;
    const Scenario scenario = load_scenario(source_path("scenarios/aged_nmos_dominant.toml"), spec_limits());
    const toml::table spec = toml::parse_file(source_path("config/spec.toml").string());
    const auto nmos_rel = spec["ageing"]["default_scenario"]["nmos_vth_shift_rel"].value<double>();
    const auto pmos_rel = spec["ageing"]["default_scenario"]["pmos_vth_shift_rel"].value<double>();
    ASSERT_TRUE(nmos_rel && pmos_rel);

    EXPECT_EQ(scenario.name, "aged_nmos_dominant");
    EXPECT_EQ(scenario.label, "scenario, not a prediction for sky130");
    EXPECT_EQ(scenario.file, source_path("scenarios/aged_nmos_dominant.toml"));
    ASSERT_TRUE(scenario.nmos.vth_shift_rel && scenario.pmos.vth_shift_rel);
    EXPECT_FALSE(scenario.nmos.stress || scenario.pmos.stress);
    EXPECT_DOUBLE_EQ(*scenario.nmos.vth_shift_rel, *nmos_rel);
    EXPECT_DOUBLE_EQ(*scenario.pmos.vth_shift_rel, *pmos_rel);
    EXPECT_DOUBLE_EQ(scenario.nmos.mobility_rel, -0.35);
    EXPECT_DOUBLE_EQ(scenario.pmos.mobility_rel, 0.0);

    // check the cited document and section
    for (const Polarity polarity : {Polarity::nmos, Polarity::pmos}) {
        const std::string& source = scenario.of(polarity).source;
        EXPECT_NE(source.find("Modeling of the degradation of CMOS inverters under pulsed stress conditions "
                              "from 'on-the-fly' measurements"),
                  std::string::npos)
            << source;
        EXPECT_NE(source.find("Section III"), std::string::npos) << source;
    }
    EXPECT_EQ(scenario.nmos.describe(), "|Vth| +6 % of fresh, mobility -35 %");
    EXPECT_EQ(scenario.pmos.describe(), "|Vth| +1 % of fresh, mobility 0 %");
}

TEST(ScenarioShift, DeviceDvthSign) {
    std::cout << "shift: NMOS +d, PMOS -d" << std::endl;
    EXPECT_DOUBLE_EQ(device_dvth(Polarity::nmos, 0.027), 0.027);
    EXPECT_DOUBLE_EQ(device_dvth(Polarity::pmos, 0.0041), -0.0041);
    EXPECT_EQ(polarity_name(Polarity::nmos), "nmos");
    EXPECT_EQ(polarity_name(Polarity::pmos), "pmos");
}

TEST(ScenarioShift, MobilityRatioAndRiseOfBothForms) {
    std::cout << "shift: u0_ratio and vth_rise, relative and power law" << std::endl;
    const Scenario scenario = load_scenario(source_path("tests/cases/scenarios/stressed_pmos.toml"), spec_limits());

    // scale the relative form with the fresh threshold
    EXPECT_DOUBLE_EQ(scenario.nmos.u0_ratio(), 0.65);
    EXPECT_NEAR(scenario.nmos.vth_rise(0.45), 0.027, 1e-12);
    EXPECT_NEAR(scenario.nmos.vth_rise(0.60), 0.036, 1e-12);
    EXPECT_THROW(scenario.nmos.vth_rise(-0.45), ScenarioError);
    EXPECT_THROW(scenario.nmos.vth_rise(0.0), ScenarioError);

    // check that the power-law form ignores it
    EXPECT_DOUBLE_EQ(scenario.pmos.u0_ratio(), 0.9);
    EXPECT_NEAR(scenario.pmos.vth_rise(0.45), 34.87953e-3, 1e-5);
    EXPECT_DOUBLE_EQ(scenario.pmos.vth_rise(0.45), scenario.pmos.vth_rise(0.60));
    EXPECT_EQ(scenario.pmos.describe(), "|Vth| +34.9 mV (power law), mobility -10 %");

    EXPECT_THROW(PolarityShift{}.vth_rise(0.45), ScenarioError);
}

TEST(ScenarioErrors, GarbledToml) {
    std::cout << "errors: TOML syntax" << std::endl;
    expect_rejected(with_line(valid_text, "mobility_rel = -0.35", "mobility_rel = -0.35 %"), {"line 6"});
    expect_rejected(with_line(valid_text, "[pmos.stress]", "[pmos.stress"), {"line 13"});
}

TEST(ScenarioErrors, MissingKeys) {
    std::cout << "errors: missing keys" << std::endl;
    expect_rejected(with_line(valid_text, "mobility_rel = -0.35", ""), {"nmos.mobility_rel", "missing"});
    expect_rejected(with_line(valid_text, "mobility_rel = 0", ""), {"pmos.mobility_rel", "missing"});
    expect_rejected(with_line(valid_text, "ea_ev", ""), {"pmos.stress.ea_ev", "missing"});
    expect_rejected(with_line(valid_text, "label =", ""), {"label", "missing"});
    expect_rejected(with_line(valid_text, "label =", "label = \"\""), {"label", "empty"});
    expect_rejected(with_line(valid_text, "name =", "name = \"\""), {"name", "empty"});
}

TEST(ScenarioErrors, UnknownKeys) {
    std::cout << "errors: unknown keys" << std::endl;
    expect_rejected(with_line(valid_text, "label =", "label = \"x\"\ncolour = \"red\""), {"unknown", "colour"});
    expect_rejected(with_line(valid_text, "mobility_rel = 0", "mobility_rel = 0\nmobilty_rel = 0"),
                    {"unknown", "pmos.mobilty_rel"});
    expect_rejected(with_line(valid_text, "time_s", "time_s = 1e8\ntime_h = 3"), {"unknown", "pmos.stress.time_h"});
}

TEST(ScenarioErrors, ExactlyOneShiftForm) {
    std::cout << "errors: both or neither of vth_shift_rel and stress" << std::endl;
    expect_rejected(with_line(valid_text, "mobility_rel = 0", "vth_shift_rel = 0.01\nmobility_rel = 0"),
                    {"pmos.vth_shift_rel", "pmos.stress", "both"});
    expect_rejected(with_line(valid_text, "vth_shift_rel = 0.06", ""),
                    {"nmos.vth_shift_rel", "nmos.stress", "neither"});
}

TEST(ScenarioErrors, MobilityJustPastLimit) {
    std::cout << "errors: mobility_rel at -1 and -0.999" << std::endl;
    expect_rejected(with_line(valid_text, "mobility_rel = -0.35", "mobility_rel = -1"), {"nmos.mobility_rel"});
    expect_rejected(with_line(valid_text, "mobility_rel = -0.35", "mobility_rel = -1.0"), {"nmos.mobility_rel"});
    const Scenario scenario = parse_inline(with_line(valid_text, "mobility_rel = -0.35", "mobility_rel = -0.999"));
    EXPECT_NEAR(scenario.nmos.u0_ratio(), 0.001, 1e-12);
}

TEST(ScenarioErrors, OtherNumbersJustPastLimit) {
    std::cout << "errors: vth_shift_rel, time_s, temperature_c and n at and past their limits" << std::endl;
    expect_rejected(with_line(valid_text, "vth_shift_rel", "vth_shift_rel = -1"), {"nmos.vth_shift_rel"});
    expect_rejected(with_line(valid_text, "time_s", "time_s = -1e-9"), {"pmos.stress.time_s"});
    expect_rejected(with_line(valid_text, "a_v", "a_v = -1e-12"), {"pmos.stress.a_v"});
    expect_rejected(with_line(valid_text, "temperature_c", "temperature_c = -273.15"), {"pmos.stress.temperature_c"});
    expect_rejected(with_line(valid_text, "time_s", "time_s = 1e8\nn = 0"), {"pmos.stress.n"});
    expect_rejected(with_line(valid_text, "time_s", "time_s = 1e8\nn = -0.2"), {"pmos.stress.n"});

    // accept values just inside each limit
    EXPECT_DOUBLE_EQ(*parse_inline(with_line(valid_text, "vth_shift_rel", "vth_shift_rel = -0.999")).nmos.vth_shift_rel,
                     -0.999);
    EXPECT_EQ(power_law_shift(*parse_inline(with_line(valid_text, "time_s", "time_s = 0")).pmos.stress), 0.0);
    EXPECT_EQ(power_law_shift(*parse_inline(with_line(valid_text, "a_v", "a_v = 0")).pmos.stress), 0.0);
    EXPECT_GE(power_law_shift(*parse_inline(with_line(valid_text, "temperature_c", "temperature_c = -273.14"))
                                   .pmos.stress),
              0.0);
    EXPECT_DOUBLE_EQ(parse_inline(with_line(valid_text, "time_s", "time_s = 1e8\nn = 1e-6")).pmos.stress->exponent,
                     1e-6);
}

TEST(ScenarioErrors, NumbersMustBeFiniteNumbers) {
    std::cout << "errors: strings, booleans, nan and inf where numbers belong" << std::endl;
    expect_rejected(with_line(valid_text, "mobility_rel = -0.35", "mobility_rel = \"-0.35\""),
                    {"nmos.mobility_rel", "number"});
    expect_rejected(with_line(valid_text, "beta_per_v", "beta_per_v = true"), {"pmos.stress.beta_per_v", "number"});
    expect_rejected(with_line(valid_text, "vth_shift_rel", "vth_shift_rel = nan"), {"nmos.vth_shift_rel", "finite"});
    expect_rejected(with_line(valid_text, "a_v", "a_v = inf"), {"pmos.stress.a_v", "finite"});
    expect_rejected(with_line(valid_text, "beta_per_v", "beta_per_v = 1e3"), {"pmos.stress", "not finite"});
    expect_rejected(with_line(valid_text, "test case for nmos", "source = 7"),
                    {"nmos.source", "string"});
}

TEST(ScenarioErrors, PolarityTableMissingOrWrongType) {
    std::cout << "errors: polarity tables" << std::endl;
    expect_rejected("name = \"inline\"\nlabel = \"x\"\nnmos = 0.06\n", {"nmos", "table"});
    const std::string no_stress_table = valid_text.substr(0, valid_text.find("[pmos.stress]"));
    expect_rejected(with_line(no_stress_table, "mobility_rel = 0", "mobility_rel = 0\nstress = 0.01"),
                    {"pmos.stress", "table"});
    const std::string nmos_only = valid_text.substr(0, valid_text.find("[pmos]"));
    expect_rejected(nmos_only, {"pmos", "missing"});
}

TEST(ScenarioErrors, NameMustMatchFileStem) {
    std::cout << "errors: name against the file stem" << std::endl;
    const fs::path folder = temporary_folder("scenario");
    write(folder / "inline.toml", valid_text);
    EXPECT_EQ(load_scenario(folder / "inline.toml", spec_limits()).name, "inline");

    write(folder / "renamed.toml", valid_text);
    try {
        load_scenario(folder / "renamed.toml", spec_limits());
        ADD_FAILURE() << "accepted a scenario named inline in renamed.toml";
    } catch (const ScenarioError& error) {
        const std::string message = error.what();
        std::cout << "  rejected: " << message << "\n";
        EXPECT_NE(message.find((folder / "renamed.toml").string()), std::string::npos) << message;
        EXPECT_NE(message.find("name"), std::string::npos) << message;
        EXPECT_NE(message.find("renamed"), std::string::npos) << message;
    }

    // read an absent file
    try {
        load_scenario(folder / "absent.toml", spec_limits());
        ADD_FAILURE() << "read an absent scenario";
    } catch (const ScenarioError& error) {
        EXPECT_NE(std::string(error.what()).find("absent.toml"), std::string::npos) << error.what();
    }
    fs::remove_all(folder);
}
