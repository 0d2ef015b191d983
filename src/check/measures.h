// ngspice measures of the direct check
#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/conditions.h"
#include "check/deck.h"

namespace probecap::check {

struct EdgeValues {
    double rise = 0;  // fF
    double fall = 0;
};

// Value of one "name = value" line of an ngspice log; throws when the line is absent,
// repeated or garbled.
double measure_value(const std::string& log, const std::string& name);

// Rise and fall capacitance of each condition of a deck, from its log
std::vector<EdgeValues> direct_values(const std::string& log, const DirectDeck& deck);

// Largest rise and largest fall of each pin over its conditions
std::map<std::string, EdgeValues> largest_per_pin(const std::vector<Condition>& conditions,
                                                  const std::vector<EdgeValues>& values);

// A probed output passes within this fraction of VDD of its expected rail
constexpr double state_tolerance = 0.1;

struct StateReading {
    std::string condition;  // label
    std::string edge;       // rise or fall
    std::string output;
    double measured = 0;    // V
    double expected = 0;    // V, the rail
    double limit = 0;       // V, largest distance from the rail that passes
    bool pass = false;
};

// Every probed output of a deck from its log; throws when a level is missing from the log
std::vector<StateReading> stored_states(const std::string& log, const DirectDeck& deck);

}  // namespace probecap::check
