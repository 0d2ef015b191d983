// SPICE numbers
#include "spice/value.h"

#include <cctype>
#include <cmath>
#include <cstdlib>

#include "util/text.h"

namespace probecap::spice {

namespace {

bool is_digit(char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; }
bool is_letter(char c) { return std::isalpha(static_cast<unsigned char>(c)) != 0; }

// Length of the leading number: sign, mantissa and exponent; 0 when there is none
std::size_t number_length(const std::string& text) {
    std::size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;

    std::size_t digits = 0;
    while (i < text.size() && is_digit(text[i])) ++i, ++digits;
    if (i < text.size() && text[i] == '.') {
        ++i;
        while (i < text.size() && is_digit(text[i])) ++i, ++digits;
    }
    if (digits == 0) return 0;

    // Take an exponent only when digits follow, otherwise the e is a unit letter
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        std::size_t exponent = i + 1;
        if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-')) ++exponent;
        if (exponent < text.size() && is_digit(text[exponent])) {
            while (exponent < text.size() && is_digit(text[exponent])) ++exponent;
            i = exponent;
        }
    }
    return i;
}

// Scale of a suffix as a power of ten, with the letters it takes
struct Scale {
    int exponent = 0;
    double factor = 1;
    std::size_t taken = 0;
};

Scale scale_of(const std::string& rest) {
    const std::string suffix = text::lower(rest);
    if (suffix.compare(0, 3, "meg") == 0) return {6, 1, 3};
    if (suffix.compare(0, 3, "mil") == 0) return {-6, 25.4, 3};
    switch (suffix.empty() ? '\0' : suffix[0]) {
        case 't': return {12, 1, 1};
        case 'g': return {9, 1, 1};
        case 'k': return {3, 1, 1};
        case 'm': return {-3, 1, 1};
        case 'u': return {-6, 1, 1};
        case 'n': return {-9, 1, 1};
        case 'p': return {-12, 1, 1};
        case 'f': return {-15, 1, 1};
        case 'a': return {-18, 1, 1};
        default: return {};
    }
}

}  // namespace

std::optional<double> parse_spice_value(const std::string& text) {
    const std::size_t length = number_length(text);
    if (length == 0) return std::nullopt;

    // Read the mantissa and exponent
    const std::string number = text.substr(0, length);
    char* end = nullptr;
    const double mantissa = std::strtod(number.c_str(), &end);
    if (end != number.c_str() + number.size()) return std::nullopt;

    // Apply the suffix; only unit letters may follow it
    const std::string rest = text.substr(length);
    const Scale scale = scale_of(rest);
    for (std::size_t i = scale.taken; i < rest.size(); ++i)
        if (!is_letter(rest[i])) return std::nullopt;

    // Divide by an exact power of ten, so 650000u reads as 0.65 and not one bit off
    const double power = std::pow(10.0, std::abs(scale.exponent));
    double value = mantissa * scale.factor;
    value = scale.exponent < 0 ? value / power : value * power;
    if (!std::isfinite(value)) return std::nullopt;
    return value;
}

}  // namespace probecap::spice
