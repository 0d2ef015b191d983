// Deck template expansion
#include "spice/deck.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <set>
#include <system_error>

namespace probecap::spice {

namespace {

bool is_name_char(char c) {
    return (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
}

std::string join(const std::set<std::string>& names) {
    std::string text;
    for (const auto& name : names) {
        if (!text.empty()) text += ", ";
        text += name;
    }
    return text;
}

}  // namespace

std::string expand_template(const std::string& text, const std::map<std::string, std::string>& values) {
    std::string result;
    result.reserve(text.size());
    std::set<std::string> used;
    std::set<std::string> missing;

    std::size_t position = 0;
    while (true) {
        std::size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            result.append(text, position, std::string::npos);
            break;
        }
        result.append(text, position, open - position);

        // Scan the name
        std::size_t end = open + 2;
        while (end < text.size() && is_name_char(text[end])) ++end;
        if (end == open + 2 || text.compare(end, 2, "}}") != 0) {
            std::size_t line_end = text.find('\n', open);
            throw DeckError("malformed placeholder in deck template: " +
                            text.substr(open, std::min<std::size_t>(line_end - open, 40)));
        }
        std::string name = text.substr(open + 2, end - open - 2);

        // Substitute the value without rescanning it
        auto found = values.find(name);
        if (found == values.end()) {
            missing.insert(name);
        } else {
            used.insert(name);
            result += found->second;
        }
        position = end + 2;
    }

    if (!missing.empty()) throw DeckError("deck template placeholder without a value: " + join(missing));

    std::set<std::string> unused;
    for (const auto& [name, value] : values) {
        if (!used.count(name)) unused.insert(name);
    }
    if (!unused.empty()) throw DeckError("value never used by the deck template: " + join(unused));

    return result;
}

std::string spice_number(double value) {
    if (!std::isfinite(value)) throw DeckError("a deck number must be finite");

    // Raise the precision until the text reads back as the same double
    char buffer[64];
    for (int precision = 1; precision <= 17; ++precision) {
        auto written = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::general, precision);
        if (written.ec != std::errc()) throw DeckError("cannot format a deck number");
        double back = 0;
        auto read = std::from_chars(buffer, written.ptr, back);
        if (read.ec == std::errc() && back == value) return std::string(buffer, written.ptr);
    }
    throw DeckError("cannot format a deck number");
}

}  // namespace probecap::spice
