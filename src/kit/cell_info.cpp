// Kit cell info
#include "kit/cell_info.h"

#include <stdexcept>

namespace probecap::kit {

namespace {

std::string at_line(const LibertyGroup& group)
{
    return group.type + " " + group.name() + " at line " + std::to_string(group.line);
}

KitPin read_pin(const LibertyGroup& group, const std::string& name, const std::string& cell_name)
{
    KitPin pin;
    pin.name = name;

    // check the direction
    const auto direction = group.simple("direction");
    if (!direction)
        throw LibertyError("cell " + cell_name + ": " + at_line(group) + " has no direction");
    if (*direction != "input" && *direction != "output" && *direction != "inout" && *direction != "internal")
        throw LibertyError("cell " + cell_name + ": " + at_line(group) + " has unknown direction '" + *direction + "'");
    pin.direction = *direction;

    // copy logic attributes
    pin.function = group.simple("function").value_or("");
    pin.three_state = group.simple("three_state").value_or("");
    const std::string clock = group.simple("clock").value_or("false");
    if (clock != "true" && clock != "false")
        throw LibertyError("cell " + cell_name + ": " + at_line(group) + " has clock '" + clock +
                           "', expected true or false");
    pin.clock = clock == "true";
    pin.related_power_pin = group.simple("related_power_pin").value_or("");
    pin.related_ground_pin = group.simple("related_ground_pin").value_or("");

    // keep the shipped capacitance
    pin.kit_capacitance = group.number("capacitance");
    pin.kit_rise_capacitance = group.number("rise_capacitance");
    pin.kit_fall_capacitance = group.number("fall_capacitance");
    return pin;
}

nlohmann::json optional_json(const std::optional<double>& value)
{
    return value ? nlohmann::json(*value) : nlohmann::json(nullptr);
}

std::optional<double> optional_from_json(const nlohmann::json& value)
{
    if (value.is_null())
        return std::nullopt;
    return value.get<double>();
}

}  // namespace

const KitPin& KitCell::pin(const std::string& pin_name) const
{
    for (const auto& candidate : pins)
        if (candidate.name == pin_name)
            return candidate;
    throw std::out_of_range("cell " + name + " has no pin " + pin_name);
}

std::vector<std::string> KitCell::input_pins() const
{
    std::vector<std::string> names;
    for (const auto& candidate : pins)
        if (candidate.direction == "input")
            names.push_back(candidate.name);
    return names;
}

std::vector<std::string> KitCell::output_pins() const
{
    std::vector<std::string> names;
    for (const auto& candidate : pins)
        if (candidate.direction == "output" || candidate.direction == "inout")
            names.push_back(candidate.name);
    return names;
}

std::vector<std::string> KitCell::measured_pins() const
{
    std::vector<std::string> names;
    for (const auto& candidate : pins)
        if (candidate.measured())
            names.push_back(candidate.name);
    return names;
}

KitCell read_kit_cell(const LibertyGroup& library, const std::string& cell_name)
{
    const LibertyGroup* group = library.child("cell", cell_name);
    if (!group)
        throw LibertyError("cell " + cell_name + " is not in kit library " + library.name() +
                           " (or was left out by the cell filter)");

    KitCell cell;
    cell.name = cell_name;

    for (const auto& child : group->groups) {
        // Refuse bus and bundle pins, because their bits would otherwise go missing from the pin list.
        if (child.type == "bus" || child.type == "bundle")
            throw LibertyError("cell " + cell_name + ": " + at_line(child) + " is not supported (bus and bundle pins)");

        if (child.type == "pg_pin") {
            KitPgPin pg_pin;
            pg_pin.name = child.name();
            const auto pg_type = child.simple("pg_type");
            const auto voltage_name = child.simple("voltage_name");
            if (!pg_type || !voltage_name)
                throw LibertyError("cell " + cell_name + ": " + at_line(child) + " needs pg_type and voltage_name");
            pg_pin.pg_type = *pg_type;
            pg_pin.voltage_name = *voltage_name;
            cell.pg_pins.push_back(pg_pin);
        } else if (child.type == "pin") {
            if (child.names.empty())
                throw LibertyError("cell " + cell_name + ": pin group at line " + std::to_string(child.line) +
                                   " has no name");
            for (const auto& pin_name : child.names)
                cell.pins.push_back(read_pin(child, pin_name, cell_name));
        } else if (child.type == "ff" || child.type == "latch") {
            KitStateGroup state;
            state.type = child.type;
            state.names = child.names;
            for (const auto& attribute : child.attributes)
                if (!attribute.is_complex && !attribute.values.empty())
                    state.attributes.emplace_back(attribute.name, attribute.values.front());
            cell.state_groups.push_back(state);
        }
    }
    return cell;
}

nlohmann::json to_json(const KitCell& cell)
{
    nlohmann::json pg_pins = nlohmann::json::array();
    for (const auto& pg_pin : cell.pg_pins)
        pg_pins.push_back({{"name", pg_pin.name}, {"pg_type", pg_pin.pg_type}, {"voltage_name", pg_pin.voltage_name}});

    nlohmann::json pins = nlohmann::json::array();
    for (const auto& pin : cell.pins) {
        pins.push_back({
            {"name", pin.name},
            {"direction", pin.direction},
            {"function", pin.function},
            {"three_state", pin.three_state},
            {"clock", pin.clock},
            {"related_power_pin", pin.related_power_pin},
            {"related_ground_pin", pin.related_ground_pin},
            {"kit_capacitance", optional_json(pin.kit_capacitance)},
            {"kit_rise_capacitance", optional_json(pin.kit_rise_capacitance)},
            {"kit_fall_capacitance", optional_json(pin.kit_fall_capacitance)},
        });
    }

    nlohmann::json state_groups = nlohmann::json::array();
    for (const auto& state : cell.state_groups) {
        nlohmann::json attributes = nlohmann::json::array();
        for (const auto& [name, value] : state.attributes)
            attributes.push_back({name, value});
        state_groups.push_back({{"type", state.type}, {"names", state.names}, {"attributes", attributes}});
    }

    return {
        {"name", cell.name},
        {"area", cell.area},
        {"pg_pins", pg_pins},
        {"pins", pins},
        {"state_groups", state_groups},
    };
}

KitCell kit_cell_from_json(const nlohmann::json& json)
{
    KitCell cell;
    cell.name = json.at("name").get<std::string>();
    cell.area = json.at("area").get<double>();

    for (const auto& entry : json.at("pg_pins")) {
        KitPgPin pg_pin;
        pg_pin.name = entry.at("name").get<std::string>();
        pg_pin.pg_type = entry.at("pg_type").get<std::string>();
        pg_pin.voltage_name = entry.at("voltage_name").get<std::string>();
        cell.pg_pins.push_back(pg_pin);
    }

    for (const auto& entry : json.at("pins")) {
        KitPin pin;
        pin.name = entry.at("name").get<std::string>();
        pin.direction = entry.at("direction").get<std::string>();
        pin.function = entry.at("function").get<std::string>();
        pin.three_state = entry.at("three_state").get<std::string>();
        pin.clock = entry.at("clock").get<bool>();
        pin.related_power_pin = entry.at("related_power_pin").get<std::string>();
        pin.related_ground_pin = entry.at("related_ground_pin").get<std::string>();
        pin.kit_capacitance = optional_from_json(entry.at("kit_capacitance"));
        pin.kit_rise_capacitance = optional_from_json(entry.at("kit_rise_capacitance"));
        pin.kit_fall_capacitance = optional_from_json(entry.at("kit_fall_capacitance"));
        cell.pins.push_back(pin);
    }

    for (const auto& entry : json.at("state_groups")) {
        KitStateGroup state;
        state.type = entry.at("type").get<std::string>();
        state.names = entry.at("names").get<std::vector<std::string>>();
        for (const auto& attribute : entry.at("attributes"))
            state.attributes.emplace_back(attribute.at(0).get<std::string>(), attribute.at(1).get<std::string>());
        cell.state_groups.push_back(state);
    }
    return cell;
}

}  // namespace probecap::kit
