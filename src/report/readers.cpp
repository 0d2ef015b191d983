// Inputs of the findings reports
#include "report/readers.h"

#include <algorithm>
#include <cmath>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "app/commands.h"
#include "util/text.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace probecap::report {

namespace {

// read JSON fields
const json& field(const json& object, const std::string& key, const std::string& where) {
    if (!object.is_object()) throw FindingsError(where + " is not an object");
    const auto found = object.find(key);
    if (found == object.end()) throw FindingsError(where + " has no '" + key + "'");
    return *found;
}

double number_field(const json& object, const std::string& key, const std::string& where) {
    const json& value = field(object, key, where);
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw FindingsError(where + ": '" + key + "' is not a number (" + value.dump() + ")");
    return value.get<double>();
}

std::string string_field(const json& object, const std::string& key, const std::string& where) {
    const json& value = field(object, key, where);
    if (!value.is_string() || value.get<std::string>().empty())
        throw FindingsError(where + ": '" + key + "' is not a name (" + value.dump() + ")");
    return value.get<std::string>();
}

using Vector = std::vector<std::pair<std::string, char>>;

Vector parse_vector(const std::string& text, const std::string& where) {
    Vector vector;
    for (const auto& word : text::words(text)) {
        const std::size_t equals = word.find('=');
        const std::string name = word.substr(0, equals);
        const std::string level = equals == std::string::npos ? "" : word.substr(equals + 1);
        if (name.empty() || (level != "0" && level != "1"))
            throw FindingsError(where + " holds '" + word + "', not NAME=0 or NAME=1");
        for (const auto& [other, value] : vector)
            if (other == name) throw FindingsError(where + " names " + name + " twice");
        vector.emplace_back(name, level[0]);
    }
    if (vector.empty()) throw FindingsError(where + " names no side input");
    return vector;
}

std::string vector_text(const Vector& vector) {
    std::string joined;
    for (const auto& [name, level] : vector) joined += (joined.empty() ? "" : " ") + name + "=" + level;
    return joined;
}

// Count the side inputs in which a held vector differs from the written one.
long vector_distance(const Vector& written, const Vector& held, const std::string& where) {
    if (written.size() != held.size()) throw FindingsError(where + " names other side inputs than 'written'");
    long count = 0;
    for (std::size_t index = 0; index < written.size(); ++index) {
        if (written[index].first != held[index].first)
            throw FindingsError(where + " names other side inputs than 'written', or in another order");
        if (written[index].second != held[index].second) ++count;
    }
    return count;
}

MillerEdge miller_edge(const json& object, const std::string& where) {
    MillerEdge edge;
    const Vector written = parse_vector(string_field(object, "written", where), where + ": 'written'");
    edge.written = vector_text(written);

    const json& distance = field(object, "distance", where);
    if (!distance.is_number_integer() || distance.get<long>() < 1)
        throw FindingsError(where + ": 'distance' is not a positive integer (" + distance.dump() + ")");
    edge.distance = distance.get<long>();

    edge.least_ff = number_field(object, "least_ff", where);
    edge.greatest_ff = number_field(object, "greatest_ff", where);
    const Vector least = parse_vector(string_field(object, "least_held", where), where + ": 'least_held'");
    const Vector greatest = parse_vector(string_field(object, "greatest_held", where), where + ": 'greatest_held'");
    edge.least_held = vector_text(least);
    edge.greatest_held = vector_text(greatest);

    // check the parts against the vectors
    for (const auto& [name, held] : {std::make_pair("least_held", &least), std::make_pair("greatest_held", &greatest)}) {
        const std::string held_where = where + ": '" + name + "'";
        const long count = vector_distance(written, *held, held_where);
        if (count != edge.distance)
            throw FindingsError(held_where + " differs from 'written' in " + std::to_string(count) +
                                " side inputs, 'distance' is " + std::to_string(edge.distance));
    }
    if (edge.least_ff > edge.greatest_ff)
        throw FindingsError(where + ": 'least_ff' " + text::number(edge.least_ff, 6) + " is above 'greatest_ff' " +
                            text::number(edge.greatest_ff, 6));
    if (edge.least_held == edge.greatest_held && edge.least_ff != edge.greatest_ff)
        throw FindingsError(where + ": 'least_held' and 'greatest_held' are one vector with two parts");
    return edge;
}

json parse_json(const std::string& text, const std::string& source) {
    try {
        return json::parse(text);
    } catch (const json::exception& error) {
        throw FindingsError(source + ": " + error.what());
    }
}

}  // namespace

