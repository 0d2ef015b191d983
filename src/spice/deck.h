// Deck template expansion
#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace probecap::spice {

struct DeckError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Replace every {{NAME}} in the template. A placeholder without a value, or a value
// that the template never uses, throws DeckError.
std::string expand_template(const std::string& text, const std::map<std::string, std::string>& values);


}  // namespace probecap::spice
