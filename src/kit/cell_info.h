// Pin directions, functions and states of kit cells
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "kit/liberty_reader.h"

namespace probecap::kit {

struct KitPgPin {
    std::string name;
    std::string pg_type;
    std::string voltage_name;
};

struct KitPin {
    std::string name;
    std::string direction;           // input, output, inout
    std::string function;            // empty when none
    std::string three_state;         // empty when none
    bool clock = false;
    std::string related_power_pin;
    std::string related_ground_pin;
    // kit's shipped values in capacitive_load_unit, kept only for comparison
    std::optional<double> kit_capacitance;
    std::optional<double> kit_rise_capacitance;
    std::optional<double> kit_fall_capacitance;

    // ProbeCap measures inputs and three-state outputs
    bool measured() const { return direction == "input" || !three_state.empty(); }
};

// ff or latch group, copied attribute by attribute
struct KitStateGroup {
    std::string type;                // ff, latch
    std::vector<std::string> names;  // IQ, IQN
    std::vector<std::pair<std::string, std::string>> attributes;
};

struct KitCell {
    std::string name;                // full kit name
    double area = 0;                 // um2, from the LEF
    std::vector<KitPgPin> pg_pins;
    std::vector<KitPin> pins;        // in Liberty order
    std::vector<KitStateGroup> state_groups;

    const KitPin& pin(const std::string& pin_name) const;  // throws when absent
    std::vector<std::string> input_pins() const;
    std::vector<std::string> output_pins() const;
    std::vector<std::string> measured_pins() const;
};

// Cell group of the kit Liberty, pins in file order; area is left at zero.
KitCell read_kit_cell(const LibertyGroup& library, const std::string& cell_name);

nlohmann::json to_json(const KitCell& cell);
KitCell kit_cell_from_json(const nlohmann::json& json);

}  // namespace probecap::kit
