// Kit header of the direct check
#include "check/header.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <optional>
#include <utility>

#include "check/common.h"
#include "util/text.h"

namespace probecap::check {

namespace {

const char* const supply_nets[] = {"VPWR", "VGND", "VPB", "VNB"};

bool same_value(double first, double second) {
    return std::fabs(first - second) <= 1e-9 * std::max(std::fabs(first), std::fabs(second));
}

// Leading number and unit suffix of a unit string such as "1ns"
std::pair<double, std::string> split_unit(const std::string& unit, const std::string& what) {
    std::size_t split = 0;
    while (split < unit.size() && (std::isdigit(static_cast<unsigned char>(unit[split])) || unit[split] == '.'))
        ++split;
    const auto scale = parse_number(unit.substr(0, split));
    if (!scale || !(*scale > 0)) throw CheckError(what + " '" + unit + "' has no positive leading number");
    return {*scale, unit.substr(split)};
}

double load_unit_farads(const liberty::Group& library, std::string* shown) {
    const liberty::Attribute* unit = library.attribute("capacitive_load_unit");
    if (!unit) throw CheckError(library.where() + " has no capacitive_load_unit");
    const std::string where = library.where() + ": capacitive_load_unit at line " + std::to_string(unit->line);
    if (!unit->complex || unit->values.size() != 2) throw CheckError(where + " is not of the form (scale, unit)");

    const auto scale = parse_number(text::trim(unit->values[0]));
    if (!scale || !(*scale > 0)) throw CheckError(where + " has a garbled scale '" + unit->values[0] + "'");
    const std::string name = text::lower(text::trim(unit->values[1]));
    if (shown) *shown = text::number(*scale, 12) + " " + name;
    if (name == "ff") return *scale * 1e-15;
    if (name == "pf") return *scale * 1e-12;
    throw CheckError(where + " has unit '" + unit->values[1] + "', not ff or pf");
}

double required_number(const liberty::Group& group, const std::string& attribute) {
    const auto value = group.number(attribute);
    if (!value) throw CheckError(group.where() + " has no " + attribute);
    return *value;
}

// Numbers of an index_1 attribute, one quoted list or separate values
std::vector<double> index_values(const liberty::Group& group) {
    const liberty::Attribute* index = group.attribute("index_1");
    if (!index || !index->complex) throw CheckError(group.where() + " has no index_1");

    std::vector<double> values;
    for (const auto& argument : index->values) {
        std::size_t start = 0;
        while (true) {
            const std::size_t comma = argument.find(',', start);
            const std::string item = text::trim(argument.substr(start, comma - start));
            const auto value = parse_number(item);
            if (!value) throw CheckError(group.where() + ": index_1 has a garbled entry '" + item + "'");
            values.push_back(*value);
            if (comma == std::string::npos) break;
            start = comma + 1;
        }
    }
    return values;
}

void find_groups(const liberty::Group& group, const std::string& type, std::vector<const liberty::Group*>& found) {
    for (const auto& child : group.groups) {
        if (child.type == type) found.push_back(&child);
        find_groups(child, type, found);
    }
}

// index_1 of every cell_rise table of the cells read; they must agree
std::vector<double> delay_table_index(const liberty::Group& library) {
    std::vector<const liberty::Group*> tables;
    for (const liberty::Group* cell : library.children("cell")) find_groups(*cell, "cell_rise", tables);
    if (tables.empty()) throw CheckError(library.where() + " has no cell_rise table in the cells read");

    const std::vector<double> index = index_values(*tables.front());
    for (const liberty::Group* table : tables)
        if (index_values(*table) != index)
            throw CheckError(library.where() + ": the index_1 of " + table->where() + " differs from that of " +
                             tables.front()->where());
    return index;
}

std::vector<double> driver_waveform_index(const liberty::Group& library) {
    const auto waveforms = library.children("normalized_driver_waveform");
    if (waveforms.empty()) throw CheckError(library.where() + " has no normalized_driver_waveform group");
    return index_values(*waveforms.front());
}

}  // namespace

double KitHeader::supply(const std::string& net) const {
    const auto found = supplies.find(net);
    if (found == supplies.end()) throw CheckError(library + " " + corner + " has no voltage_map entry for " + net);
    return found->second;
}

double KitHeader::ramp(bool rising) const {
    const double lower = rising ? lower_rise : lower_fall;
    const double upper = rising ? upper_rise : upper_fall;
    if (!(lower > 0 && upper < 100 && lower < upper))
        throw CheckError(library + " " + corner + ": slew thresholds " + text::number(lower, 12) + " and " +
                         text::number(upper, 12) + " percent do not form a range inside the rails");
    if (!(reference_slew > 0 && slew_derate > 0 && time_unit > 0))
        throw CheckError(library + " " + corner + ": reference slew, slew derate and time unit must be positive");
    return reference_slew * time_unit * slew_derate / ((upper - lower) / 100);
}

const std::vector<std::string>& compared_attributes() {
    static const std::vector<std::string> attributes = {
        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_fall", "slew_derate_from_library",      "time_unit",
        "voltage_unit",                  "capacitive_load_unit",          "nom_voltage",
        "nom_temperature",
    };
    return attributes;
}

HeaderEntry header_entry(const liberty::Group& library, const std::string& attribute) {
    HeaderEntry entry;
    entry.attribute = attribute;

    // Units by their value in SI, so that 1ns and 1000ps are equal
    if (attribute == "capacitive_load_unit") {
        entry.value = load_unit_farads(library, &entry.shown);
        return entry;
    }
    if (attribute == "time_unit" || attribute == "voltage_unit") {
        const auto unit = library.simple(attribute);
        if (!unit) throw CheckError(library.where() + " has no " + attribute);
        entry.shown = *unit;
        entry.value = attribute == "time_unit" ? time_unit_seconds(*unit) : voltage_unit_volts(*unit);
        return entry;
    }

    entry.value = required_number(library, attribute);
    entry.shown = text::number(entry.value, 12);
    return entry;
}

std::vector<HeaderMismatch> compare_header(const liberty::Group& written, const std::vector<HeaderEntry>& kit) {
    std::vector<HeaderMismatch> mismatches;
    for (const HeaderEntry& expected : kit) {
        std::string shown;
        try {
            const HeaderEntry found = header_entry(written, expected.attribute);
            if (same_value(found.value, expected.value)) continue;
            shown = found.shown;
        } catch (const CheckError& error) {
            shown = written.attribute(expected.attribute) ? "garbled (" + std::string(error.what()) + ")" : "absent";
        }
        mismatches.push_back({expected.attribute, shown, expected.shown});
    }
    return mismatches;
}

std::string model_section(const std::string& corner) {
    static const std::map<std::string, std::string> sections = {
        {"tt", "tt"}, {"ff", "ff"}, {"ss", "ss"}, {"sf", "sf"}, {"fs", "fs"}};

    // Split PROCESS_TEMPERATURE_VOLTAGE
    std::vector<std::string> fields;
    std::size_t start = 0;
    while (true) {
        const std::size_t split = corner.find('_', start);
        fields.push_back(corner.substr(start, split - start));
        if (split == std::string::npos) break;
        start = split + 1;
    }
    const bool empty_field =
        std::any_of(fields.begin(), fields.end(), [](const std::string& field) { return field.empty(); });
    if (fields.size() != 3 || empty_field)
        throw CheckError("corner '" + corner + "' is not of the form PROCESS_TEMPERATURE_VOLTAGE");

    const auto section = sections.find(fields.front());
    if (section == sections.end())
        throw CheckError("corner '" + corner + "' has process code '" + fields.front() +
                         "', which is not tt, ff, ss, sf or fs");
    return section->second;
}

double reference_slew(const std::vector<double>& index) {
    if (index.empty()) throw CheckError("the slew index is empty");
    for (std::size_t position = 0; position < index.size(); ++position) {
        if (!(index[position] > 0)) throw CheckError("slew index entry " + text::number(index[position], 12) + " is not positive");
        if (position > 0 && !(index[position] > index[position - 1]))
            throw CheckError("the slew index does not rise at entry " + text::number(index[position], 12));
    }

    const double target = std::sqrt(index.front() * index.back());
    double best = index.front();
    for (const double entry : index) {
        const double distance = std::fabs(entry - target);
        const double best_distance = std::fabs(best - target);
        if (distance < best_distance || (distance == best_distance && entry < best)) best = entry;
    }
    return best;
}

double time_unit_seconds(const std::string& unit) {
    static const std::map<std::string, double> suffixes = {
        {"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
    const auto [scale, suffix] = split_unit(unit, "time_unit");
    const auto found = suffixes.find(suffix);
    if (found == suffixes.end()) throw CheckError("time_unit '" + unit + "' is not in s, ms, us, ns, ps or fs");
    return scale * found->second;
}

double voltage_unit_volts(const std::string& unit) {
    const auto [scale, suffix] = split_unit(unit, "voltage_unit");
    if (suffix == "V") return scale;
    if (suffix == "mV") return scale * 1e-3;
    throw CheckError("voltage_unit '" + unit + "' is not in V or mV");
}

double load_unit_femtofarads(const liberty::Group& library) {
    return load_unit_farads(library, nullptr) * 1e15;
}

KitHeader read_kit_header(const liberty::Group& library, const std::string& library_name, const std::string& corner,
                          SlewIndexSource source) {
    KitHeader header;
    header.library = library_name;
    header.corner = corner;
    header.model_section = model_section(corner);
    const std::string owner = "kit " + library.where();

    // Refuse the file of another library or corner
    if (library.name() != library_name + "__" + corner)
        throw CheckError(owner + " is not the " + corner + " file of " + library_name);

    // Compared attributes
    try {
        for (const auto& attribute : compared_attributes()) header.entries.push_back(header_entry(library, attribute));
    } catch (const CheckError& error) {
        throw CheckError("kit: " + std::string(error.what()));
    }
    header.lower_rise = header.entries[0].value;
    header.upper_rise = header.entries[1].value;
    header.lower_fall = header.entries[2].value;
    header.upper_fall = header.entries[3].value;
    header.slew_derate = header.entries[4].value;
    header.time_unit = header.entries[5].value;
    const double volts = header.entries[6].value;

    // Operating conditions
    const auto conditions_name = library.simple("default_operating_conditions");
    if (!conditions_name) throw CheckError(owner + " has no default_operating_conditions");
    const liberty::Group* conditions = library.child("operating_conditions", *conditions_name);
    if (!conditions) throw CheckError(owner + " has no operating_conditions group " + *conditions_name);
    header.temperature = required_number(*conditions, "temperature");
    const double voltage = required_number(*conditions, "voltage") * volts;

    // Supplies, each given once
    for (const char* net : supply_nets) {
        bool found = false;
        for (const liberty::Attribute* entry : library.all("voltage_map")) {
            if (entry->values.empty() || text::trim(entry->values[0]) != net) continue;
            const auto value = entry->values.size() == 2 ? parse_number(text::trim(entry->values[1])) : std::nullopt;
            if (!entry->complex || !value)
                throw CheckError(owner + ": voltage_map at line " + std::to_string(entry->line) + " is garbled");
            if (found && !same_value(header.supplies[net], *value * volts))
                throw CheckError(owner + ": voltage_map gives two voltages for " + net);
            header.supplies[net] = *value * volts;
            found = true;
        }
        if (!found) throw CheckError(owner + " has no voltage_map entry for " + net);
    }
    if (!(header.supply("VPWR") > 0) || !same_value(header.supply("VPWR"), voltage))
        throw CheckError(owner + ": VPWR " + text::number(header.supply("VPWR"), 12) +
                         " V differs from the operating_conditions voltage " + text::number(voltage, 12) + " V");

    // Slew index and reference slew
    header.slew_index =
        source == SlewIndexSource::driver_waveform ? driver_waveform_index(library) : delay_table_index(library);
    try {
        header.reference_slew = reference_slew(header.slew_index);
    } catch (const CheckError& error) {
        throw CheckError(owner + ": " + error.what());
    }

    // Refuse thresholds that give no ramp
    header.ramp(true);
    header.ramp(false);
    return header;
}

}  // namespace probecap::check
