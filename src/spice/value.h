// SPICE numbers
#pragma once

#include <optional>
#include <string>

namespace probecap::spice {

// A SPICE number with an optional scale suffix (a f p n u m k meg g t mil, any case).
// Letters after the suffix are a unit and are ignored, as ngspice does ("10pF", "650000u").
// Nothing when the text is not such a number.
std::optional<double> parse_spice_value(const std::string& text);

}  // namespace probecap::spice
