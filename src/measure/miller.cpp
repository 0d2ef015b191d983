// Written cases and the Miller part
#include "measure/miller.h"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace probecap::measure {

std::map<std::string, WrittenPick> written_picks(const std::vector<BenchCase>& cases,
                                                 const std::vector<EdgeValues>& values,
                                                 const std::vector<std::string>& measured_pins) {
    if (cases.size() != values.size())
        throw std::invalid_argument("written picks: " + std::to_string(cases.size()) + " cases but " +
                                    std::to_string(values.size()) + " values");

    std::map<std::string, WrittenPick> picks;
    for (std::size_t index = 0; index < cases.size(); ++index) {
        if (!cases[index].written) continue;
        const EdgeValues& value = values[index];
        if (!std::isfinite(value.rise) || !std::isfinite(value.fall))
            throw std::runtime_error("case '" + cases[index].label + "' has a non-finite capacitance");

        const auto [entry, first] = picks.emplace(cases[index].pin, WrittenPick{index, index});
        if (first) continue;
        if (value.rise > values[entry->second.rise].rise) entry->second.rise = index;
        if (value.fall > values[entry->second.fall].fall) entry->second.fall = index;
    }

    for (const auto& pin : measured_pins)
        if (!picks.count(pin)) throw std::runtime_error("pin " + pin + " has no written case");
    return picks;
}

std::string side_vector(const BenchCase& bench_case, const std::vector<std::string>& pin_order) {
    std::string text;
    for (const auto& pin : pin_order) {
        const auto level = bench_case.side.find(pin);
        const auto wave = bench_case.side_waves.find(pin);
        if (level != bench_case.side.end())
            text += (text.empty() ? "" : " ") + pin + "=" + (level->second ? "1" : "0");
        else if (wave != bench_case.side_waves.end())
            text += (text.empty() ? "" : " ") + pin + "=" + wave->second;
    }
    return text;
}

std::size_t side_distance(const BenchCase& first, const BenchCase& second) {
    if (first.side.size() != second.side.size() || !first.side_waves.empty() || !second.side_waves.empty())
        throw std::invalid_argument("side distance: cases '" + first.label + "' and '" + second.label +
                                    "' do not tie the same side inputs");
    std::size_t distance = 0;
    for (const auto& [pin, level] : first.side) {
        const auto other = second.side.find(pin);
        if (other == second.side.end())
            throw std::invalid_argument("side distance: case '" + second.label + "' does not tie " + pin);
        distance += other->second != level ? 1 : 0;
    }
    return distance;
}

std::map<std::string, std::optional<PinMiller>> miller_parts(const std::vector<BenchCase>& cases,
                                                             const std::vector<EdgeValues>& values,
                                                             const std::map<std::string, WrittenPick>& picks,
                                                             const std::vector<std::string>& pin_order) {
    if (cases.size() != values.size())
        throw std::invalid_argument("miller parts: " + std::to_string(cases.size()) + " cases but " +
                                    std::to_string(values.size()) + " values");

    std::map<std::string, std::optional<PinMiller>> parts;
    for (const auto& [pin, pick] : picks) {
        if (pick.rise >= cases.size() || pick.fall >= cases.size() || cases[pick.rise].pin != pin ||
            cases[pick.fall].pin != pin)
            throw std::invalid_argument("miller parts: the pick of pin " + pin + " is not one of its cases");

        // Compare each edge's written case with its nearest holding vectors.
        const auto edge_part = [&](std::size_t written, bool rising) -> std::optional<EdgeMiller> {
            std::optional<EdgeMiller> part;
            std::size_t nearest = std::numeric_limits<std::size_t>::max();
            for (std::size_t index = 0; index < cases.size(); ++index) {
                if (cases[index].pin != pin || cases[index].mode != CaseMode::held) continue;
                const std::size_t distance = side_distance(cases[written], cases[index]);
                const double written_value = rising ? values[written].rise : values[written].fall;
                const double held_value = rising ? values[index].rise : values[index].fall;
                const double value = written_value - held_value;
                const std::string held = side_vector(cases[index], pin_order);
                if (distance < nearest) {
                    nearest = distance;
                    part = EdgeMiller{side_vector(cases[written], pin_order), distance, value, held, value, held};
                } else if (distance == nearest && value < part->least) {
                    part->least = value;
                    part->least_held = held;
                } else if (distance == nearest && value > part->greatest) {
                    part->greatest = value;
                    part->greatest_held = held;
                }
            }
            return part;
        };

        const auto rise = edge_part(pick.rise, true);
        const auto fall = edge_part(pick.fall, false);
        if (rise && fall) parts[pin] = PinMiller{*rise, *fall};
        else parts[pin] = std::nullopt;
    }
    return parts;
}

}  // namespace probecap::measure
