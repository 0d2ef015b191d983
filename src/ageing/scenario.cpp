// Ageing scenarios
#include "ageing/scenario.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

namespace probecap::ageing {

namespace {

constexpr double boltzmann_ev_per_kelvin = 8.617333e-5;
constexpr double kelvin_offset = 273.15;

std::string number(double value, int digits) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

// "+6", "-35", "0"
std::string signed_number(double value, int digits) {
    const std::string text = number(value, digits);
    if (value > 0 && text != "0") return "+" + text;
    return text;
}

// Reads one TOML source and names it in every error
class Reader {
public:
    explicit Reader(std::string source) : source_(std::move(source)) {}

    [[noreturn]] void fail(const std::string& message) const { throw ScenarioError(source_ + ": " + message); }

    toml::table parse(const std::string& text) const {
        try {
            return toml::parse(text, source_);
        } catch (const toml::parse_error& error) {
            fail("line " + std::to_string(error.source().begin.line) + ": " + std::string(error.description()));
        }
    }

    void reject_unknown(const toml::table& table, const std::string& prefix, const std::set<std::string>& known) const {
        for (const auto& [key, value] : table) {
            const std::string name(key.str());
            if (!known.count(name)) fail("unknown key " + prefix + name);
        }
    }

    const toml::table& table(const toml::table& parent, const std::string& key, const std::string& path) const {
        const toml::node* node = parent.get(key);
        if (!node) fail("table " + path + " is missing");
        if (!node->is_table()) fail(path + " must be a table");
        return *node->as_table();
    }

    bool has(const toml::table& table, const std::string& key) const { return table.get(key) != nullptr; }

    // An integer is taken where a float is expected, so "mobility_rel = 0" reads
    double number(const toml::table& table, const std::string& key, const std::string& path) const {
        const toml::node* node = table.get(key);
        if (!node) fail(path + " is missing");
        double value = 0;
        if (const auto* integer = node->as_integer())
            value = static_cast<double>(integer->get());
        else if (const auto* floating = node->as_floating_point())
            value = floating->get();
        else
            fail(path + " must be a number");
        if (!std::isfinite(value)) fail(path + " must be finite");
        return value;
    }

