// Id-Vg decks and figures
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "ageing/aged_netlist.h"
#include "ageing/idvg_fit.h"
#include "ageing/polarity.h"
#include "ageing/scenario.h"
#include "kit/corner.h"

namespace probecap::ageing {

// Drawn size in micrometres, as written under .option scale=1e-6
struct Geometry {
    double w = 0;
    double l = 0;
};
bool operator<(const Geometry& left, const Geometry& right);  // on values rounded to 1e-6 um
bool operator==(const Geometry& left, const Geometry& right);
std::string geometry_label(const Geometry& geometry);          // "0.65/0.15"

// Instances (the sum of m) of every device geometry
using DeviceUsage = std::map<std::string, std::map<Geometry, double>>;
void add_usage(DeviceUsage& usage, const std::vector<DeviceCall>& calls);

// Geometry drawn in the report: the one with the most instances, then the wider, then the shorter.
Geometry reference_geometry(const std::map<Geometry, double>& geometries);

// Supply, temperature and model section of one corner, shared by every library at it
struct CornerConditions {
    std::string corner;
    std::string section;
    double vdd = 0;
    double temperature = 0;
};
// Throws when the records of the libraries at one corner disagree, or there are none.
CornerConditions corner_conditions(const std::string& corner, const std::vector<kit::CornerRecord>& records);

enum class Bias { half_supply, linear };
enum class AgeState { fresh, aged, threshold_only, mobility_only };
std::string bias_name(Bias bias);
std::string state_name(AgeState state);

struct Probe {
    Geometry geometry;
    Bias bias = Bias::half_supply;
    AgeState state = AgeState::fresh;
    AgedParameters parameters;  // ignored when fresh
};

struct SweepSettings {
    double step = 0;        // V
    double linear_vds = 0;  // V
};

// |Vds| of a bias at a supply
double drain_voltage(Bias bias, double vdd, const SweepSettings& settings);


// Both biases of every geometry. The proof probes age each geometry by its dvth alone and by
// u0_ratio alone; the aged probes carry a scenario's dvth and u0_ratio together.
std::vector<Probe> fresh_probes(const std::vector<Geometry>& geometries);
std::vector<Probe> proof_probes(const std::vector<Geometry>& geometries, const std::map<Geometry, double>& dvth,
                                double u0_ratio);
std::vector<Probe> aged_probes(const std::vector<Geometry>& geometries,
                               const std::map<Geometry, AgedParameters>& parameters);

// Deck body of one device's probes at one corner. A fresh probe calls the kit device and
// an aged one its variant, whose text goes in variant_text.
std::string idvg_deck(const std::string& template_text, const CornerConditions& conditions, const std::string& models,
                      const std::string& model_lines, const std::string& device, Polarity polarity,
                      const std::string& variant_text, const std::vector<Probe>& probes,
                      const SweepSettings& settings);
std::string probe_vector(std::size_t index);  // i(vd3)

// |Id| against |Vgs| of one probe from the deck's output table
Sweep probe_sweep(const Table& table, std::size_t index, const std::string& what);

// |Vth| by the constant-current method, at limits.vth_current_per_square x W/L
double constant_current_threshold(const Sweep& sweep, const Geometry& geometry, const AgeingLimits& limits,
                                  const std::string& what);

// Signed threshold from |Vth|: negative for a PMOS
double signed_threshold(Polarity polarity, double magnitude);

}  // namespace probecap::ageing
