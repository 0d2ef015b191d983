// Liberty writer
#include "liberty/writer.h"
#include "util/text.h"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace probecap::liberty {

namespace {

std::string quoted(const std::string& text) { return "\"" + text + "\""; }

}  // namespace

std::string liberty_number(double value) {
    if (!std::isfinite(value)) throw std::invalid_argument("liberty_number: value is not finite");
    return text::number(value, 7);
}

std::string library_name(const kit::CornerRecord& record, const std::string& scenario) {
    if (scenario.empty()) throw std::invalid_argument("library_name: empty scenario");
    const std::string suffix = scenario == "fresh" ? "probecap" : scenario;
    return record.kit_library_name + "__" + suffix;
}

std::string write_header(const kit::CornerRecord& record, const std::string& scenario,
                         const std::string& generator_note, const std::vector<std::string>& comment_lines) {
    std::ostringstream out;
    const std::string indent = "    ";

    // provenance
    for (const auto& line : comment_lines)
        if (line.find("*/") != std::string::npos || line.find('\n') != std::string::npos)
            throw std::invalid_argument("write_header: comment line would break the comment: " + line);
    if (generator_note.find("*/") != std::string::npos)
        throw std::invalid_argument("write_header: the generator note would close the comment");
    if (comment_lines.empty()) {
        out << "/* " << generator_note << " */\n";
    } else {
        out << "/* " << generator_note << "\n";
        for (const auto& line : comment_lines) out << " * " << line << "\n";
        out << " */\n";
    }
    out << "library (" << quoted(library_name(record, scenario)) << ") {\n";
    out << indent << "technology (\"cmos\");\n";
    out << indent << "delay_model : \"table_lookup\";\n";

    // units
    out << indent << "time_unit : " << quoted(record.time_unit) << ";\n";
    out << indent << "voltage_unit : " << quoted(record.voltage_unit) << ";\n";
    out << indent << "capacitive_load_unit (" << liberty_number(record.capacitive_load_scale) << ", "
        << quoted(record.capacitive_load_name) << ");\n";

    // slew thresholds and derate
    out << indent << "slew_lower_threshold_pct_rise : " << liberty_number(record.slew.lower_rise) << ";\n";
    out << indent << "slew_upper_threshold_pct_rise : " << liberty_number(record.slew.upper_rise) << ";\n";
    out << indent << "slew_lower_threshold_pct_fall : " << liberty_number(record.slew.lower_fall) << ";\n";
    out << indent << "slew_upper_threshold_pct_fall : " << liberty_number(record.slew.upper_fall) << ";\n";
    out << indent << "slew_derate_from_library : " << liberty_number(record.slew_derate) << ";\n";

    // operating point
    out << indent << "nom_process : " << liberty_number(record.nom_process) << ";\n";
    out << indent << "nom_temperature : " << liberty_number(record.nom_temperature) << ";\n";
    out << indent << "nom_voltage : " << liberty_number(record.nom_voltage) << ";\n";
    out << indent << "operating_conditions (" << quoted(record.operating_conditions) << ") {\n";
    out << indent << indent << "process : " << liberty_number(record.nom_process) << ";\n";
    out << indent << indent << "temperature : " << liberty_number(record.temperature) << ";\n";
    out << indent << indent << "voltage : " << liberty_number(record.voltage) << ";\n";
    out << indent << "}\n";
    out << indent << "default_operating_conditions : " << quoted(record.operating_conditions) << ";\n";

    // supply nets
    for (const auto& [net, volts] : record.voltage_map)
        out << indent << "voltage_map (" << net << ", " << liberty_number(volts) << ");\n";
    return out.str();
}

std::string write_cell(const kit::KitCell& cell, const kit::CornerRecord& record,
                       const std::map<std::string, PinCapacitance>& measured) {
    const double unit = record.capacitive_load_farads();
    const std::string i1 = "    ", i2 = "        ", i3 = "            ";
    std::ostringstream out;

    out << i1 << "cell (" << quoted(cell.name) << ") {\n";
    out << i2 << "area : " << liberty_number(cell.area) << ";\n";

    // supply pins
    for (const auto& pg : cell.pg_pins) {
        out << i2 << "pg_pin (" << quoted(pg.name) << ") {\n";
        out << i3 << "pg_type : " << quoted(pg.pg_type) << ";\n";
        out << i3 << "voltage_name : " << quoted(pg.voltage_name) << ";\n";
        out << i2 << "}\n";
    }

    // state groups
    for (const auto& group : cell.state_groups) {
        out << i2 << group.type << " (";
        for (std::size_t k = 0; k < group.names.size(); ++k)
            out << (k ? ", " : "") << quoted(group.names[k]);
        out << ") {\n";
        for (const auto& [name, value] : group.attributes)
            out << i3 << name << " : " << quoted(value) << ";\n";
        out << i2 << "}\n";
    }

    // signal pins
    for (const auto& pin : cell.pins) {
        out << i2 << "pin (" << quoted(pin.name) << ") {\n";
        out << i3 << "direction : " << quoted(pin.direction) << ";\n";
        if (pin.clock) out << i3 << "clock : \"true\";\n";
        if (!pin.function.empty()) out << i3 << "function : " << quoted(pin.function) << ";\n";
        if (!pin.three_state.empty()) out << i3 << "three_state : " << quoted(pin.three_state) << ";\n";
        if (pin.measured()) {
            auto found = measured.find(pin.name);
            if (found == measured.end())
                throw std::runtime_error("write_cell: no measured value for " + cell.name + " pin " + pin.name);
            const double rise = found->second.rise / unit;
            const double fall = found->second.fall / unit;
            if (!(rise > 0) || !(fall > 0))
                throw std::runtime_error("write_cell: non-positive capacitance on " + cell.name + " pin " + pin.name);
            out << i3 << "capacitance : " << liberty_number(0.5 * (rise + fall)) << ";\n";
            out << i3 << "rise_capacitance : " << liberty_number(rise) << ";\n";
            out << i3 << "fall_capacitance : " << liberty_number(fall) << ";\n";
        }
        if (!pin.related_power_pin.empty())
            out << i3 << "related_power_pin : " << quoted(pin.related_power_pin) << ";\n";
        if (!pin.related_ground_pin.empty())
            out << i3 << "related_ground_pin : " << quoted(pin.related_ground_pin) << ";\n";
        out << i2 << "}\n";
    }
    out << i1 << "}\n";
    return out.str();
}

}  // namespace probecap::liberty
