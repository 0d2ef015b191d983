// ngspice measures of the direct check
#include "check/measures.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "check/common.h"
#include "util/text.h"

namespace probecap::check {

double measure_value(const std::string& log, const std::string& name) {
    std::istringstream lines(log);
    std::string line;
    std::string found;
    int count = 0;
    while (std::getline(lines, line)) {
        const std::vector<std::string> words = text::words(line);
        if (words.size() < 3 || text::lower(words[0]) != text::lower(name) || words[1] != "=") continue;
        found = words[2];
        ++count;
    }
    if (count == 0) throw CheckError("the ngspice log has no measure " + name);
    if (count > 1) throw CheckError("the ngspice log has " + std::to_string(count) + " lines for measure " + name);

    const auto value = parse_number(found);
    if (!value) throw CheckError("measure " + name + " has a garbled value '" + found + "'");
    return *value;
}

std::vector<EdgeValues> direct_values(const std::string& log, const DirectDeck& deck) {
    std::vector<EdgeValues> values(deck.conditions.size());
    std::vector<int> edges_found(deck.conditions.size(), 0);
    for (std::size_t index = 0; index < deck.instances.size(); ++index) {
        const Instance& instance = deck.instances[index];
        for (const bool rising : {true, false}) {
            if (!(rising ? instance.rise : instance.fall)) continue;
            const std::string edge = rising ? "rise" : "fall";
            const double start = measure_value(log, measure_name(index, edge, "t1"));
            const double end = measure_value(log, measure_name(index, edge, "t2"));
            const double charge = measure_value(log, measure_name(index, edge, "q"));
            if (!(start < end))
                throw CheckError("measure window of " + measure_name(index, edge, "q") + " runs from " +
                                 text::number(start, 12) + " s to " + text::number(end, 12) + " s");

            // Negate i(vsource) on the rising edge, where the source drives current into the pin
            const Levels& levels = rising ? deck.rise_levels : deck.fall_levels;
            const double capacitance = (rising ? -charge : charge) / (levels.upper - levels.lower);
            (rising ? values[instance.condition].rise : values[instance.condition].fall) = capacitance * 1e15;
            edges_found[instance.condition] += rising ? 1 : 2;
        }
    }

    // Every condition must have had exactly one rise and one fall
    for (std::size_t condition = 0; condition < deck.conditions.size(); ++condition)
        if (edges_found[condition] != 3)
            throw CheckError("the deck does not measure each edge of " + deck.conditions[condition].label() + " once");
    return values;
}

std::map<std::string, EdgeValues> largest_per_pin(const std::vector<Condition>& conditions,
                                                  const std::vector<EdgeValues>& values) {
    if (conditions.size() != values.size())
        throw CheckError(std::to_string(conditions.size()) + " conditions but " + std::to_string(values.size()) +
                         " direct values");

    std::map<std::string, EdgeValues> largest;
    for (std::size_t index = 0; index < conditions.size(); ++index) {
        const auto [entry, fresh] = largest.emplace(conditions[index].pin, values[index]);
        if (fresh) continue;
        entry->second.rise = std::max(entry->second.rise, values[index].rise);
        entry->second.fall = std::max(entry->second.fall, values[index].fall);
    }
    return largest;
}

std::vector<StateReading> stored_states(const std::string& log, const DirectDeck& deck) {
    std::vector<StateReading> readings;
    for (const Probe& probe : deck.probes) {
        StateReading reading;
        reading.condition = deck.conditions.at(deck.instances.at(probe.instance).condition).label();
        reading.edge = probe.rising ? "rise" : "fall";
        reading.output = probe.output;
        reading.measured = measure_value(log, measure_name(probe.instance, reading.edge, "level"));
        reading.expected = probe.high ? deck.supply : 0;
        reading.limit = state_tolerance * deck.supply;
        reading.pass = std::fabs(reading.measured - reading.expected) <= reading.limit;
        readings.push_back(reading);
    }
    return readings;
}

}  // namespace probecap::check
