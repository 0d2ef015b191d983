// Written library of the direct check
#include "check/written.h"

#include <set>

#include "check/common.h"
#include "check/header.h"

namespace probecap::check {

std::map<std::string, WrittenPin> read_written_cell(const liberty::Group* cell, const std::string& short_name,
                                                    const CellConditions& conditions, double unit_femtofarads,
                                                    std::vector<MissingValue>& missing) {
    std::set<std::string> measured;
    for (const auto& condition : conditions.conditions) measured.insert(condition.pin);

    std::map<std::string, WrittenPin> pins;
    if (!cell) {
        for (const auto& pin : measured) {
            missing.push_back({short_name, pin, "rise", "cell not in the written library"});
            missing.push_back({short_name, pin, "fall", "cell not in the written library"});
        }
        return pins;
    }

    // Refuse a written input or three-state output that the conditions do not measure
    for (const liberty::Group* pin : cell->children("pin")) {
        const auto direction = pin->simple("direction");
        if (!direction) throw CheckError(cell->where() + ": " + pin->where() + " has no direction");
        const bool taken = *direction == "input" || pin->attribute("three_state");
        if (taken && !measured.count(pin->name()))
            throw CheckError(cell->where() + ": written pin " + pin->name() + " has no condition");
    }

    for (const auto& name : measured) {
        const liberty::Group* pin = cell->child("pin", name);
        const bool taken = pin && (pin->simple("direction") == "input" || pin->attribute("three_state"));
        if (!taken) {
            const std::string reason = pin ? "pin is not an input or three-state output" : "pin not written";
            missing.push_back({short_name, name, "rise", reason});
            missing.push_back({short_name, name, "fall", reason});
            continue;
        }

        WrittenPin& values = pins[name];
        for (const char* edge : {"rise", "fall"}) {
            const std::string attribute = std::string(edge) + "_capacitance";
            const auto value = pin->number(attribute);
            if (!value) {
                missing.push_back({short_name, name, edge, "no " + attribute});
                continue;
            }
            (std::string(edge) == "rise" ? values.rise : values.fall) = *value * unit_femtofarads;
        }
    }
    return pins;
}

WrittenLibrary read_written_library(const liberty::Group& library, const std::string& library_name,
                                    const std::vector<std::string>& cells,
                                    const std::map<std::string, CellConditions>& conditions) {
    WrittenLibrary written;
    const double unit = load_unit_femtofarads(library);
    for (const auto& cell : cells) {
        const auto entry = conditions.find(cell);
        if (entry == conditions.end()) throw CheckError("no conditions for " + cell + " in check/conditions.toml");

        std::set<std::string> measured;
        for (const auto& condition : entry->second.conditions) measured.insert(condition.pin);
        written.expected += 2 * measured.size();

        const liberty::Group* group = library.child("cell", library_name + "__" + cell);
        written.cells[cell] = read_written_cell(group, cell, entry->second, unit, written.missing);
        for (const auto& [pin, values] : written.cells[cell])
            written.found += (values.rise ? 1 : 0) + (values.fall ? 1 : 0);
    }
    return written;
}

}  // namespace probecap::check
