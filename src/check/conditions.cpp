// Conditions of the direct check
#include "check/conditions.h"

#include <algorithm>
#include <optional>
#include <set>

#include <toml++/toml.hpp>

#include "app/commands.h"
#include "check/common.h"

namespace probecap::check {

namespace {

// 0 or 1 as a level; nothing on any other value
std::optional<bool> level_of(const toml::node& node) {
    const auto* level = node.as_integer();
    if (!level || (level->get() != 0 && level->get() != 1)) return std::nullopt;
    return level->get() == 1;
}

StoredLevel stored_level(const std::string& where, const std::string& output, const toml::table& table) {
    const auto rise = table.get("rise") ? level_of(*table.get("rise")) : std::nullopt;
    const auto fall = table.get("fall") ? level_of(*table.get("fall")) : std::nullopt;
    if (!rise || !fall || table.size() != 2)
        throw CheckError(where + ": " + output + " must be given as { rise = 0 or 1, fall = 0 or 1 }");
    return {*rise, *fall};
}

// Read the list of one pin, where every input other than the pin must be given
std::vector<Condition> parse_pin_list(const std::string& where, const std::string& pin, const toml::node& node,
                                      const std::vector<std::string>& inputs) {
    const toml::array* list = node.as_array();
    if (!list || list->empty()) throw CheckError(where + " pin " + pin + " has no list of conditions");
    const bool is_input = std::binary_search(inputs.begin(), inputs.end(), pin);

    std::vector<Condition> conditions;
    std::set<std::string> seen;
    for (const auto& item : *list) {
        const toml::table* assignment = item.as_table();
        if (!assignment) throw CheckError(where + " pin " + pin + ": a condition is not a table");

        // Sort each key into a side level, a side waveform or a stored output level
        Condition condition;
        condition.pin = pin;
        for (const auto& [key, value] : *assignment) {
            const std::string name(key.str());
            const bool input = std::binary_search(inputs.begin(), inputs.end(), name);
            if (const toml::table* levels = value.as_table()) {
                if (input || name == pin)
                    throw CheckError(where + " pin " + pin + ": " + name + " is not an output to probe");
                condition.outputs[name] = stored_level(where + " pin " + pin, name, *levels);
                continue;
            }
            if (name == pin || !input)
                throw CheckError(where + " pin " + pin + ": " + name + " is not another input of the cell");

            const auto level = level_of(value);
            const auto* wave = value.as_string();
            if (level)
                condition.side[name] = *level;
            else if (wave && wave->get() == "release")
                condition.waves[name] = SideWave::release;
            else if (wave && wave->get() == "pulse")
                condition.waves[name] = SideWave::pulse;
            else
                throw CheckError(where + " pin " + pin + ": " + name + " must be 0, 1, \"release\" or \"pulse\"");
        }

        const std::size_t given = condition.side.size() + condition.waves.size();
        if (given + (is_input ? 1 : 0) != inputs.size())
            throw CheckError(where + " pin " + pin + ": condition {" + condition.label() +
                             "} does not give every other input");
        if (!condition.waves.empty() && condition.outputs.empty())
            throw CheckError(where + " pin " + pin + ": condition {" + condition.label() +
                             "} has a side waveform but gives no stored output level");
        if (!seen.insert(condition.label()).second)
            throw CheckError(where + " pin " + pin + ": condition {" + condition.label() + "} is repeated");
        conditions.push_back(condition);
    }
    return conditions;
}

}  // namespace

std::string Condition::label() const {
    std::map<std::string, std::string> levels;
    for (const auto& [name, high] : side) levels[name] = high ? "1" : "0";
    for (const auto& [name, wave] : waves) levels[name] = wave == SideWave::release ? "release" : "pulse";

    std::string text = pin;
    for (const auto& [name, level] : levels) text += " " + name + "=" + level;
    return text;
}

std::map<std::string, CellConditions> parse_conditions(const std::string& text, const std::string& source) {
    toml::table root;
    try {
        root = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        throw CheckError(source + ": " + std::string(error.description()));
    }

    std::map<std::string, CellConditions> cells;
    for (const auto& [cell_key, cell_node] : root) {
        const std::string cell(cell_key.str());
        const std::string where = source + ": cell " + cell;
        const toml::table* pins = cell_node.as_table();
        if (!pins || pins->empty()) throw CheckError(where + " is not a table of input pins");

        // Split the inputs from the three-state outputs
        CellConditions entry;
        const toml::table* outputs = nullptr;
        for (const auto& [pin_key, pin_node] : *pins) {
            if (pin_key.str() != "three_state") {
                entry.inputs.emplace_back(pin_key.str());
                continue;
            }
            outputs = pin_node.as_table();
            if (!outputs || outputs->empty())
                throw CheckError(where + ": three_state is not a table of output pins");
            for (const auto& [output_key, output_node] : *outputs) entry.three_state.emplace_back(output_key.str());
        }
        std::sort(entry.inputs.begin(), entry.inputs.end());
        std::sort(entry.three_state.begin(), entry.three_state.end());
        if (entry.inputs.empty()) throw CheckError(where + " has no input pin");
        for (const auto& output : entry.three_state)
            if (std::binary_search(entry.inputs.begin(), entry.inputs.end(), output))
                throw CheckError(where + ": " + output + " is both an input and a three-state output");

        // Read the inputs, then the outputs
        for (const auto& [pin_key, pin_node] : *pins) {
            if (pin_key.str() == "three_state") continue;
            const auto list = parse_pin_list(where, std::string(pin_key.str()), pin_node, entry.inputs);
            entry.conditions.insert(entry.conditions.end(), list.begin(), list.end());
        }
        if (outputs) {
            for (const auto& [output_key, output_node] : *outputs) {
                const auto list = parse_pin_list(where, std::string(output_key.str()), output_node, entry.inputs);
                entry.conditions.insert(entry.conditions.end(), list.begin(), list.end());
            }
        }
        cells[cell] = entry;
    }
    if (cells.empty()) throw CheckError(source + " holds no cell");
    return cells;
}

std::map<std::string, CellConditions> read_conditions(const std::filesystem::path& path) {
    return parse_conditions(app::read_file(path), path.string());
}

}  // namespace probecap::check
