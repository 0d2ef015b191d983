// Direct-run capacitance check
#include "check/direct.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "app/config.h"
#include "spice/deck.h"
#include "spice/key.h"
#include "spice/models.h"
#include "spice/runner.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::check {

namespace {

// Deck timing around the two ramps
constexpr double lead_seconds = 0.2e-9;
constexpr double high_seconds = 2e-9;
constexpr double tail_seconds = 1e-9;
constexpr double steps_per_ramp = 100;

// Side waveforms
constexpr double release_seconds = 0.2e-9;
constexpr double released_lead_seconds = 1.5e-9;
constexpr double pulse_gap_seconds = 1e-9;
constexpr double pulse_top_seconds = 1e-9;

const char* const supply_nets[] = {"VPWR", "VGND", "VPB", "VNB"};




// Parse a whole token as a finite number, or report failure.
bool parse_double(const std::string& text, double& value) {
    if (text.empty()) return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value);
}



double supply_voltage(const kit::CornerRecord& record, const std::string& net) {
    for (const auto& [name, voltage] : record.voltage_map)
        if (name == net) return voltage;
    throw CheckError("corner " + record.corner + " of " + record.library + " has no voltage_map entry for " + net);
}

double time_unit_seconds(const std::string& unit) {
    static const std::map<std::string, double> scales = {
        {"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
    std::size_t split = 0;
    while (split < unit.size() && (std::isdigit(static_cast<unsigned char>(unit[split])) || unit[split] == '.'))
        ++split;
    double scale = 0;
    const auto suffix = scales.find(text::lower(unit.substr(split)));
    if (!parse_double(unit.substr(0, split), scale) || suffix == scales.end() || !(scale > 0))
        throw CheckError("garbled time unit '" + unit + "'");
    return scale * suffix->second;
}

std::string pwl_text(const std::vector<std::pair<double, double>>& points) {
    std::string text = "pwl(";
    for (const auto& [time, voltage] : points)
        text += (text.size() > 4 ? " " : "") + text::number(time, 12) + " " + text::number(voltage, 12);
    return text + ")";
}

std::string measure_name(std::size_t instance, const char* edge, const char* what) {
    return "c" + std::to_string(instance) + "_" + edge + "_" + what;
}

struct Levels {
    double lower = 0;  // V
    double upper = 0;
};

Levels edge_levels(const kit::CornerRecord& record, bool rising) {
    const double supply = supply_voltage(record, "VPWR");
    const double lower_pct = rising ? record.slew.lower_rise : record.slew.lower_fall;
    const double upper_pct = rising ? record.slew.upper_rise : record.slew.upper_fall;

    // Keep both levels off the rails, where a when measure may never see a crossing
    if (!(lower_pct > 0 && upper_pct < 100 && lower_pct < upper_pct))
        throw CheckError("corner " + record.corner + ": slew thresholds " + text::number(lower_pct, 12) + " and " +
                         text::number(upper_pct, 12) + " percent do not form a range");
    if (!(supply > 0)) throw CheckError("corner " + record.corner + ": VPWR must be positive");
    return {lower_pct / 100 * supply, upper_pct / 100 * supply};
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

// Conditions

namespace {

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

        // Check every side input
        Condition condition;
        condition.pin = pin;
        for (const auto& [side_key, side_node] : *assignment) {
            const std::string side(side_key.str());
            if (side == pin || !std::binary_search(inputs.begin(), inputs.end(), side))
                throw CheckError(where + " pin " + pin + ": " + side + " is not another input of the cell");

            const auto* level = side_node.as_integer();
            const auto* wave = side_node.as_string();
            if (level && (level->get() == 0 || level->get() == 1))
                condition.side[side] = level->get() == 1;
            else if (wave && wave->get() == "release")
                condition.waves[side] = SideWave::release;
            else if (wave && wave->get() == "pulse")
                condition.waves[side] = SideWave::pulse;
            else
                throw CheckError(where + " pin " + pin + ": " + side + " must be 0, 1, \"release\" or \"pulse\"");
        }

        const std::size_t given = condition.side.size() + condition.waves.size();
        if (given + (is_input ? 1 : 0) != inputs.size())
            throw CheckError(where + " pin " + pin + ": condition {" + condition.label() +
                             "} does not give every other input");
        if (!seen.insert(condition.label()).second)
            throw CheckError(where + " pin " + pin + ": condition {" + condition.label() + "} is repeated");
        conditions.push_back(condition);
    }
    return conditions;
}

}  // namespace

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

std::map<std::string, CellConditions> read_conditions(const fs::path& path) {
    return parse_conditions(app::read_file(path), path.string());
}

// Bound

Bound parse_bound(const std::string& text, const std::string& source) {
    toml::table root;
    try {
        root = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        throw CheckError(source + ": " + std::string(error.description()));
    }

    const auto percent = root["capacitance"]["direct_bound_pct"].value<double>();
    const auto femtofarads = root["capacitance"]["direct_bound_ff"].value<double>();
    if (!percent) throw CheckError(source + ": [capacitance] has no number direct_bound_pct");
    if (!femtofarads) throw CheckError(source + ": [capacitance] has no number direct_bound_ff");
    if (!(*percent >= 0 && *femtofarads >= 0 && *percent + *femtofarads > 0))
        throw CheckError(source + ": direct bounds must not be negative, and one must be positive");
    return {*percent, *femtofarads};
}

Bound read_bound(const fs::path& path) {
    return parse_bound(app::read_file(path), path.string());
}

// Comparison

Comparison compare_value(double written, double direct, const Bound& bound) {
    if (!std::isfinite(written) || !std::isfinite(direct))
        throw CheckError("cannot compare non-finite capacitance values");

    Comparison result;
    result.written = written;
    result.direct = direct;
    result.error = written - direct;
    result.error_percent = direct != 0 ? 100 * result.error / std::fabs(direct) : (result.error == 0 ? 0 : INFINITY);
    result.bound = std::max(bound.percent / 100 * std::fabs(direct), bound.femtofarads);
    result.margin = result.bound - std::fabs(result.error);
    result.pass = std::fabs(result.error) <= result.bound;
    return result;
}

std::size_t worst_comparison(const std::vector<Comparison>& comparisons) {
    if (comparisons.empty()) throw CheckError("no comparison to pick the worst from");

    auto ratio = [](const Comparison& comparison) {
        return comparison.bound > 0 ? std::fabs(comparison.error) / comparison.bound : INFINITY;
    };
    std::size_t worst = 0;
    for (std::size_t index = 1; index < comparisons.size(); ++index)
        if (ratio(comparisons[index]) > ratio(comparisons[worst])) worst = index;
    return worst;
}

// Written values

double load_unit_femtofarads(const kit::LibertyGroup& library) {
    const kit::LibertyAttribute* unit = library.attribute("capacitive_load_unit");
    const std::string where = "library " + library.name();
    if (!unit) throw CheckError(where + " has no capacitive_load_unit");
    if (!unit->is_complex || unit->values.size() != 2)
        throw CheckError(where + ": capacitive_load_unit at line " + std::to_string(unit->line) + " is garbled");

    double scale = 0;
    if (!parse_double(text::trim(unit->values[0]), scale) || !(scale > 0))
        throw CheckError(where + ": capacitive_load_unit at line " + std::to_string(unit->line) +
                         " has a garbled scale '" + unit->values[0] + "'");
    const std::string name = text::lower(text::trim(unit->values[1]));
    if (name == "ff") return scale;
    if (name == "pf") return scale * 1e3;
    throw CheckError(where + ": capacitive_load_unit at line " + std::to_string(unit->line) + " has unit '" +
                     unit->values[1] + "', not ff or pf");
}

std::map<std::string, EdgeValues> written_inputs(const kit::LibertyGroup& cell, double unit_femtofarads) {
    std::map<std::string, EdgeValues> inputs;
    for (const kit::LibertyGroup* pin : cell.children("pin")) {
        const std::string where = "cell " + cell.name() + " pin " + pin->name();
        const auto direction = pin->simple("direction");
        if (!direction) throw CheckError(where + " has no direction");
        if (*direction != "input" && !pin->attribute("three_state")) continue;

        std::optional<double> rise, fall;
        try {
            rise = pin->number("rise_capacitance");
            fall = pin->number("fall_capacitance");
        } catch (const kit::LibertyError& error) {
            throw CheckError(where + ": " + error.what());
        }
        if (!rise) throw CheckError(where + " has no rise_capacitance");
        if (!fall) throw CheckError(where + " has no fall_capacitance");
        inputs[pin->name()] = {*rise * unit_femtofarads, *fall * unit_femtofarads};
    }
    return inputs;
}

void match_pins(const std::string& cell, const std::map<std::string, EdgeValues>& written,
                const CellConditions& conditions) {
    std::set<std::string> measured;
    for (const auto& condition : conditions.conditions) measured.insert(condition.pin);

    for (const auto& [pin, values] : written)
        if (!measured.count(pin)) throw CheckError("cell " + cell + ": written pin " + pin + " has no condition");
    for (const auto& pin : measured)
        if (!written.count(pin))
            throw CheckError("cell " + cell + ": pin " + pin +
                             " of the conditions is not a written input or three-state output");
}

// Deck

double full_swing_ramp(const kit::CornerRecord& record, bool rising) {
    const double lower_pct = rising ? record.slew.lower_rise : record.slew.lower_fall;
    const double upper_pct = rising ? record.slew.upper_rise : record.slew.upper_fall;
    if (!(lower_pct >= 0 && upper_pct <= 100 && lower_pct < upper_pct))
        throw CheckError("corner " + record.corner + ": slew thresholds " + text::number(lower_pct, 12) + " and " +
                         text::number(upper_pct, 12) + " percent do not form a range");
    if (!(record.reference_slew > 0 && record.slew_derate > 0))
        throw CheckError("corner " + record.corner + ": reference slew and slew derate must be positive");
    return record.reference_slew * time_unit_seconds(record.time_unit) * record.slew_derate /
           ((upper_pct - lower_pct) / 100);
}

CellNetlist spice_netlist(const fs::path& spice_file, const std::string& cell_name) {
    std::istringstream lines(app::read_file(spice_file));
    std::string line;
    std::vector<std::string> header;
    bool found = false;
    while (std::getline(lines, line)) {
        std::vector<std::string> words = text::words(line);
        if (!found) {
            found = words.size() >= 2 && text::lower(words[0]) == ".subckt" && words[1] == cell_name;
            if (found) header.assign(words.begin() + 2, words.end());
            continue;
        }

        // Join continuation lines of the .subckt line
        if (words.empty() || words[0][0] != '+') break;
        words = text::words(line.substr(line.find('+') + 1));
        header.insert(header.end(), words.begin(), words.end());
    }
    if (!found) throw CheckError(spice_file.string() + " has no subcircuit " + cell_name);

    CellNetlist netlist;
    for (const auto& word : header) {
        if (word.find('=') != std::string::npos) break;
        netlist.ports.push_back(word);
    }
    if (netlist.ports.empty()) throw CheckError("subcircuit " + cell_name + " has no ports");
    netlist.text = ".include \"" + spice_file.string() + "\"\n";
    return netlist;
}

CellNetlist cdl_netlist(const fs::path& awk_script, const fs::path& cdl_file, const std::string& cell_name) {
    const spice::ProgramOutput run =
        spice::run_program({"awk", "-v", "cell=" + cell_name, "-f", awk_script.string(), cdl_file.string()});
    if (run.exit_status != 0)
        throw CheckError("awk rewrite of " + cell_name + " failed (status " + std::to_string(run.exit_status) +
                         "): " + text::trim(run.output));

    CellNetlist netlist;
    netlist.text = run.output;
    std::istringstream lines(run.output);
    std::string line;
    if (!std::getline(lines, line)) throw CheckError("awk rewrite of " + cell_name + " printed nothing");
    std::vector<std::string> words = text::words(line);
    if (words.size() < 3 || text::lower(words[0]) != ".subckt" || words[1] != cell_name)
        throw CheckError("awk rewrite of " + cell_name + " does not begin with its .SUBCKT line: " + line);
    netlist.ports.assign(words.begin() + 2, words.end());
    if (text::lower(run.output).find(".ends") == std::string::npos)
        throw CheckError("awk rewrite of " + cell_name + " has no .ENDS line");
    return netlist;
}

DirectDeck build_direct_deck(const std::string& template_text, const CellNetlist& netlist,
                             const std::string& cell_name, const CellConditions& conditions,
                             const kit::CornerRecord& record, const std::string& models) {
    if (conditions.conditions.empty()) throw CheckError(cell_name + " has no condition");

    DirectDeck deck;
    deck.conditions = conditions.conditions;
    deck.supply = supply_voltage(record, "VPWR");
    const bool waves = std::any_of(deck.conditions.begin(), deck.conditions.end(),
                                   [](const Condition& condition) { return !condition.waves.empty(); });

    // Lay out the two ramps
    const double rise_ramp = full_swing_ramp(record, true);
    const double fall_ramp = full_swing_ramp(record, false);
    const double rise_start = waves ? released_lead_seconds : lead_seconds;
    const double rise_end = rise_start + rise_ramp;

    // Keep a side pulse 1 ns clear of both measured edges, so that reset recovery and
    // clock-to-Q have settled. The longer high time is harmless because stored state holds.
    const double pulse_start = rise_end + pulse_gap_seconds;
    const double pulse_top_end = pulse_start + rise_ramp + pulse_top_seconds;
    const double pulse_end = pulse_top_end + fall_ramp;
    const double fall_start = waves ? pulse_end + pulse_gap_seconds : rise_end + high_seconds;
    const double stop = fall_start + fall_ramp + tail_seconds;
    const double step = std::min(rise_ramp, fall_ramp) / steps_per_ramp;
    const Levels rise_levels = edge_levels(record, true);
    const Levels fall_levels = edge_levels(record, false);

    // Check the ports against the conditions
    std::set<std::string> ports(netlist.ports.begin(), netlist.ports.end());
    for (const auto& input : conditions.inputs)
        if (!ports.count(input)) throw CheckError(cell_name + " has no port " + input + " in its netlist");
    for (const auto& output : conditions.three_state)
        if (!ports.count(output)) throw CheckError(cell_name + " has no port " + output + " in its netlist");
    for (const char* net : supply_nets)
        if (!ports.count(net)) throw CheckError(cell_name + " has no port " + std::string(net) + " in its netlist");

    // Shape the sources
    const double supply = deck.supply;
    const std::string driven_pwl = pwl_text(
        {{0, 0}, {rise_start, 0}, {rise_end, supply}, {fall_start, supply}, {fall_start + fall_ramp, 0}, {stop, 0}});
    const std::string release_pwl =
        pwl_text({{0, 0}, {release_seconds, 0}, {release_seconds + rise_ramp, supply}, {stop, supply}});
    const std::string pulse_pwl = pwl_text({{0, 0},
                                            {pulse_start, 0},
                                            {pulse_start + rise_ramp, supply},
                                            {pulse_top_end, supply},
                                            {pulse_end, 0},
                                            {stop, 0}});

    std::ostringstream instances;
    std::ostringstream measures;
    for (std::size_t index = 0; index < deck.conditions.size(); ++index) {
        const Condition& condition = deck.conditions[index];
        const std::string prefix = "c" + std::to_string(index);
        const std::string driven = prefix + "_" + text::lower(condition.pin);
        const std::string source = "v" + prefix;

        // Instance with its sources
        instances << "* " << condition.label() << "\n" << source << " " << driven << " 0 " << driven_pwl << "\n";
        for (const auto& [side, wave] : condition.waves) {
            const std::string node = prefix + "_" + text::lower(side);
            instances << "v" << node << " " << node << " 0 " << (wave == SideWave::release ? release_pwl : pulse_pwl)
                      << "\n";
        }
        instances << "x" << prefix;
        for (const auto& port : netlist.ports) {
            const auto side = condition.side.find(port);
            if (std::find(std::begin(supply_nets), std::end(supply_nets), port) != std::end(supply_nets))
                instances << " " << text::lower(port);
            else if (port == condition.pin || condition.waves.count(port))
                instances << " " << prefix << "_" << text::lower(port);
            else if (side != condition.side.end())
                instances << " " << (side->second ? "vpwr" : "vgnd");
            else if (std::binary_search(conditions.inputs.begin(), conditions.inputs.end(), port))
                throw CheckError(cell_name + " input " + port + " has no level in condition " + condition.label());
            else
                instances << " " << prefix << "_" << text::lower(port);
        }
        instances << " " << cell_name << "\n";

        // Rising edge from the lower to the upper level
        const std::string voltage = "v(" + driven + ")";
        measures << "meas tran " << measure_name(index, "rise", "t1") << " when " << voltage << "="
                 << text::number(rise_levels.lower, 12) << " rise=1\n";
        measures << "meas tran " << measure_name(index, "rise", "t2") << " when " << voltage << "="
                 << text::number(rise_levels.upper, 12) << " rise=1\n";
        measures << "meas tran " << measure_name(index, "rise", "q") << " integ i(" << source << ") from=$&"
                 << measure_name(index, "rise", "t1") << " to=$&" << measure_name(index, "rise", "t2") << "\n";

        // Falling edge from the upper to the lower level, counted from the fall ramp
        measures << "meas tran " << measure_name(index, "fall", "t1") << " when " << voltage << "="
                 << text::number(fall_levels.upper, 12) << " fall=1 td=" << text::number(fall_start, 12) << "\n";
        measures << "meas tran " << measure_name(index, "fall", "t2") << " when " << voltage << "="
                 << text::number(fall_levels.lower, 12) << " fall=1 td=" << text::number(fall_start, 12) << "\n";
        measures << "meas tran " << measure_name(index, "fall", "q") << " integ i(" << source << ") from=$&"
                 << measure_name(index, "fall", "t1") << " to=$&" << measure_name(index, "fall", "t2") << "\n";
    }

    deck.body = spice::expand_template(template_text, {
        {"SECTION", record.model_section},
        {"MODELS", models},
        {"MODEL_LINES", spice::model_section_lines(models, record.model_section)},
        {"TEMPERATURE", text::number(record.temperature, 12)},
        {"NETLIST", netlist.text},
        {"VPWR", text::number(supply_voltage(record, "VPWR"), 12)},
        {"VGND", text::number(supply_voltage(record, "VGND"), 12)},
        {"VPB", text::number(supply_voltage(record, "VPB"), 12)},
        {"VNB", text::number(supply_voltage(record, "VNB"), 12)},
        {"INSTANCES", instances.str()},
        {"STEP", text::number(step, 12)},
        {"STOP", text::number(stop, 12)},
        {"MAX_STEP", text::number(step, 12)},
        {"MEASURES", measures.str()},
    });
    return deck;
}

// Measures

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

    double value = 0;
    if (!parse_double(found, value)) throw CheckError("measure " + name + " has a garbled value '" + found + "'");
    return value;
}

