// Written library of the direct check
#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "check/conditions.h"
#include "check/liberty.h"

namespace probecap::check {

// Written values of one pin in fF, absent where the library lacks them
struct WrittenPin {
    std::optional<double> rise;
    std::optional<double> fall;
};

struct MissingValue {
    std::string cell;  // short name
    std::string pin;
    std::string edge;  // rise or fall
    std::string reason;
};

struct WrittenLibrary {
    std::map<std::string, std::map<std::string, WrittenPin>> cells;  // short cell name, pin
    std::vector<MissingValue> missing;
    std::size_t expected = 0;  // pin edges named by the conditions
    std::size_t found = 0;
};

// Pins of the conditions in one written cell group, or every pin missing when the group is
// null. Throws when a pin has no direction, a value is garbled, or a written input or
// three-state output has no condition.
std::map<std::string, WrittenPin> read_written_cell(const liberty::Group* cell, const std::string& short_name,
                                                    const CellConditions& conditions, double unit_femtofarads,
                                                    std::vector<MissingValue>& missing);

// Every pin and edge of the given cells (short names, LIBRARY__CELL in the file). Throws
// when a cell has no conditions.
WrittenLibrary read_written_library(const liberty::Group& library, const std::string& library_name,
                                    const std::vector<std::string>& cells,
                                    const std::map<std::string, CellConditions>& conditions);

}  // namespace probecap::check
