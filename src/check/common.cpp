// Direct check errors and numbers
#include "check/common.h"

#include <cctype>
#include <cmath>
#include <cstdlib>

namespace probecap::check {

std::optional<double> parse_number(const std::string& text) {
    // Refuse leading blanks and the hexadecimal forms that strtod would take
    if (text.empty() || std::isspace(static_cast<unsigned char>(text.front()))) return std::nullopt;
    if (text.find_first_of("xX") != std::string::npos) return std::nullopt;

    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value)) return std::nullopt;
    return value;
}

}  // namespace probecap::check
