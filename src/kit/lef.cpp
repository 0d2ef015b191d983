// LEF cell area
#include "kit/lef.h"

#include <charconv>
#include <cmath>
#include <optional>
#include <stdexcept>
#include <string_view>
#include <vector>

#include "kit/liberty_reader.h"

namespace probecap::kit {

namespace {

struct LefToken {
    std::string_view text;
    int line = 0;
};

// Split LEF text into blank-separated tokens, dropping '#' comments.
std::vector<LefToken> tokenize(const std::string& text)
{
    std::vector<LefToken> tokens;
    int line = 1;
    std::size_t position = 0;
    while (position < text.size()) {
        const char c = text[position];
        if (c == '\n') {
            ++line;
            ++position;
        } else if (c == ' ' || c == '\t' || c == '\r') {
            ++position;
        } else if (c == '#') {
            while (position < text.size() && text[position] != '\n')
                ++position;
        } else {
            const std::size_t start = position;
            while (position < text.size() && text[position] != ' ' && text[position] != '\t' &&
                   text[position] != '\r' && text[position] != '\n')
                ++position;
            tokens.push_back({std::string_view(text).substr(start, position - start), line});
        }
    }
    return tokens;
}

std::optional<double> parse_length(std::string_view text)
{
    double value = 0;
    const auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (error != std::errc() || end != text.data() + text.size() || !std::isfinite(value) || !(value > 0))
        return std::nullopt;
    return value;
}

}  // namespace

double lef_cell_area(const std::string& lef_text, const std::string& macro)
{
    const std::vector<LefToken> tokens = tokenize(lef_text);

    // find MACRO name, matching the whole name
    std::size_t position = 0;
    while (position + 1 < tokens.size() && !(tokens[position].text == "MACRO" && tokens[position + 1].text == macro))
        ++position;
    if (position + 1 >= tokens.size())
        throw std::runtime_error("LEF has no MACRO " + macro);
    const int macro_line = tokens[position].line;
    position += 2;

    // read SIZE w BY h ; before END name
    std::optional<double> area;
    for (; position < tokens.size(); ++position) {
        const std::string_view word = tokens[position].text;
        if (word == "END" && position + 1 < tokens.size() && tokens[position + 1].text == macro)
            break;
        if (word == "MACRO")
            break;
        if (word != "SIZE" || area)
            continue;

        const int line = tokens[position].line;
        const bool complete = position + 4 < tokens.size() && tokens[position + 2].text == "BY" &&
                              tokens[position + 4].text == ";";
        const auto width = complete ? parse_length(tokens[position + 1].text) : std::nullopt;
        const auto height = complete ? parse_length(tokens[position + 3].text) : std::nullopt;
        if (!width || !height)
            throw std::runtime_error("MACRO " + macro + ": garbled SIZE statement at line " + std::to_string(line));
        area = *width * *height;
        position += 4;
    }

    if (position >= tokens.size() || tokens[position].text != "END")
        throw std::runtime_error("MACRO " + macro + " at line " + std::to_string(macro_line) + " is not closed by END " +
                                 macro);
    if (!area)
        throw std::runtime_error("MACRO " + macro + " at line " + std::to_string(macro_line) + " has no SIZE");
    return *area;
}

double lef_cell_area_from_file(const std::filesystem::path& lef, const std::string& macro)
{
    const std::string text = read_text_maybe_gz(lef);
    try {
        return lef_cell_area(text, macro);
    } catch (const std::runtime_error& error) {
        throw std::runtime_error(lef.string() + ": " + error.what());
    }
}

}  // namespace probecap::kit
