// Ageing scenarios
#pragma once

#include <filesystem>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "ageing/polarity.h"

namespace probecap::ageing {

struct ScenarioError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Limits from the [ageing] table of config/spec.toml
struct AgeingLimits {
    double time_exponent_default = 0;
    double temperature_min_c = 0;
    double temperature_max_c = 0;
    double vth_current_per_square = 0;  // A, from vth_current_per_square_na
    double alpha = 0;                   // exponent of the inversion-voltage relation
    double default_nmos_vth_shift_rel = 0;  // [ageing.default_scenario]
    double default_pmos_vth_shift_rel = 0;
    double default_vth_shift_rel(Polarity polarity) const {
        return polarity == Polarity::nmos ? default_nmos_vth_shift_rel : default_pmos_vth_shift_rel;
    }
};

AgeingLimits read_ageing_limits(const std::filesystem::path& spec_toml);

// Stress of the power law, "Impact of Negative Bias Temperature Instability on
// Product Parametric Drift", Section 4.3, Equation 1
struct StressConditions {
    double a_volts = 0;
    double beta_per_volt = 0;
    double voltage = 0;
    double activation_ev = 0;
    double temperature_c = 0;
    double time_seconds = 0;
    double exponent = 0;  // n, the spec's default when the file gives none
    bool exponent_given = false;
};

// dVth = A exp(beta V) exp(-Ea / (k T)) t^n in volts, T in kelvin
double power_law_shift(const StressConditions& stress);

// Shift of one polarity, given either relative to the fresh |Vth| or as stress conditions
struct PolarityShift {
    std::optional<double> vth_shift_rel;
    std::optional<StressConditions> stress;
    double mobility_rel = 0;  // u0 scales by 1 + mobility_rel
    std::string source;       // document and section of the figures

    double u0_ratio() const;
    double vth_rise(double fresh_abs_vth) const;  // V
    std::string describe() const;  // "|Vth| +6 % of fresh, mobility -35 %"
};

struct Scenario {
    std::string name;
    std::string label;
    std::filesystem::path file;
    PolarityShift nmos;
    PolarityShift pmos;

    const PolarityShift& of(Polarity polarity) const;
};

// Both throw ScenarioError naming the file and the key
Scenario parse_scenario(const std::string& text, const std::string& source_name, const AgeingLimits& limits);
Scenario load_scenario(const std::filesystem::path& file, const AgeingLimits& limits);

// Signed dvth of an instance. A PMOS threshold is negative, so a rise in |Vth| lowers it.
double device_dvth(Polarity polarity, double vth_rise);

// Outside [min, max], the bounds included in the range
bool temperature_extrapolated(double celsius, const AgeingLimits& limits);

// One sentence per stress or corner temperature (corner name, C) outside the range
std::vector<std::string> extrapolation_notes(const Scenario& scenario,
                                             const std::vector<std::pair<std::string, double>>& corner_temperatures,
                                             const AgeingLimits& limits);

}  // namespace probecap::ageing