    std::string text(const toml::table& table, const std::string& key, const std::string& path) const {
        const toml::node* node = table.get(key);
        if (!node) fail(path + " is missing");
        const auto* value = node->as_string();
        if (!value) fail(path + " must be a string");
        if (value->get().empty()) fail(path + " is empty");
        return value->get();
    }

private:
    std::string source_;
};

void require_above(const Reader& reader, double value, double limit, const std::string& path) {
    if (!(value > limit)) reader.fail(path + " must be above " + number(limit, 6) + ", got " + number(value, 6));
}

StressConditions read_stress(const Reader& reader, const toml::table& table, const std::string& prefix,
                             const AgeingLimits& limits) {
    reader.reject_unknown(table, prefix + ".",
                          {"a_v", "beta_per_v", "voltage_v", "ea_ev", "temperature_c", "time_s", "n"});

    StressConditions stress;
    stress.a_volts = reader.number(table, "a_v", prefix + ".a_v");
    stress.beta_per_volt = reader.number(table, "beta_per_v", prefix + ".beta_per_v");
    stress.voltage = reader.number(table, "voltage_v", prefix + ".voltage_v");
    stress.activation_ev = reader.number(table, "ea_ev", prefix + ".ea_ev");
    stress.temperature_c = reader.number(table, "temperature_c", prefix + ".temperature_c");
    stress.time_seconds = reader.number(table, "time_s", prefix + ".time_s");
    require_above(reader, stress.temperature_c, -kelvin_offset, prefix + ".temperature_c");
    if (stress.a_volts < 0)
        reader.fail(prefix + ".a_v must not be negative, because the power law gives a |Vth| rise, got " +
                    number(stress.a_volts, 6));
    if (stress.time_seconds < 0)
        reader.fail(prefix + ".time_s must not be negative, got " + number(stress.time_seconds, 6));

    // take n from the file or the spec
    stress.exponent_given = reader.has(table, "n");
    stress.exponent = stress.exponent_given ? reader.number(table, "n", prefix + ".n") : limits.time_exponent_default;
    require_above(reader, stress.exponent, 0, prefix + ".n");

    // Reject an overflowing shift (large beta x V, or a tiny kT) here, because it would
    // otherwise reach the aged netlists as an inf or NaN dvth.
    if (!std::isfinite(power_law_shift(stress))) reader.fail(prefix + " gives a shift that is not finite");
    return stress;
}

PolarityShift read_polarity(const Reader& reader, const toml::table& root, Polarity polarity,
                            const AgeingLimits& limits) {
    const std::string prefix = polarity_name(polarity);
    const toml::table& table = reader.table(root, prefix, prefix);
    reader.reject_unknown(table, prefix + ".", {"vth_shift_rel", "stress", "mobility_rel", "source"});

    // pick one form of the threshold shift
    const bool relative = reader.has(table, "vth_shift_rel");
    const bool stressed = reader.has(table, "stress");
    if (relative && stressed)
        reader.fail(prefix + " gives both " + prefix + ".vth_shift_rel and " + prefix + ".stress, give exactly one");
    if (!relative && !stressed)
        reader.fail(prefix + " gives neither " + prefix + ".vth_shift_rel nor " + prefix + ".stress");

    PolarityShift shift;
    if (relative) {
        shift.vth_shift_rel = reader.number(table, "vth_shift_rel", prefix + ".vth_shift_rel");
        require_above(reader, *shift.vth_shift_rel, -1, prefix + ".vth_shift_rel");
    } else {
        const toml::table& stress = reader.table(table, "stress", prefix + ".stress");
        shift.stress = read_stress(reader, stress, prefix + ".stress", limits);
    }

    // read mobility and source
    shift.mobility_rel = reader.number(table, "mobility_rel", prefix + ".mobility_rel");
    require_above(reader, shift.mobility_rel, -1, prefix + ".mobility_rel");
    shift.source = reader.text(table, "source", prefix + ".source");
    return shift;
}

}  // namespace


AgeingLimits read_ageing_limits(const std::filesystem::path& spec_toml) {
    const Reader reader(spec_toml.string());
    std::ifstream in(spec_toml);
    if (!in) reader.fail("cannot be read");
    std::ostringstream text;
    text << in.rdbuf();

    const toml::table root = reader.parse(text.str());
    const toml::table& ageing = reader.table(root, "ageing", "ageing");

    AgeingLimits limits;
    limits.time_exponent_default = reader.number(ageing, "time_exponent_default", "ageing.time_exponent_default");
    limits.temperature_min_c = reader.number(ageing, "temperature_min_c", "ageing.temperature_min_c");
    limits.temperature_max_c = reader.number(ageing, "temperature_max_c", "ageing.temperature_max_c");
    limits.vth_current_per_square =
        reader.number(ageing, "vth_current_per_square_na", "ageing.vth_current_per_square_na") * 1e-9;
    limits.alpha = reader.number(ageing, "alpha", "ageing.alpha");
    const toml::table& defaults = reader.table(ageing, "default_scenario", "ageing.default_scenario");
    limits.default_nmos_vth_shift_rel =
        reader.number(defaults, "nmos_vth_shift_rel", "ageing.default_scenario.nmos_vth_shift_rel");
    limits.default_pmos_vth_shift_rel =
        reader.number(defaults, "pmos_vth_shift_rel", "ageing.default_scenario.pmos_vth_shift_rel");

    // check the limits themselves
    require_above(reader, limits.time_exponent_default, 0, "ageing.time_exponent_default");
    require_above(reader, limits.vth_current_per_square, 0, "ageing.vth_current_per_square_na");
    require_above(reader, limits.alpha, 0, "ageing.alpha");
    if (!(limits.temperature_max_c > limits.temperature_min_c))
        reader.fail("ageing.temperature_max_c must be above ageing.temperature_min_c");
    return limits;
}

double power_law_shift(const StressConditions& stress) {
    const double kelvin = stress.temperature_c + kelvin_offset;
    return stress.a_volts * std::exp(stress.beta_per_volt * stress.voltage) *
           std::exp(-stress.activation_ev / (boltzmann_ev_per_kelvin * kelvin)) *
           std::pow(stress.time_seconds, stress.exponent);
}

double PolarityShift::u0_ratio() const {
    return 1 + mobility_rel;
}

double PolarityShift::vth_rise(double fresh_abs_vth) const {
    if (stress) return power_law_shift(*stress);
    if (!vth_shift_rel) throw ScenarioError("the shift gives neither vth_shift_rel nor stress");

    // A signed PMOS threshold passed by mistake would turn the rise into a fall
    if (!std::isfinite(fresh_abs_vth) || fresh_abs_vth <= 0)
        throw ScenarioError("a relative shift needs a positive fresh |Vth|, got " + number(fresh_abs_vth, 6) + " V");
    return *vth_shift_rel * fresh_abs_vth;
}

std::string PolarityShift::describe() const {
    std::string vth;
    if (stress)
        vth = signed_number(power_law_shift(*stress) * 1e3, 3) + " mV (power law)";
    else if (vth_shift_rel)
        vth = signed_number(*vth_shift_rel * 100, 4) + " % of fresh";
    else
        vth = "not given";
    return "|Vth| " + vth + ", mobility " + signed_number(mobility_rel * 100, 4) + " %";
}

const PolarityShift& Scenario::of(Polarity polarity) const {
    return polarity == Polarity::nmos ? nmos : pmos;
}

Scenario parse_scenario(const std::string& text, const std::string& source_name, const AgeingLimits& limits) {
    const Reader reader(source_name);
    const toml::table root = reader.parse(text);
    reader.reject_unknown(root, "", {"name", "label", "nmos", "pmos"});

    Scenario scenario;
    scenario.name = reader.text(root, "name", "name");
    scenario.label = reader.text(root, "label", "label");
    scenario.nmos = read_polarity(reader, root, Polarity::nmos, limits);
    scenario.pmos = read_polarity(reader, root, Polarity::pmos, limits);
    return scenario;
}

Scenario load_scenario(const std::filesystem::path& file, const AgeingLimits& limits) {
    const Reader reader(file.string());
    std::ifstream in(file);
    if (!in) reader.fail("cannot be read");
    std::ostringstream text;
    text << in.rdbuf();

    Scenario scenario = parse_scenario(text.str(), file.string(), limits);
    const std::string stem = file.stem().string();
    if (scenario.name != stem)
        reader.fail("name \"" + scenario.name + "\" does not match the file stem \"" + stem + "\"");
    scenario.file = file;
    return scenario;
}

double device_dvth(Polarity polarity, double vth_rise) {
    return polarity == Polarity::nmos ? vth_rise : -vth_rise;
}

bool temperature_extrapolated(double celsius, const AgeingLimits& limits) {
    return !(celsius >= limits.temperature_min_c && celsius <= limits.temperature_max_c);
}

std::vector<std::string> extrapolation_notes(const Scenario& scenario,
                                             const std::vector<std::pair<std::string, double>>& corner_temperatures,
                                             const AgeingLimits& limits) {
    const std::string range =
        number(limits.temperature_min_c, 6) + " to " + number(limits.temperature_max_c, 6) + " C";
    std::vector<std::string> notes;

    // check stress temperatures
    for (Polarity polarity : {Polarity::nmos, Polarity::pmos}) {
        const auto& stress = scenario.of(polarity).stress;
        if (!stress || !temperature_extrapolated(stress->temperature_c, limits)) continue;
        notes.push_back("The " + polarity_name(polarity) + " stress temperature of " +
                        number(stress->temperature_c, 6) + " C lies outside " + range +
                        " and its power-law shift is extrapolated.");
    }

    // check corner temperatures
    for (const auto& [corner, celsius] : corner_temperatures) {
        if (!temperature_extrapolated(celsius, limits)) continue;
        notes.push_back("Corner " + corner + " at " + number(celsius, 6) + " C lies outside " + range +
                        " and its aged figures are extrapolated.");
    }
    return notes;
}

}  // namespace probecap::ageing
