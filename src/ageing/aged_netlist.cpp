// Aged cell netlists
#include "ageing/aged_netlist.h"

#include <map>
#include <stdexcept>
#include <optional>

#include "ageing/variant.h"
#include "spice/value.h"
#include "util/text.h"

namespace probecap::ageing {

namespace {

using statement::Word;

const std::string device_prefix = "sky130_fd_pr__";

// Parameters after the called subcircuit, with spaces around '=' allowed
std::map<std::string, std::string> parameters_after(const std::vector<Word>& words, std::size_t target,
                                                    const std::string& instance) {
    std::string joined;
    for (std::size_t i = target + 1; i < words.size(); ++i) {
        if (text::lower(words[i].text) == "params:") continue;
        joined += (joined.empty() ? "" : " ") + words[i].text;
    }

    // Close up the spaces around each equals sign
    std::string packed;
    for (std::size_t i = 0; i < joined.size(); ++i) {
        if (joined[i] == ' ' && ((i + 1 < joined.size() && joined[i + 1] == '=') || (!packed.empty() && packed.back() == '=')))
            continue;
        packed += joined[i];
    }

    std::map<std::string, std::string> parameters;
    for (const auto& word : text::words(packed)) {
        const std::size_t equals = word.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == word.size())
            throw VariantError("device call " + instance + ": parameter '" + word + "' is not name=value");
        const std::string name = text::lower(word.substr(0, equals));
        if (!parameters.emplace(name, word.substr(equals + 1)).second)
            throw VariantError("device call " + instance + ": parameter " + name + " is given twice");
    }
    return parameters;
}

double size_of(const std::map<std::string, std::string>& parameters, const std::string& name,
               const std::string& instance, std::optional<double> fallback) {
    const auto found = parameters.find(name);
    if (found == parameters.end()) {
        if (fallback) return *fallback;
        throw VariantError("device call " + instance + ": no " + name + "=");
    }
    const auto value = spice::parse_spice_value(found->second);
    if (!value || *value <= 0)
        throw VariantError("device call " + instance + ": " + name + "=" + found->second + " is not a positive number");
    return *value;
}

struct Call {
    DeviceCall call;
    std::vector<Word> words;
    std::size_t target = 0;
    bool aged_already = false;
};

// A device call of one statement, if it is one
std::optional<Call> call_of(const std::vector<std::string>& lines, const statement::Lines& current) {
    Call found;
    found.words = statement::words_of(lines, current);
    const std::string& instance = found.words.front().text;
    if (instance[0] != 'x' && instance[0] != 'X') return std::nullopt;

    try {
        found.target = statement::target_word(found.words);
    } catch (const VariantError& error) {
        throw VariantError("device call " + instance + ": " + error.what());
    }
    const std::string& device = found.words[found.target].text;
    if (text::lower(device).rfind(device_prefix, 0) != 0) return std::nullopt;

    // Read the geometry
    const auto parameters = parameters_after(found.words, found.target, instance);
    found.call.instance = instance;
    found.call.device = device;
    for (std::size_t i = 1; i < found.target; ++i) found.call.nodes.push_back(found.words[i].text);
    found.call.w = size_of(parameters, "w", instance, std::nullopt);
    found.call.l = size_of(parameters, "l", instance, std::nullopt);
    found.call.m = size_of(parameters, "m", instance, 1.0);
    found.aged_already = parameters.count("dvth") > 0 || parameters.count("u0_ratio") > 0;
    return found;
}

}  // namespace

AgedParameters aged_parameters(const Scenario& scenario, Polarity polarity, double fresh_threshold,
                               double scale) {
    if (!(scale > 0)) throw std::invalid_argument("aged parameters: scale must be positive");
    const PolarityShift& shift = scenario.of(polarity);
    AgedParameters parameters;
    parameters.dvth = device_dvth(polarity, shift.vth_rise(fresh_threshold) * scale);
    parameters.u0_ratio = 1 + shift.mobility_rel * scale;
    return parameters;
}

std::vector<DeviceCall> device_calls(const std::string& subckt_text) {
    const auto lines = statement::split_lines(subckt_text);
    std::vector<DeviceCall> calls;
    for (const auto& current : statement::statements_of(lines)) {
        if (auto found = call_of(lines, current)) calls.push_back(found->call);
    }
    return calls;
}

std::string age_subcircuit(const std::string& subckt_text,
                           const std::function<AgedParameters(const DeviceCall&)>& parameters) {
    auto lines = statement::split_lines(subckt_text);
    for (const auto& current : statement::statements_of(lines)) {
        const auto found = call_of(lines, current);
        if (!found) continue;
        if (found->aged_already)
            throw VariantError("device call " + found->call.instance + " already carries dvth or u0_ratio");
        const AgedParameters aged = parameters(found->call);

        // Append the parameters first, so the device's column stays valid
        const Word& last = found->words.back();
        lines[last.line].replace(last.offset + last.text.size(), std::string::npos,
                                 " dvth=" + text::number(aged.dvth, 12) + " u0_ratio=" + text::number(aged.u0_ratio, 12));

        const Word& device = found->words[found->target];
        lines[device.line].replace(device.offset, device.text.size(), aged_device_name(device.text));
    }
    return statement::join_lines(lines);
}

}  // namespace probecap::ageing
