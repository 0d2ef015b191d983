// Text helpers
#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace probecap::text {

bool parse_finite(const std::string& field, double& value) {
    const char* begin = field.data();
    const char* end = begin + field.size();
    // take one leading '+', but not before a sign of its own
    if (begin != end && *begin == '+') {
        ++begin;
        if (begin != end && *begin == '-') return false;
    }
    auto [stop, error] = std::from_chars(begin, end, value);
    return error == std::errc() && stop == end && std::isfinite(value);
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text) {
    const std::size_t start = text.find_first_not_of(" \t\r\n");
    if (start == std::string::npos) return "";
    const std::size_t end = text.find_last_not_of(" \t\r\n");
    return text.substr(start, end - start + 1);
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> out;
    std::string word;
    while (stream >> word) out.push_back(word);
    return out;
}

std::string number(double value, int precision, char conversion) {
    if (conversion != 'g' && conversion != 'f')
        throw std::invalid_argument(std::string("number: conversion '") + conversion + "' is not g or f");
    if (conversion == 'f' && std::fabs(value) < 0.5 * std::pow(10.0, -precision)) value = 0;
    char buffer[64];
    const char format[] = {'%', '.', '*', conversion, '\0'};
    std::snprintf(buffer, sizeof buffer, format, precision, value);
    return buffer;
}

}  // namespace probecap::text
