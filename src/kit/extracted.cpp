// Extracted cell netlists
#include "kit/extracted.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "ageing/aged_netlist.h"
#include "ageing/variant.h"
#include "spice/value.h"
#include "util/text.h"

namespace probecap::kit {

namespace {

const std::string device_prefix = "sky130_fd_pr__";

struct SizeGroup {
    std::string model;
    double w = 0;
    double l = 0;
    long count = 0;
};

// Calls counted m times; m must be a whole number
long count_of(const ageing::DeviceCall& call) {
    const double rounded = std::round(call.m);
    if (rounded < 1 || std::fabs(call.m - rounded) > 1e-9)
        throw std::runtime_error("device call " + call.instance + ": m=" + text::number(call.m, 6) +
                                 " is not a whole number of devices");
    return static_cast<long>(rounded);
}

// Group the calls of one netlist by exact model and size
std::vector<SizeGroup> size_groups(const std::string& subckt_text) {
    std::map<std::tuple<std::string, double, double>, long> counts;
    for (const auto& call : ageing::device_calls(subckt_text))
        counts[{call.device, call.w, call.l}] += count_of(call);

    std::vector<SizeGroup> groups;
    for (const auto& [key, count] : counts)
        groups.push_back({std::get<0>(key), std::get<1>(key), std::get<2>(key), count});
    return groups;
}

double deviation(double plain, double extracted) { return std::fabs(extracted - plain) / plain; }

std::string join(const std::vector<std::string>& words) {
    std::string text;
    for (const auto& word : words) text += (text.empty() ? "" : " ") + word;
    return text;
}

}  // namespace

std::vector<DeviceDifference> compare_devices(const std::string& plain_subckt, const std::string& extracted_subckt,
                                              double tolerance) {
    const std::vector<SizeGroup> plain = size_groups(plain_subckt);
    const std::vector<SizeGroup> extracted = size_groups(extracted_subckt);

    // Give each extracted size to the nearest plain size of its model within the tolerance
    std::vector<long> matched(plain.size(), 0);
    std::vector<DeviceDifference> differences;
    for (const auto& group : extracted) {
        std::size_t best = plain.size();
        double best_deviation = std::numeric_limits<double>::infinity();
        for (std::size_t i = 0; i < plain.size(); ++i) {
            if (plain[i].model != group.model) continue;
            const double worst = std::max(deviation(plain[i].w, group.w), deviation(plain[i].l, group.l));
            // the small margin keeps a size exactly at the tolerance inside it
            if (worst > tolerance * (1 + 1e-9) || worst >= best_deviation) continue;
            best = i;
            best_deviation = worst;
        }
        if (best == plain.size())
            differences.push_back({group.model, group.w, group.l, 0, group.count});
        else
            matched[best] += group.count;
    }

    // Compare the counts of every plain size
    for (std::size_t i = 0; i < plain.size(); ++i)
        if (matched[i] != plain[i].count)
            differences.push_back({plain[i].model, plain[i].w, plain[i].l, plain[i].count, matched[i]});

    std::sort(differences.begin(), differences.end(), [](const DeviceDifference& a, const DeviceDifference& b) {
        return std::tie(a.model, a.w, a.l) < std::tie(b.model, b.w, b.l);
    });
    return differences;
}

std::string difference_text(const DeviceDifference& difference) {
    return difference.model + " W/L " + text::number(difference.w, 6) + "/" + text::number(difference.l, 6) +
           " um: " + std::to_string(difference.plain) + " in the plain netlist, " +
           std::to_string(difference.extracted) + " extracted";
}

ExtractedContents extracted_contents(const std::string& subckt_text) {
    ExtractedContents contents;
    for (const auto& call : ageing::device_calls(subckt_text)) contents.devices += count_of(call);

    // Check every other element
    const auto lines = ageing::statement::split_lines(subckt_text);
    for (const auto& statement : ageing::statement::statements_of(lines)) {
        const auto words = ageing::statement::words_of(lines, statement);
        const std::string first = text::lower(words.front().text);
        if (first == ".subckt" || first == ".ends") continue;

        if (first[0] == 'x') {
            const std::string& target = words[ageing::statement::target_word(words)].text;
            if (text::lower(target).rfind(device_prefix, 0) != 0)
                throw std::runtime_error("extracted element " + words.front().text + " calls " + target +
                                         ", which is not a kit device");
            continue;
        }

        if (first[0] == 'c') {
            const auto value = words.size() == 4 ? spice::parse_spice_value(words[3].text) : std::nullopt;
            if (!value || !std::isfinite(*value) || *value < 0)
                throw std::runtime_error("extracted capacitor " + words.front().text +
                                         " is not 'name node node value' with a value of at least zero");
            ++contents.capacitors;
            contents.capacitance_ff += *value * 1e15;
            continue;
        }

        throw std::runtime_error("extracted element " + words.front().text +
                                 " is neither a kit device call nor a capacitor");
    }
    return contents;
}

std::vector<std::string> compare_extracted(const Subcircuit& plain, const Subcircuit& extracted, double tolerance) {
    std::vector<std::string> errors;
    const std::string cell = plain.name;
    if (extracted.name != plain.name)
        errors.push_back(cell + ": the extracted subcircuit is named " + extracted.name);

    // Decks connect a cell by position, so the order must match as well
    if (extracted.ports != plain.ports)
        errors.push_back(cell + ": extracted ports (" + join(extracted.ports) + ") differ from the plain netlist's (" +
                         join(plain.ports) + ")");

    for (const auto& difference : compare_devices(plain.text, extracted.text, tolerance))
        errors.push_back(cell + ": " + difference_text(difference));
    return errors;
}

std::string canonical_capacitors(const std::string& subckt_text) {
    std::vector<std::string> kept;
    std::vector<std::tuple<std::string, std::string, std::string>> capacitors;  // nodes in order, value
    std::istringstream lines(subckt_text);
    for (std::string line; std::getline(lines, line);) {
        const std::vector<std::string> words = text::words(line);
        if (words.empty() || (words[0][0] != 'C' && words[0][0] != 'c')) {
            kept.push_back(line);
            continue;
        }
        if (words.size() != 4) throw std::runtime_error("extracted capacitor line '" + line + "' is not 'name node node value'");
        capacitors.emplace_back(std::min(words[1], words[2]), std::max(words[1], words[2]), words[3]);
    }
    std::sort(capacitors.begin(), capacitors.end());

    // place them ahead of the closing .ends
    std::size_t ends = kept.size();
    while (ends > 0 && text::trim(kept[ends - 1]).empty()) --ends;
    if (ends == 0 || text::lower(text::words(kept[ends - 1]).front()) != ".ends")
        throw std::runtime_error("extracted subcircuit does not end with .ends");
    std::string out;
    for (std::size_t index = 0; index + 1 < ends; ++index) out += kept[index] + "\n";
    for (std::size_t index = 0; index < capacitors.size(); ++index) {
        const auto& [first, second, value] = capacitors[index];
        out += "C" + std::to_string(index) + " " + first + " " + second + " " + value + "\n";
    }
    for (std::size_t index = ends - 1; index < kept.size(); ++index) out += kept[index] + "\n";
    return out;
}

std::string extracted_netlist_text(const std::string& comment, const Subcircuit& extracted) {
    if (comment.find('\n') != std::string::npos) throw std::invalid_argument("extracted netlist comment spans lines");
    return "* " + comment + "\n" + extracted.text;
}

}  // namespace probecap::kit
