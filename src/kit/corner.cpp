// Corner record
#include "kit/corner.h"
#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <optional>
#include <stdexcept>
#include <tuple>
#include <utility>

namespace probecap::kit {

namespace {

const char* const supply_nets[] = {"VPWR", "VGND", "VPB", "VNB"};

// Split a leading number from its unit suffix, as in "10ps".
std::pair<std::optional<double>, std::string_view> split_unit(std::string_view text)
{
    std::size_t split = 0;
    while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.'))
        ++split;
    double value = 0;
    if (!text::parse_finite(std::string(text.substr(0, split)), value))
        return {std::nullopt, text.substr(split)};
    return {value, text.substr(split)};
}

bool all_digits(std::string_view text)
{
    return !text.empty() && std::all_of(text.begin(), text.end(),
                                        [](char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; });
}

std::string where(const LibertyGroup& library)
{
    return "kit library '" + library.name() + "' (line " + std::to_string(library.line) + ")";
}

double require_number(const LibertyGroup& group, const std::string& attribute, const std::string& owner)
{
    const auto value = group.number(attribute);
    if (!value)
        throw LibertyError(owner + " has no " + attribute);
    return *value;
}

std::string require_string(const LibertyGroup& group, const std::string& attribute, const std::string& owner)
{
    const auto value = group.simple(attribute);
    if (!value)
        throw LibertyError(owner + " has no " + attribute);
    return *value;
}

// Numbers of an index attribute, whether written as one quoted list or as separate values.
std::vector<double> parse_index(const LibertyAttribute& attribute, const std::string& owner)
{
    std::vector<double> index;
    for (const auto& value : attribute.values) {
        std::string_view rest = value;
        while (true) {
            const std::size_t comma = rest.find(',');
            std::string_view item = rest.substr(0, comma);
            while (!item.empty() && std::isspace(static_cast<unsigned char>(item.front())))
                item.remove_prefix(1);
            while (!item.empty() && std::isspace(static_cast<unsigned char>(item.back())))
                item.remove_suffix(1);
            double number = 0;
            if (!text::parse_finite(std::string(item), number))
                throw LibertyError(owner + ": " + attribute.name + " at line " + std::to_string(attribute.line) +
                                   " has a garbled entry '" + std::string(item) + "'");
            index.push_back(number);
            if (comma == std::string_view::npos)
                break;
            rest.remove_prefix(comma + 1);
        }
    }
    if (index.empty())
        throw LibertyError(owner + ": " + attribute.name + " at line " + std::to_string(attribute.line) + " is empty");
    return index;
}

const LibertyGroup* find_group(const LibertyGroup& group, std::string_view type)
{
    for (const auto& child : group.groups) {
        if (child.type == type)
            return &child;
        if (const LibertyGroup* found = find_group(child, type))
            return found;
    }
    return nullptr;
}

std::vector<double> driver_waveform_index(const LibertyGroup& library)
{
    const auto waveforms = library.children("normalized_driver_waveform");
    if (waveforms.empty())
        throw LibertyError(where(library) + " has no normalized_driver_waveform group");
    const LibertyAttribute* index = waveforms.front()->attribute("index_1");
    if (!index || !index->is_complex)
        throw LibertyError(where(library) + ": normalized_driver_waveform at line " +
                           std::to_string(waveforms.front()->line) + " has no index_1");
    return parse_index(*index, where(library));
}

std::vector<double> delay_table_index(const LibertyGroup& library)
{
    for (const LibertyGroup* cell : library.children("cell")) {
        const LibertyGroup* table = find_group(*cell, "cell_rise");
        if (!table)
            continue;
        const LibertyAttribute* index = table->attribute("index_1");
        if (!index || !index->is_complex)
            throw LibertyError(where(library) + ": cell_rise at line " + std::to_string(table->line) +
                               " in cell " + cell->name() + " has no index_1");
        return parse_index(*index, where(library));
    }
    throw LibertyError(where(library) + " has no cell_rise table in the cells read");
}

double ramp_seconds(const CornerRecord& record, double lower, double upper)
{
    if (!(lower >= 0 && upper <= 100 && upper > lower))
        throw std::invalid_argument("corner " + record.corner + ": slew thresholds " + std::to_string(lower) +
                                    " and " + std::to_string(upper) + " percent do not form a range");
    if (!(record.slew_derate > 0))
        throw std::invalid_argument("corner " + record.corner + ": slew derate must be positive");
    if (!(record.reference_slew > 0))
        throw std::invalid_argument("corner " + record.corner + ": reference slew must be positive");
    return record.reference_slew * record.slew_derate / ((upper - lower) / 100.0) * record.time_unit_seconds();
}

std::string source_name(SlewIndexSource source)
{
    return source == SlewIndexSource::driver_waveform ? "driver_waveform" : "delay_table";
}

SlewIndexSource source_from_name(const std::string& name)
{
    if (name == "driver_waveform")
        return SlewIndexSource::driver_waveform;
    if (name == "delay_table")
        return SlewIndexSource::delay_table;
    throw std::invalid_argument("unknown slew index source '" + name + "'");
}

}  // namespace

double CornerRecord::time_unit_seconds() const
{
    return time_unit_in_seconds(time_unit);
}

double CornerRecord::capacitive_load_farads() const
{
    return capacitance_unit_in_farads(capacitive_load_scale, capacitive_load_name);
}

double CornerRecord::rise_ramp_seconds() const
{
    return ramp_seconds(*this, slew.lower_rise, slew.upper_rise);
}

double CornerRecord::fall_ramp_seconds() const
{
    return ramp_seconds(*this, slew.lower_fall, slew.upper_fall);
}

double CornerRecord::supply(const std::string& net) const
{
    for (const auto& [name, voltage] : voltage_map)
        if (name == net)
            return voltage;
    throw std::out_of_range("corner " + corner + " has no voltage_map entry for " + net);
}

std::string model_section_for_corner(std::string_view corner)
{
    const std::string quoted = "corner '" + std::string(corner) + "'";
    const std::size_t first = corner.find('_');
    const std::size_t second = first == std::string_view::npos ? first : corner.find('_', first + 1);
    if (second == std::string_view::npos || corner.find('_', second + 1) != std::string_view::npos)
        throw std::invalid_argument(quoted + " is not of the form PROCESS_TEMP_VOLT (such as tt_025C_1v80)");

    const std::string_view process = corner.substr(0, first);
    std::string_view temperature = corner.substr(first + 1, second - first - 1);
    const std::string_view voltage = corner.substr(second + 1);

    // check the temperature field (025C, 100C, n40C)
    if (!temperature.empty() && temperature.front() == 'n')
        temperature.remove_prefix(1);
    const bool temperature_ok = temperature.size() >= 3 && temperature.size() <= 4 && temperature.back() == 'C' &&
                                all_digits(temperature.substr(0, temperature.size() - 1));

    // check the voltage field (1v80)
    const bool voltage_ok = voltage.size() == 4 && voltage[1] == 'v' && all_digits(voltage.substr(0, 1)) &&
                            all_digits(voltage.substr(2));

    if (!temperature_ok || !voltage_ok)
        throw std::invalid_argument(quoted + " is not of the form PROCESS_TEMP_VOLT (such as tt_025C_1v80)");

    if (process != "tt" && process != "ff" && process != "ss" && process != "sf" && process != "fs")
        throw std::invalid_argument(quoted + " has unknown process code '" + std::string(process) + "'");
    return std::string(process);
}

double reference_slew(const std::vector<double>& index)
{
    if (index.empty())
        throw std::invalid_argument("slew index is empty");
    for (double entry : index)
        if (!(entry > 0) || !std::isfinite(entry))
            throw std::invalid_argument("slew index entry " + std::to_string(entry) + " is not a positive number");

    const double target = std::sqrt(index.front() * index.back());

    // take the nearest entry, the smaller one on a tie
    double best = index.front();
    for (double entry : index) {
        const double distance = std::fabs(entry - target);
        const double best_distance = std::fabs(best - target);
        if (distance < best_distance || (distance == best_distance && entry < best))
            best = entry;
    }
    return best;
}

double time_unit_in_seconds(std::string_view unit)
{
    const auto [scale, suffix] = split_unit(unit);
    if (!scale || !(*scale > 0))
        throw std::invalid_argument("time unit '" + std::string(unit) + "' has no positive leading number");

    double factor = 0;
    if (suffix == "s")
        factor = 1.0;
    else if (suffix == "ms")
        factor = 1e-3;
    else if (suffix == "us")
        factor = 1e-6;
    else if (suffix == "ns")
        factor = 1e-9;
    else if (suffix == "ps")
        factor = 1e-12;
    else if (suffix == "fs")
        factor = 1e-15;
    else
        throw std::invalid_argument("time unit '" + std::string(unit) + "' is not one of s, ms, us, ns, ps, fs");
    return *scale * factor;
}

double capacitance_unit_in_farads(double scale, std::string_view unit)
{
    if (!(scale > 0) || !std::isfinite(scale))
        throw std::invalid_argument("capacitive load scale " + std::to_string(scale) + " is not a positive number");

    const std::string lower = text::lower(std::string(unit));
    if (lower == "pf")
        return scale * 1e-12;
    if (lower == "ff")
        return scale * 1e-15;
    throw std::invalid_argument("capacitive load unit '" + std::string(unit) + "' is not pf or ff");
}

CornerRecord read_corner_record(const LibertyGroup& library, const std::string& library_name,
                                const std::string& corner, SlewIndexSource source)
{
    if (library.type != "library")
        throw LibertyError("group '" + library.type + "' at line " + std::to_string(library.line) +
                           " is not a library group");
    const std::string owner = where(library);

    CornerRecord record;
    record.library = library_name;
    record.corner = corner;
    record.kit_library_name = library.name();
    record.model_section = model_section_for_corner(corner);

    // Refuse a file of another corner, because its model section would not match its voltages.
    if (record.kit_library_name != library_name + "__" + corner)
        throw LibertyError(owner + " is not the " + corner + " file of " + library_name);

    // read the operating conditions
    record.operating_conditions = require_string(library, "default_operating_conditions", owner);
    const LibertyGroup* conditions = library.child("operating_conditions", record.operating_conditions);
    if (!conditions)
        throw LibertyError(owner + " has no operating_conditions group " + record.operating_conditions);
    const std::string conditions_owner = "operating_conditions " + record.operating_conditions;
    record.voltage = require_number(*conditions, "voltage", conditions_owner);
    record.temperature = require_number(*conditions, "temperature", conditions_owner);

    // read nominal values
    record.nom_voltage = require_number(library, "nom_voltage", owner);
    record.nom_temperature = require_number(library, "nom_temperature", owner);
    record.nom_process = require_number(library, "nom_process", owner);

    // check units
    record.time_unit = require_string(library, "time_unit", owner);
    try {
        time_unit_in_seconds(record.time_unit);
    } catch (const std::invalid_argument& error) {
        throw LibertyError(owner + ": " + error.what());
    }
    record.voltage_unit = require_string(library, "voltage_unit", owner);
    const auto [volts, volt_suffix] = split_unit(record.voltage_unit);
    if (!volts || *volts != 1.0 || volt_suffix != "V")
        throw LibertyError(owner + ": voltage_unit '" + record.voltage_unit + "' is not 1V");

    const LibertyAttribute* load_unit = library.attribute("capacitive_load_unit");
    if (!load_unit)
        throw LibertyError(owner + " has no capacitive_load_unit");
    double load_scale = 0;
    if (!load_unit->is_complex || load_unit->values.size() != 2 || !text::parse_finite(load_unit->values[0], load_scale))
        throw LibertyError(owner + ": capacitive_load_unit at line " + std::to_string(load_unit->line) +
                           " is not of the form (scale, unit)");
    record.capacitive_load_scale = load_scale;
    record.capacitive_load_name = load_unit->values[1];
    try {
        record.capacitive_load_farads();
    } catch (const std::invalid_argument& error) {
        throw LibertyError(owner + ": " + error.what());
    }

    // read slew thresholds and derate
    record.slew.lower_rise = require_number(library, "slew_lower_threshold_pct_rise", owner);
    record.slew.upper_rise = require_number(library, "slew_upper_threshold_pct_rise", owner);
    record.slew.lower_fall = require_number(library, "slew_lower_threshold_pct_fall", owner);
    record.slew.upper_fall = require_number(library, "slew_upper_threshold_pct_fall", owner);
    for (const auto& [lower, upper, edge] : {std::tuple{record.slew.lower_rise, record.slew.upper_rise, "rise"},
                                             std::tuple{record.slew.lower_fall, record.slew.upper_fall, "fall"}}) {
        if (!(lower >= 0 && upper <= 100 && upper > lower))
            throw LibertyError(owner + ": " + edge + " slew thresholds " + std::to_string(lower) + " and " +
                               std::to_string(upper) + " percent do not form a range");
    }
    record.slew_derate = require_number(library, "slew_derate_from_library", owner);
    if (!(record.slew_derate > 0))
        throw LibertyError(owner + ": slew_derate_from_library must be positive");

    // read supplies in fixed order
    for (const char* net : supply_nets) {
        std::optional<double> voltage;
        for (const auto& attribute : library.attributes) {
            if (attribute.name != "voltage_map" || attribute.values.empty() || attribute.values[0] != net)
                continue;
            double value = 0;
            if (!attribute.is_complex || attribute.values.size() != 2 || !text::parse_finite(attribute.values[1], value))
                throw LibertyError(owner + ": voltage_map at line " + std::to_string(attribute.line) +
                                   " is not of the form (net, voltage)");
            if (voltage && *voltage != value)
                throw LibertyError(owner + ": voltage_map gives two voltages for " + net);
            voltage = value;
        }
        if (!voltage)
            throw LibertyError(owner + " has no voltage_map entry for " + net);
        record.voltage_map.emplace_back(net, *voltage);
    }

    // take the slew index and reference slew
    record.slew_index_source = source;
    record.slew_index = source == SlewIndexSource::driver_waveform ? driver_waveform_index(library)
                                                                   : delay_table_index(library);
    try {
        record.reference_slew = reference_slew(record.slew_index);
    } catch (const std::invalid_argument& error) {
        throw LibertyError(owner + ": " + error.what());
    }
    return record;
}

nlohmann::json to_json(const CornerRecord& record)
{
    nlohmann::json voltage_map = nlohmann::json::array();
    for (const auto& [net, voltage] : record.voltage_map)
        voltage_map.push_back({{"net", net}, {"voltage", voltage}});

    return {
        {"library", record.library},
        {"corner", record.corner},
        {"kit_library_name", record.kit_library_name},
        {"model_section", record.model_section},
        {"operating_conditions", record.operating_conditions},
        {"voltage", record.voltage},
        {"temperature", record.temperature},
        {"nom_voltage", record.nom_voltage},
        {"nom_temperature", record.nom_temperature},
        {"nom_process", record.nom_process},
        {"time_unit", record.time_unit},
        {"voltage_unit", record.voltage_unit},
        {"capacitive_load_scale", record.capacitive_load_scale},
        {"capacitive_load_name", record.capacitive_load_name},
        {"slew",
         {{"lower_rise", record.slew.lower_rise},
          {"upper_rise", record.slew.upper_rise},
          {"lower_fall", record.slew.lower_fall},
          {"upper_fall", record.slew.upper_fall}}},
        {"slew_derate", record.slew_derate},
        {"slew_index", record.slew_index},
        {"slew_index_source", source_name(record.slew_index_source)},
        {"reference_slew", record.reference_slew},
        {"voltage_map", voltage_map},
    };
}

CornerRecord corner_from_json(const nlohmann::json& json)
{
    CornerRecord record;
    record.library = json.at("library").get<std::string>();
    record.corner = json.at("corner").get<std::string>();
    record.kit_library_name = json.at("kit_library_name").get<std::string>();
    record.model_section = json.at("model_section").get<std::string>();
    record.operating_conditions = json.at("operating_conditions").get<std::string>();
    record.voltage = json.at("voltage").get<double>();
    record.temperature = json.at("temperature").get<double>();
    record.nom_voltage = json.at("nom_voltage").get<double>();
    record.nom_temperature = json.at("nom_temperature").get<double>();
    record.nom_process = json.at("nom_process").get<double>();
    record.time_unit = json.at("time_unit").get<std::string>();
    record.voltage_unit = json.at("voltage_unit").get<std::string>();
    record.capacitive_load_scale = json.at("capacitive_load_scale").get<double>();
    record.capacitive_load_name = json.at("capacitive_load_name").get<std::string>();

    const auto& slew = json.at("slew");
    record.slew.lower_rise = slew.at("lower_rise").get<double>();
    record.slew.upper_rise = slew.at("upper_rise").get<double>();
    record.slew.lower_fall = slew.at("lower_fall").get<double>();
    record.slew.upper_fall = slew.at("upper_fall").get<double>();

    record.slew_derate = json.at("slew_derate").get<double>();
    record.slew_index = json.at("slew_index").get<std::vector<double>>();
    record.slew_index_source = source_from_name(json.at("slew_index_source").get<std::string>());
    record.reference_slew = json.at("reference_slew").get<double>();
    for (const auto& entry : json.at("voltage_map"))
        record.voltage_map.emplace_back(entry.at("net").get<std::string>(), entry.at("voltage").get<double>());
    return record;
}

}  // namespace probecap::kit