std::vector<EdgeValues> direct_values(const std::string& log, std::size_t instances,
                                      const kit::CornerRecord& record) {
    std::vector<EdgeValues> values;
    for (std::size_t index = 0; index < instances; ++index) {
        EdgeValues edges;
        for (const bool rising : {true, false}) {
            const char* edge = rising ? "rise" : "fall";
            const double start = measure_value(log, measure_name(index, edge, "t1"));
            const double end = measure_value(log, measure_name(index, edge, "t2"));
            const double charge = measure_value(log, measure_name(index, edge, "q"));
            if (!(start < end))
                throw CheckError("measure window of " + measure_name(index, edge, "q") + " runs from " +
                                 text::number(start, 12) + " s to " + text::number(end, 12) + " s");

            // Negate i(vsource) on the rising edge, where the source drives current into the pin
            const Levels levels = edge_levels(record, rising);
            const double capacitance = (rising ? -charge : charge) / (levels.upper - levels.lower);
            (rising ? edges.rise : edges.fall) = capacitance * 1e15;
        }
        values.push_back(edges);
    }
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

// Command

namespace {

struct CellRun {
    const app::LibraryConfig* library = nullptr;
    std::string corner;
    std::string cell;
    kit::CornerRecord record;
    std::map<std::string, EdgeValues> written;
    DirectDeck deck;
};

struct Row {
    std::string library;
    std::string corner;
    std::string cell;
    std::string pin;
    std::string edge;
    Comparison comparison;
};

std::string describe(const Row& row) {
    const Comparison& value = row.comparison;
    return row.library + " " + row.corner + " " + row.cell + " " + row.pin + " " + row.edge + ": written " +
           text::number(value.written, 5, 'f') + " fF, direct " + text::number(value.direct, 5, 'f') + " fF, error " +
           text::number(value.error_percent, 3, 'f') + " % (" + text::number(value.error, 5, 'f') + " fF), bound " + text::number(value.bound, 5, 'f') +
           " fF, margin " + text::number(value.margin, 5, 'f') + " fF";
}

std::string report_markdown(const std::string& scenario, const Bound& bound, const std::vector<Row>& rows,
                            const std::vector<std::string>& notes, const std::vector<std::string>& failures) {
    std::ostringstream text;
    text << "Generated by `make check-direct` (probecap check-direct --scenario " << scenario << ").\n\n";
    text << "# Direct-run check of the " << scenario << " libraries\n\n";
    text << "Each written rise and fall capacitance is compared with the largest value over the pin's "
            "conditions in check/conditions.toml, measured by ngspice's own meas statements in a separate "
            "deck. A value passes when the error is within "
         << text::number(bound.percent, 2, 'f') << " % of the direct value or " << text::number(bound.femtofarads, 3, 'f')
         << " fF, whichever is larger.\n\n";

    std::size_t misses = 0;
    for (const auto& row : rows) misses += row.comparison.pass ? 0 : 1;
    text << rows.size() << " values were compared and " << misses << " missed the bound.";
    if (!rows.empty()) {
        std::vector<Comparison> comparisons;
        for (const auto& row : rows) comparisons.push_back(row.comparison);
        const Row& worst = rows[worst_comparison(comparisons)];
        text << " The worst is " << worst.library << " " << worst.corner << " " << worst.cell << " " << worst.pin
             << " " << worst.edge << " with an error of " << text::number(worst.comparison.error_percent, 3, 'f')
             << " % and a margin of " << text::number(worst.comparison.margin, 5, 'f') << " fF.";
    }
    text << "\n\n";

    text << "| Library | Corner | Cell | Pin | Edge | Written (fF) | Direct (fF) | Error (%) | Margin (fF) |\n";
    text << "|---|---|---|---|---|---:|---:|---:|---:|\n";
    for (const auto& row : rows) {
        text << "| " << row.library << " | " << row.corner << " | " << row.cell << " | " << row.pin << " | "
             << row.edge << " | " << text::number(row.comparison.written, 5, 'f') << " | " << text::number(row.comparison.direct, 5, 'f')
             << " | " << text::number(row.comparison.error_percent, 3, 'f') << " | " << text::number(row.comparison.margin, 5, 'f')
             << (row.comparison.pass ? "" : " (miss)") << " |\n";
    }

    if (!notes.empty()) {
        text << "\n## Cells not compared\n\n";
        for (const auto& note : notes) text << "- " << note << "\n";
    }
    if (!failures.empty()) {
        text << "\n## Failures\n\n";
        for (const auto& failure : failures) text << "- " << failure << "\n";
    }
    return text.str();
}

}  // namespace

int run_check_direct(const app::CommonOptions& options, const std::string& scenario) {
    if (scenario != "fresh") throw CheckError("scenario '" + scenario + "' is not built");

    const app::ProjectConfig config = app::load_config(options.config);
    const auto conditions = read_conditions("check/conditions.toml");
    const Bound bound = read_bound(options.config.parent_path() / "spec.toml");
    const std::string template_text = app::read_file("check/direct_charge.sp.in");
    const std::string version_text = spice::ngspice_version_text(options.ngspice);
    std::cout << "check-direct: bound " << text::number(bound.percent, 2, 'f') << " % or " << text::number(bound.femtofarads, 3, 'f')
              << " fF, whichever is larger" << std::endl;

    // Decks
    std::vector<CellRun> runs;
    std::vector<spice::Job> jobs;
    std::vector<std::string> notes;
    std::vector<std::string> failures;
    for (const auto& library : config.libraries) {
        for (const auto& corner : config.corners) {
            const std::string pair = library.name + "__" + corner;
            try {
                const fs::path written_path = options.build / "lib" / scenario / (pair + ".lib");
                std::set<std::string> cell_names;
                for (const auto& cell : config.cells) cell_names.insert(library.cell_name(cell));
                std::cout << "check-direct: reading " << written_path.string() << std::endl;
                const kit::LibertyGroup written = kit::read_liberty(written_path, cell_names);
                const double unit = load_unit_femtofarads(written);
                const nlohmann::json prepared =
                    nlohmann::json::parse(app::read_file(app::corner_file(options, library.name, corner)));
                const kit::CornerRecord record = kit::corner_from_json(prepared.at("record"));

                for (const auto& cell : config.cells) {
                    const std::string cell_name = library.cell_name(cell);
                    const std::string label = library.short_name + " " + corner + " " + cell;
                    try {
                        const auto entry = conditions.find(cell);
                        if (entry == conditions.end())
                            throw CheckError("no conditions for " + cell + " in check/conditions.toml");
                        const kit::LibertyGroup* written_cell = written.child("cell", cell_name);
                        if (!written_cell) {
                            notes.push_back(library.name + " " + corner + " " + cell + ": not written, not compared");
                            std::cout << "check-direct: " << label << " not written, not compared" << std::endl;
                            continue;
                        }

                        CellRun run;
                        run.library = &library;
                        run.corner = corner;
                        run.cell = cell;
                        run.record = record;
                        run.written = written_inputs(*written_cell, unit);
                        match_pins(cell, run.written, entry->second);

                        const CellNetlist netlist =
                            library.netlist_format == "cdl"
                                ? cdl_netlist("check/hdll_cdl.awk", library.netlist, cell_name)
                                : spice_netlist(library.netlist, cell_name);
                        run.deck = build_direct_deck(template_text, netlist, cell_name, entry->second, record,
                                                     config.models);

                        spice::Job job;
                        job.label = label + " direct";
                        job.body = run.deck.body;
                        job.key = spice::cache_key(job.body, spice::model_files_of_deck(job.body, fs::current_path()),
                                                   version_text);
                        jobs.push_back(job);
                        runs.push_back(std::move(run));
                    } catch (const std::exception& error) {
                        failures.push_back(label + ": " + error.what());
                    }
                }
            } catch (const std::exception& error) {
                failures.push_back(library.name + " " + corner + ": " + error.what());
            }
        }
    }

    // Runs
    std::vector<spice::JobResult> results;
    if (!jobs.empty()) results = app::run_jobs(options, "check-direct", jobs);

    // Comparisons
    std::vector<Row> rows;
    for (std::size_t index = 0; index < jobs.size(); ++index) {
        const CellRun& run = runs[index];
        const spice::JobResult& result = results[index];
        try {
            if (!result.ok) {
                std::string joined;
                for (const auto& error : result.errors) joined += (joined.empty() ? "" : "; ") + error;
                throw CheckError("ngspice run failed: " + joined);
            }
            const auto values = direct_values(result.log, run.deck.conditions.size(), run.record);
            const auto direct = largest_per_pin(run.deck.conditions, values);
            for (const auto& [pin, written] : run.written) {
                const EdgeValues& reference = direct.at(pin);
                rows.push_back({run.library->name, run.corner, run.cell, pin, "rise",
                                compare_value(written.rise, reference.rise, bound)});
                rows.push_back({run.library->name, run.corner, run.cell, pin, "fall",
                                compare_value(written.fall, reference.fall, bound)});
            }
        } catch (const std::exception& error) {
            failures.push_back(jobs[index].label + ": " + error.what());
        }
    }

    // Summary per library and corner
    for (const auto& library : config.libraries) {
        for (const auto& corner : config.corners) {
            std::size_t compared = 0, misses = 0;
            for (const auto& row : rows) {
                if (row.library != library.name || row.corner != corner) continue;
                ++compared;
                if (row.comparison.pass) continue;
                ++misses;
                std::cout << "check-direct: MISS " << describe(row) << "\n";
            }
            std::cout << "check-direct: " << library.name << " " << corner << ": " << compared << " values, "
                      << compared - misses << " pass, " << misses << " miss\n";
        }
    }
    if (rows.empty()) failures.push_back("no value was compared");

    std::vector<Comparison> comparisons;
    for (const auto& row : rows) comparisons.push_back(row.comparison);
    if (!rows.empty()) std::cout << "check-direct: worst " << describe(rows[worst_comparison(comparisons)]) << "\n";
    for (const auto& failure : failures) std::cerr << "check-direct: FAILED " << failure << "\n";

    const fs::path report = options.build / "reports" / ("direct_" + scenario + ".md");
    app::write_file_atomic(report, report_markdown(scenario, bound, rows, notes, failures));
    std::cout << "check-direct: report " << report.string() << std::endl;

    const bool passed = failures.empty() && std::all_of(rows.begin(), rows.end(), [](const Row& row) {
                            return row.comparison.pass;
                        });
    std::cout << "check-direct: " << (passed ? "PASS" : "FAIL") << std::endl;
    return passed ? 0 : 1;
}

}  // namespace probecap::check
