// Aged cell netlists
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "ageing/scenario.h"

namespace probecap::ageing {

struct DeviceCall {
    std::string instance;   // X0
    std::string device;     // sky130_fd_pr__nfet_01v8
    double w = 0;           // um, as written under .option scale=1e-6
    double l = 0;           // um
    double m = 1;
    std::vector<std::string> nodes;  // drain, gate, source and body of a kit device
};

// Every X statement of the subcircuit that calls a sky130_fd_pr__ device. Throws VariantError
// when a call's w or l is missing or not a positive number.
std::vector<DeviceCall> device_calls(const std::string& subckt_text);

struct AgedParameters {
    double dvth = 0;        // V, added to the kit's delvto
    double u0_ratio = 1;
};

// Parameters an aged device gets from its polarity's shift in the scenario and its own fresh
// |Vth|, with the |Vth| rise and the mobility change both scaled.
AgedParameters aged_parameters(const Scenario& scenario, Polarity polarity, double fresh_threshold,
                               double scale = 1.0);

// The subcircuit with each device call renamed to its aged variant and given its own dvth and
// u0_ratio. Every other line is kept as it is.
std::string age_subcircuit(const std::string& subckt_text,
                           const std::function<AgedParameters(const DeviceCall&)>& parameters);

}  // namespace probecap::ageing