std::string read_input_text(const fs::path& path) {
    if (!fs::is_regular_file(path)) throw FindingsError("missing file " + path.string());
    return app::read_file(path);
}

void check_side_inputs(const kit::KitCell& cell, const std::string& pin, const std::string& vector,
                       const std::string& where) {
    const std::vector<std::string> inputs = cell.input_pins();
    std::size_t next = 0;
    for (const auto& [name, level] : parse_vector(vector, where)) {
        const auto found = std::find(inputs.begin(), inputs.end(), name);
        if (found == inputs.end() || name == pin) throw FindingsError(where + ": " + name + " is not a side input");
        const auto index = static_cast<std::size_t>(found - inputs.begin());
        if (index < next) throw FindingsError(where + ": " + name + " is out of Liberty pin order");
        next = index + 1;
    }
}

Limits parse_limits(const std::string& text, const std::string& source) {
    toml::table root;
    try {
        root = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        throw FindingsError(source + ": " + std::string(error.description()));
    }
    const toml::table* capacitance = root["capacitance"].as_table();
    if (!capacitance) throw FindingsError(source + ": no [capacitance] table");

    const auto number = [&](const std::string& key) {
        const toml::node* node = capacitance->get(key);
        if (!node) throw FindingsError(source + ": [capacitance] has no " + key);
        const std::optional<double> value = node->value<double>();
        if (!value || !positive_finite(*value))
            throw FindingsError(source + ": [capacitance] " + key + " is not a positive number");
        return *value;
    };
    Limits limits;
    try {
        limits.direct = check::parse_bound(text, source);
    } catch (const std::exception& error) {
        throw FindingsError(error.what());
    }
    if (!positive_finite(limits.direct.percent) || !positive_finite(limits.direct.femtofarads))
        throw FindingsError(source + ": [capacitance] direct_bound_pct and direct_bound_ff must be positive numbers");
    limits.kit_median_percent = number("kit_median_pct_plain");
    limits.kit_median_extracted_percent = number("kit_median_pct_extracted");
    return limits;
}

Limits read_limits(const fs::path& path) { return parse_limits(read_input_text(path), path.string()); }

CellResult parse_cell_result(const std::string& text, const std::string& source) {
    const json root = parse_json(text, source);
    CellResult result;
    result.library = string_field(root, "library", source);
    result.corner = string_field(root, "corner", source);
    result.cell = string_field(root, "cell", source);
    result.key = string_field(root, "key", source);
    result.ngspice = string_field(root, "ngspice", source);

    const json& ramp = field(root, "ramp_s", source);
    result.ramp_seconds = {number_field(ramp, "rise", source + " ramp_s"),
                           number_field(ramp, "fall", source + " ramp_s")};
    if (!positive_finite(result.ramp_seconds.rise) || !positive_finite(result.ramp_seconds.fall))
        throw FindingsError(source + ": ramp_s is not positive");

    // read Miller parts
    const json& miller = field(root, "miller", source);
    if (!miller.is_object() || miller.empty()) throw FindingsError(source + ": 'miller' holds no pin");
    for (const auto& [pin, part] : miller.items()) {
        const std::string where = source + " miller " + pin;
        if (part.is_string() && part.get<std::string>() == "none") {
            result.miller[pin] = std::nullopt;
        } else if (part.is_object()) {
            result.miller[pin] = MillerPart{miller_edge(field(part, "rise", where), where + " rise"),
                                            miller_edge(field(part, "fall", where), where + " fall")};
        } else {
            throw FindingsError(where + " is neither \"none\" nor a part per edge (" + part.dump() + ")");
        }
    }
    return result;
}

CellResult read_cell_result(const fs::path& path) { return parse_cell_result(read_input_text(path), path.string()); }

std::map<std::string, EdgeValues> parse_result_written(const std::string& text, const std::string& source) {
    const json root = parse_json(text, source);
    const json& written = field(root, "written", source);
    if (!written.is_object() || written.empty()) throw FindingsError(source + ": 'written' holds no pin");
    std::map<std::string, EdgeValues> values;
    for (const auto& [pin, edges] : written.items()) {
        const std::string where = source + " written " + pin;
        const EdgeValues value{number_field(edges, "rise_ff", where), number_field(edges, "fall_ff", where)};
        if (!positive_finite(value.rise) || !positive_finite(value.fall))
            throw FindingsError(where + ": a value is not positive");
        values[pin] = value;
    }
    return values;
}

