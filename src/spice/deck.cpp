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


}  // namespace probecap::spice
