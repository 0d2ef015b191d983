// Cases of cells with enable or storage states
#include "measure/states.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace probecap::measure {

const std::vector<std::string>& side_waveform_names() {
    static const std::vector<std::string> names = {"release", "pulse"};
    return names;
}

StateTable read_state_table(const std::filesystem::path& path) {
    toml::table root;
    try {
        root = toml::parse_file(path.string());
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path.string() + ": " + std::string(error.description()));
    }

    StateTable table;
    const toml::array* cells = root["cell"].as_array();
    if (!cells) throw std::runtime_error(path.string() + ": no [[cell]]");
    for (const auto& cell_node : *cells) {
        const toml::table* cell = cell_node.as_table();
        auto name = cell ? (*cell)["name"].value<std::string>() : std::nullopt;
        if (!name) throw std::runtime_error(path.string() + ": a [[cell]] has no name");
        const std::string where = path.string() + ", cell " + *name;
        if (table.count(*name)) throw std::runtime_error(where + ": listed twice");
        for (const auto& [key, value] : *cell)
            if (key != "name" && key != "case") throw std::runtime_error(where + ": unknown key " + std::string(key.str()));

        const toml::array* cases = (*cell)["case"].as_array();
        if (!cases || cases->empty()) throw std::runtime_error(where + ": no [[cell.case]]");
        auto& out = table[*name];
        for (const auto& case_node : *cases) {
            const toml::table* entry = case_node.as_table();
            if (!entry) throw std::runtime_error(where + ": a case is not a table");
            for (const auto& [key, value] : *entry)
                if (key != "pin" && key != "side" && key != "written" && key != "label" &&
                    key != "expect_rise" && key != "expect_fall")
                    throw std::runtime_error(where + ": unknown case key " + std::string(key.str()));

            BenchCase bench_case;
            bench_case.mode = CaseMode::state;
            auto pin = (*entry)["pin"].value<std::string>();
            auto written = (*entry)["written"].value<bool>();
            auto label = (*entry)["label"].value<std::string>();
            const toml::table* side = (*entry)["side"].as_table();
            if (!pin || !written || !label || !side)
                throw std::runtime_error(where + ": a case needs pin, side, written and label");
            bench_case.pin = *pin;
            bench_case.written = *written;
            bench_case.label = *label;

            // tied levels and named waveforms
            for (const auto& [side_pin, value] : *side) {
                const std::string side_name(side_pin.str());
                if (auto level = value.value_exact<int64_t>()) {
                    if (*level != 0 && *level != 1)
                        throw std::runtime_error(where + ": " + side_name + " must be 0, 1 or a waveform name");
                    bench_case.side[side_name] = *level == 1;
                } else if (auto wave = value.value<std::string>()) {
                    const auto& names = side_waveform_names();
                    if (std::find(names.begin(), names.end(), *wave) == names.end())
                        throw std::runtime_error(where + ": unknown waveform " + *wave + " on " + side_name);
                    bench_case.side_waves[side_name] = *wave;
                } else {
                    throw std::runtime_error(where + ": " + side_name + " must be 0, 1 or a waveform name");
                }
            }
            // output levels that the case relies on
            for (const auto& [key, target] : {std::pair{"expect_rise", &bench_case.expect_at_rise},
                                              std::pair{"expect_fall", &bench_case.expect_at_fall}}) {
                const toml::node* node = entry->get(key);
                if (!node) continue;
                const toml::table* levels = node->as_table();
                if (!levels) throw std::runtime_error(where + ": " + key + " must be a table of 0 or 1");
                for (const auto& [output, value] : *levels) {
                    auto level = value.value_exact<int64_t>();
                    if (!level || (*level != 0 && *level != 1))
                        throw std::runtime_error(where + ": " + key + "." + std::string(output.str()) + " must be 0 or 1");
                    (*target)[std::string(output.str())] = *level == 1;
                }
            }
            out.push_back(std::move(bench_case));
        }
    }
    return table;
}

std::vector<BenchCase> cases_for_cell(const StateTable& table, const std::string& short_name,
                                      const kit::KitCell& cell) {
    auto found = table.find(short_name);
    if (found == table.end()) return combinational_cases(cell);

    const auto measured_list = cell.measured_pins();
    const std::set<std::string> measured(measured_list.begin(), measured_list.end());
    const auto inputs = cell.input_pins();

    std::set<std::string> with_written;
    for (const auto& bench_case : found->second) {
        const std::string where = cell.name + " case '" + bench_case.label + "'";
        if (!measured.count(bench_case.pin)) throw std::runtime_error(where + ": " + bench_case.pin + " is not a measured pin");
        for (const auto& input : inputs) {
            if (input == bench_case.pin) continue;
            if (!bench_case.side.count(input) && !bench_case.side_waves.count(input))
                throw std::runtime_error(where + ": input " + input + " is not tied");
        }
        for (const auto& [name, level] : bench_case.side)
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end() || name == bench_case.pin)
                throw std::runtime_error(where + ": " + name + " is not a side input");
        for (const auto& [name, wave] : bench_case.side_waves)
            if (std::find(inputs.begin(), inputs.end(), name) == inputs.end() || name == bench_case.pin)
                throw std::runtime_error(where + ": " + name + " is not a side input");
        for (const auto* expected : {&bench_case.expect_at_rise, &bench_case.expect_at_fall})
            for (const auto& [name, level] : *expected) {
                const auto outputs = cell.output_pins();
                if (std::find(outputs.begin(), outputs.end(), name) == outputs.end())
                    throw std::runtime_error(where + ": expected level on " + name + ", which is not an output");
            }
        if (bench_case.written) with_written.insert(bench_case.pin);
    }
    for (const auto& pin : measured)
        if (!with_written.count(pin)) throw std::runtime_error(cell.name + ": pin " + pin + " has no written case");
    return found->second;
}

bool level_holds(double volts, bool high, double supply) {
    return std::abs(volts - (high ? supply : 0.0)) <= level_tolerance * supply;
}

}  // namespace probecap::measure
