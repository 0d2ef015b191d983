// Liberty writer
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/cell_info.h"
#include "kit/corner.h"

namespace probecap::liberty {

// Measured capacitance of one pin, in farads
struct PinCapacitance {
    double rise = 0;
    double fall = 0;
};

// Library name: the kit's with __probecap (fresh) or __SCENARIO appended.
std::string library_name(const kit::CornerRecord& record, const std::string& scenario);

// Library group opening and header attributes, without the closing brace. The comment lines
// follow the generator note in the opening comment; none may close the comment.
std::string write_header(const kit::CornerRecord& record, const std::string& scenario,
                         const std::string& generator_note, const std::vector<std::string>& comment_lines = {});

// One cell group. Every input and three-state pin of the cell must have a value;
// capacitance is the mean of rise and fall, all in the library's capacitive_load_unit.
std::string write_cell(const kit::KitCell& cell, const kit::CornerRecord& record,
                       const std::map<std::string, PinCapacitance>& measured);

// Number as written in the library: seven significant digits.
std::string liberty_number(double value);

}  // namespace probecap::liberty
