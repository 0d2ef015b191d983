// Text helpers
#pragma once

#include <string>
#include <vector>

namespace probecap::text {

std::string lower(std::string text);
std::string trim(const std::string& text);

// Whitespace-separated words of a line
std::vector<std::string> words(const std::string& line);

// Whole field as a finite number, with an optional leading '+', independent of the C locale
bool parse_finite(const std::string& field, double& value);

// Number in printf style: precision significant digits ('g') or decimals ('f').
// A fixed-point value that rounds to zero is printed without its sign.
std::string number(double value, int precision, char conversion = 'g');

}  // namespace probecap::text
