// Id-Vg decks and figures
#include "ageing/idvg.h"

#include <cmath>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "ageing/variant.h"
#include "spice/deck.h"
#include "util/text.h"

namespace probecap::ageing {

namespace {

long long nanometres(double micrometres) { return std::llround(micrometres * 1e3 * 1e3); }

std::string deck_number(double value) { return text::number(value, 12); }

}  // namespace

bool operator<(const Geometry& left, const Geometry& right) {
    return std::make_tuple(nanometres(left.w), nanometres(left.l)) <
           std::make_tuple(nanometres(right.w), nanometres(right.l));
}

bool operator==(const Geometry& left, const Geometry& right) { return !(left < right) && !(right < left); }

std::string geometry_label(const Geometry& geometry) {
    return text::number(geometry.w, 6) + "/" + text::number(geometry.l, 6);
}

void add_usage(DeviceUsage& usage, const std::vector<DeviceCall>& calls) {
    for (const auto& call : calls) usage[call.device][Geometry{call.w, call.l}] += call.m;
}

Geometry reference_geometry(const std::map<Geometry, double>& geometries) {
    if (geometries.empty()) throw std::invalid_argument("reference geometry: no geometry");
    auto best = geometries.begin();
    for (auto entry = geometries.begin(); entry != geometries.end(); ++entry) {
        const auto rank = [](const auto& item) {
            return std::make_tuple(item.second, nanometres(item.first.w), -nanometres(item.first.l));
        };
        if (rank(*entry) > rank(*best)) best = entry;
    }
    return best->first;
}

CornerConditions corner_conditions(const std::string& corner, const std::vector<kit::CornerRecord>& records) {
    if (records.empty()) throw std::invalid_argument("corner " + corner + ": no corner record");
    const kit::CornerRecord& first = records.front();
    for (const auto& record : records) {
        if (record.corner != corner)
            throw std::invalid_argument("corner " + corner + ": record of " + record.library + " is for " +
                                        record.corner);
        if (record.model_section != first.model_section || record.voltage != first.voltage ||
            record.temperature != first.temperature)
            throw std::invalid_argument("corner " + corner + ": " + first.library + " gives section " +
                                        first.model_section + ", " + text::number(first.voltage, 6) + " V and " +
                                        text::number(first.temperature, 6) + " C, but " + record.library +
                                        " gives section " + record.model_section + ", " +
                                        text::number(record.voltage, 6) + " V and " +
                                        text::number(record.temperature, 6) + " C");
    }
    return {corner, first.model_section, first.voltage, first.temperature};
}

std::string bias_name(Bias bias) { return bias == Bias::half_supply ? "VDD/2" : "linear"; }

std::string state_name(AgeState state) {
    switch (state) {
    case AgeState::fresh: return "fresh";
    case AgeState::aged: return "aged";
    case AgeState::threshold_only: return "dvth alone";
    case AgeState::mobility_only: return "u0_ratio alone";
    }
    return "unknown";
}

double drain_voltage(Bias bias, double vdd, const SweepSettings& settings) {
    return bias == Bias::half_supply ? vdd / 2 : settings.linear_vds;
}

std::vector<Probe> fresh_probes(const std::vector<Geometry>& geometries) {
    std::vector<Probe> probes;
    for (const auto& geometry : geometries)
        for (Bias bias : {Bias::half_supply, Bias::linear}) probes.push_back({geometry, bias, AgeState::fresh, {}});
    return probes;
}

std::vector<Probe> proof_probes(const std::vector<Geometry>& geometries, const std::map<Geometry, double>& dvth,
                                double u0_ratio) {
    std::vector<Probe> probes;
    for (const auto& geometry : geometries) {
        auto found = dvth.find(geometry);
        if (found == dvth.end()) throw std::invalid_argument("proof probes: no dvth for " + geometry_label(geometry));
        for (Bias bias : {Bias::half_supply, Bias::linear}) {
            probes.push_back({geometry, bias, AgeState::threshold_only, {found->second, 1.0}});
            probes.push_back({geometry, bias, AgeState::mobility_only, {0.0, u0_ratio}});
        }
    }
    return probes;
}

std::vector<Probe> aged_probes(const std::vector<Geometry>& geometries,
                               const std::map<Geometry, AgedParameters>& parameters) {
    std::vector<Probe> probes;
    for (const auto& geometry : geometries) {
        auto found = parameters.find(geometry);
        if (found == parameters.end())
            throw std::invalid_argument("aged probes: no parameters for " + geometry_label(geometry));
        for (Bias bias : {Bias::half_supply, Bias::linear}) probes.push_back({geometry, bias, AgeState::aged, found->second});
    }
    return probes;
}

std::string probe_vector(std::size_t index) { return "i(vd" + std::to_string(index) + ")"; }

std::string idvg_deck(const std::string& template_text, const CornerConditions& conditions, const std::string& models,
                      const std::string& model_lines, const std::string& device, Polarity polarity,
                      const std::string& variant_text, const std::vector<Probe>& probes,
                      const SweepSettings& settings) {
    if (probes.empty()) throw std::invalid_argument("Id-Vg deck of " + device + ": no probe");
    if (!(settings.step > 0) || !(settings.linear_vds > 0))
        throw std::invalid_argument("Id-Vg deck of " + device + ": the sweep step and linear drain bias must be positive");
    const double sign = polarity == Polarity::nmos ? 1.0 : -1.0;
    const std::string gate = polarity == Polarity::nmos ? "g" : "gn";

    std::ostringstream devices, vectors;
    bool needs_variant = false;
    for (std::size_t index = 0; index < probes.size(); ++index) {
        const Probe& probe = probes[index];
        const std::string number = std::to_string(index);
        devices << "* " << number << ": " << geometry_label(probe.geometry) << " " << state_name(probe.state) << " at "
                << bias_name(probe.bias) << "\n";
        devices << "vd" << number << " d" << number << " 0 "
                << deck_number(sign * drain_voltage(probe.bias, conditions.vdd, settings)) << "\n";
        devices << "x" << number << " d" << number << " " << gate << " 0 0 ";
        if (probe.state == AgeState::fresh) {
            devices << device;
        } else {
            devices << aged_device_name(device);
            needs_variant = true;
        }
        devices << " w=" << deck_number(probe.geometry.w) << " l=" << deck_number(probe.geometry.l);
        if (probe.state != AgeState::fresh)
            devices << " dvth=" << deck_number(probe.parameters.dvth) << " u0_ratio=" << deck_number(probe.parameters.u0_ratio);
        devices << "\n";
        vectors << (index ? " " : "") << probe_vector(index);
    }
    if (needs_variant && variant_text.empty())
        throw std::invalid_argument("Id-Vg deck of " + device + ": aged probes without the aged variant");
    if (!needs_variant && !variant_text.empty())
        throw std::invalid_argument("Id-Vg deck of " + device + ": a variant text but no aged probe");

    return spice::expand_template(template_text, {{"SECTION", conditions.section},
                                                  {"MODELS", models},
                                                  {"MODEL_LINES", model_lines},
                                                  {"TEMPERATURE", deck_number(conditions.temperature)},
                                                  {"VARIANTS", variant_text},
                                                  {"DEVICES", devices.str()},
                                                  {"STOP", deck_number(conditions.vdd)},
                                                  {"STEP", deck_number(settings.step)},
                                                  {"VECTORS", vectors.str()}});
}

Sweep probe_sweep(const Table& table, std::size_t index, const std::string& what) {
    if (table.columns.empty()) throw IdvgError(what + ": empty table");
    Sweep sweep;
    const std::vector<double>& gate = table.columns.front();
    const std::vector<double>& current = table.column(probe_vector(index));
    for (std::size_t row = 0; row < gate.size(); ++row) {
        sweep.gate.push_back(std::fabs(gate[row]));
        sweep.current.push_back(std::fabs(current[row]));
    }
    check_sweep(sweep, what);
    return sweep;
}

double constant_current_threshold(const Sweep& sweep, const Geometry& geometry, const AgeingLimits& limits,
                                  const std::string& what) {
    if (!(geometry.w > 0) || !(geometry.l > 0)) throw IdvgError(what + ": geometry " + geometry_label(geometry));
    return threshold_at_current(sweep, limits.vth_current_per_square * geometry.w / geometry.l, what);
}

double signed_threshold(Polarity polarity, double magnitude) {
    return polarity == Polarity::nmos ? magnitude : -magnitude;
}

}  // namespace probecap::ageing
