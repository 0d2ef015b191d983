// Direct check errors and numbers
#pragma once

#include <optional>
#include <stdexcept>
#include <string>

namespace probecap::check {

struct CheckError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Whole token as a finite number, with an optional leading '+'; nothing on any other text.
std::optional<double> parse_number(const std::string& text);

}  // namespace probecap::check