namespace {

// one capacitive_load_unit of a written library in fF
double load_unit_femtofarads(const kit::LibertyGroup& library) {
    const kit::LibertyAttribute* unit = library.attribute("capacitive_load_unit");
    const std::string where = "library " + library.name();
    if (!unit) throw FindingsError(where + " has no capacitive_load_unit");
    if (!unit->is_complex || unit->values.size() != 2)
        throw FindingsError(where + ": capacitive_load_unit at line " + std::to_string(unit->line) + " is garbled");
    try {
        return kit::capacitance_unit_in_farads(std::stod(unit->values[0]), text::trim(unit->values[1])) * 1e15;
    } catch (const std::exception& error) {
        throw FindingsError(where + ": capacitive_load_unit at line " + std::to_string(unit->line) + ": " +
                            error.what());
    }
}

std::map<std::string, EdgeValues> written_pins(const kit::LibertyGroup& cell, double unit_femtofarads) {
    std::map<std::string, EdgeValues> pins;
    for (const kit::LibertyGroup* pin : cell.children("pin")) {
        const std::string where = "cell " + cell.name() + " pin " + pin->name();
        const auto direction = pin->simple("direction");
        if (!direction) throw FindingsError(where + " has no direction");
        if (*direction != "input" && !pin->attribute("three_state")) continue;

        std::optional<double> rise, fall;
        try {
            rise = pin->number("rise_capacitance");
            fall = pin->number("fall_capacitance");
        } catch (const kit::LibertyError& error) {
            throw FindingsError(where + ": " + error.what());
        }
        if (!rise) throw FindingsError(where + " has no rise_capacitance");
        if (!fall) throw FindingsError(where + " has no fall_capacitance");
        pins[pin->name()] = {*rise * unit_femtofarads, *fall * unit_femtofarads};
    }
    return pins;
}

}  // namespace

kit::LibertyGroup read_written_library(const fs::path& path, const std::set<std::string>& cells) {
    if (!fs::is_regular_file(path)) throw FindingsError("missing written library " + path.string());
    try {
        return kit::read_liberty(path, cells);
    } catch (const std::exception& error) {
        throw FindingsError(path.string() + ": " + error.what());
    }
}

std::map<std::string, EdgeValues> written_cell_values(const kit::LibertyGroup& library, const kit::KitCell& kit_cell,
                                                      const std::string& source) {
    const kit::LibertyGroup* cell = library.child("cell", kit_cell.name);
    if (!cell) throw FindingsError(source + " has no cell " + kit_cell.name);

    std::map<std::string, EdgeValues> written;
    try {
        written = written_pins(*cell, load_unit_femtofarads(library));
    } catch (const std::exception& error) {
        throw FindingsError(source + ": " + error.what());
    }

    // match the pins the kit cell measures
    std::map<std::string, EdgeValues> values;
    for (const auto& pin : kit_cell.pins) {
        if (!pin.measured()) continue;
        const std::string where = source + " cell " + kit_cell.name + " pin " + pin.name;
        if (!cell->child("pin", pin.name)) throw FindingsError(source + " cell " + kit_cell.name + " has no pin " + pin.name);
        const auto found = written.find(pin.name);
        if (found == written.end()) throw FindingsError(where + " is written as neither input nor three-state");
        values[pin.name] = {found->second.rise, found->second.fall};
    }
    for (const auto& [pin, edges] : written)
        if (!values.count(pin))
            throw FindingsError(source + " cell " + kit_cell.name + " pin " + pin +
                                " carries a capacitance, but the kit cell does not measure it");
    return values;
}

CornerKit parse_corner_kit(const std::string& text, const std::string& source) {
    const json root = parse_json(text, source);
    CornerKit corner;
    try {
        corner.record = kit::corner_from_json(field(root, "record", source));
        for (const auto& [name, cell] : field(root, "cells", source).items())
            corner.cells[name] = kit::kit_cell_from_json(cell);
        corner.unit_femtofarads = corner.record.capacitive_load_farads() * 1e15;
    } catch (const FindingsError&) {
        throw;
    } catch (const std::exception& error) {
        throw FindingsError(source + ": " + error.what());
    }
    if (!positive_finite(corner.unit_femtofarads))
        throw FindingsError(source + ": capacitive load unit is not positive");
    return corner;
}

CornerKit read_corner_kit(const fs::path& path) { return parse_corner_kit(read_input_text(path), path.string()); }

}  // namespace probecap::report
