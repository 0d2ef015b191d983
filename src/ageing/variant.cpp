// Aged device variants
#include "ageing/variant.h"

#include <algorithm>
#include <cctype>
#include <optional>

#include "util/text.h"

namespace probecap::ageing {

namespace statement {

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::size_t start = 0;
    while (start < text.size()) {
        std::size_t end = text.find('\n', start);
        if (end == std::string::npos) end = text.size();
        std::string line = text.substr(start, end - start);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
        start = end + 1;
    }
    return lines;
}

std::string join_lines(const std::vector<std::string>& lines) {
    std::string text;
    for (const auto& line : lines) text += line + "\n";
    return text;
}

namespace {

std::size_t first_visible(const std::string& line) { return line.find_first_not_of(" \t"); }

}  // namespace

bool is_comment_or_blank(const std::string& line) {
    const std::size_t start = first_visible(line);
    return start == std::string::npos || line[start] == '*';
}

bool is_continuation(const std::string& line) {
    const std::size_t start = first_visible(line);
    return start != std::string::npos && line[start] == '+';
}

std::vector<Lines> statements_of(const std::vector<std::string>& lines) {
    std::vector<Lines> statements;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (is_comment_or_blank(lines[i])) continue;
        if (is_continuation(lines[i])) {
            if (!statements.empty()) statements.back().indices.push_back(i);
            continue;
        }
        statements.push_back({{i}});
    }
    return statements;
}

std::vector<Word> words_of(const std::vector<std::string>& lines, const Lines& statement) {
    std::vector<Word> words;
    for (std::size_t index : statement.indices) {
        const std::string& line = lines[index];
        std::size_t i = first_visible(line);
        if (i == std::string::npos) continue;
        if (line[i] == '+') ++i;

        while (i < line.size()) {
            while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
            if (i >= line.size()) break;
            const std::size_t start = i;
            while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i]))) ++i;
            words.push_back({line.substr(start, i - start), index, start});
        }
    }
    return words;
}

std::size_t target_word(const std::vector<Word>& words) {
    std::size_t target = words.empty() ? 0 : words.size() - 1;
    for (std::size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i].text;
        if (word.front() == '=') {
            target = i < 2 ? 0 : i - 2;
            break;
        }
        if (word.find('=') != std::string::npos || text::lower(word) == "params:") {
            target = i - (i > 0 ? 1 : 0);
            break;
        }
    }
    if (target == 0) {
        const std::string first = words.empty() ? std::string() : words.front().text;
        throw VariantError("statement " + first + " names no model or subcircuit before its parameters");
    }
    return target;
}

}  // namespace statement

namespace {

using statement::Lines;
using statement::Word;

// One instance parameter written as name = value on a line
struct Assignment {
    std::size_t line = 0;
    std::size_t value_begin = 0;
    std::size_t value_end = 0;   // one past the value, delimiters included
    char delimiter = '\0';       // '{', '\'' or none for a plain value
    std::string expression;      // inside the delimiters
};

bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_'; }

// Assignments of key on one line, outside braces and quotes
std::vector<Assignment> assignments_on(const std::string& line, std::size_t index, const std::string& key,
                                       const std::string& where) {
    std::vector<Assignment> found;
    int depth = 0;
    bool quoted = false;
    std::size_t i = 0;
    while (i < line.size()) {
        const char c = line[i];
        if (quoted) {
            if (c == '\'') quoted = false;
            ++i;
            continue;
        }
        if (c == '\'') quoted = true;
        if (c == '{') ++depth;
        if (c == '}') --depth;
        const bool starts_name = depth == 0 && is_name_char(c) && (i == 0 || !is_name_char(line[i - 1]));
        if (!starts_name) {
            ++i;
            continue;
        }

        // Read the name and look for its equals sign
        std::size_t end = i;
        while (end < line.size() && is_name_char(line[end])) ++end;
        const std::string name = text::lower(line.substr(i, end - i));
        std::size_t equals = line.find_first_not_of(" \t", end);
        if (name != key || equals == std::string::npos || line[equals] != '=') {
            i = end;
            continue;
        }

        // Take the value up to its matching delimiter
        Assignment assignment;
        assignment.line = index;
        assignment.value_begin = line.find_first_not_of(" \t", equals + 1);
        if (assignment.value_begin == std::string::npos)
            throw VariantError(where + ": " + key + " has no value on its line");
        const std::size_t begin = assignment.value_begin;
        if (line[begin] == '{') {
            int level = 0;
            std::size_t close = begin;
            for (; close < line.size(); ++close) {
                if (line[close] == '{') ++level;
                if (line[close] == '}' && --level == 0) break;
            }
            if (close >= line.size()) throw VariantError(where + ": " + key + " has an unclosed brace");
            assignment.delimiter = '{';
            assignment.expression = line.substr(begin + 1, close - begin - 1);
            assignment.value_end = close + 1;
        } else if (line[begin] == '\'') {
            const std::size_t close = line.find('\'', begin + 1);
            if (close == std::string::npos) throw VariantError(where + ": " + key + " has an unclosed quote");
            assignment.delimiter = '\'';
            assignment.expression = line.substr(begin + 1, close - begin - 1);
            assignment.value_end = close + 1;
        } else {
            std::size_t close = begin;
            while (close < line.size() && !std::isspace(static_cast<unsigned char>(line[close]))) ++close;
            assignment.expression = line.substr(begin, close - begin);
            assignment.value_end = close;
        }
        if (text::trim(assignment.expression).empty())
            throw VariantError(where + ": " + key + " has an empty value");
        found.push_back(assignment);
        i = assignment.value_end;
    }
    return found;
}

// The single assignment of key in a statement, if any
std::optional<Assignment> assignment_in(const std::vector<std::string>& lines, const Lines& statement,
                                        const std::string& key, const std::string& where) {
    std::vector<Assignment> found;
    for (std::size_t index : statement.indices) {
        std::string line = lines[index];
        if (statement::is_continuation(line)) line[line.find('+')] = ' ';
        for (const auto& assignment : assignments_on(line, index, key, where)) found.push_back(assignment);
    }
    if (found.size() > 1) throw VariantError(where + ": " + key + " is given " + std::to_string(found.size()) + " times");
    if (found.empty()) return std::nullopt;
    return found.front();
}

// Value that adds a term to an assignment, keeping its delimiter style
std::string combined_value(const Assignment& assignment, const std::string& operation) {
    const std::string expression = "(" + assignment.expression + ") " + operation;
    if (assignment.delimiter == '\'') return "'" + expression + "'";
    return "{" + expression + "}";
}

struct ModelCard {
    Word name;
    std::string type;
};

// Where the parts of a device subcircuit sit
struct Layout {
    std::vector<std::string> lines;
    std::vector<Word> header;
    Lines m_statement;
    Word model;
    std::vector<ModelCard> cards;
    std::optional<Word> ends_name;
};

std::string where_of(const std::string& device, const std::filesystem::path& file) {
    return "device " + device + (file.empty() ? std::string() : " in " + file.string());
}

bool is_bin_name(const std::string& name, const std::string& base) {
    const std::string lower_name = text::lower(name);
    const std::string lower_base = text::lower(base);
    if (lower_name == lower_base) return true;
    if (lower_name.size() <= lower_base.size() + 1 || lower_name.compare(0, lower_base.size(), lower_base) != 0 ||
        lower_name[lower_base.size()] != '.')
        return false;
    return std::all_of(lower_name.begin() + lower_base.size() + 1, lower_name.end(),
                       [](unsigned char c) { return std::isdigit(c) != 0; });
}

Layout layout_of(const std::string& subckt_text, const std::string& device, const std::filesystem::path& file) {
    const std::string where = where_of(device, file);
    Layout layout;
    layout.lines = statement::split_lines(subckt_text);
    const auto statements = statement::statements_of(layout.lines);

    // Check the header and the closing .ends
    if (statements.empty()) throw VariantError(where + ": empty subcircuit text");
    layout.header = statement::words_of(layout.lines, statements.front());
    if (layout.header.size() < 2 || text::lower(layout.header[0].text) != ".subckt" ||
        text::lower(layout.header[1].text) != text::lower(device))
        throw VariantError(where + ": text does not open with .subckt " + device);
    for (std::size_t i = 2; i < layout.header.size(); ++i) {
        const std::string name = text::lower(layout.header[i].text.substr(0, layout.header[i].text.find('=')));
        if (name == "dvth" || name == "u0_ratio")
            throw VariantError(where + ": subcircuit already has a parameter " + layout.header[i].text);
    }
    const auto ends = statement::words_of(layout.lines, statements.back());
    if (text::lower(ends.front().text) != ".ends") throw VariantError(where + ": subcircuit has no closing .ends");
    if (ends.size() > 1) layout.ends_name = ends[1];

    // Find the single M statement
    std::vector<Lines> m_statements;
    for (const auto& current : statements) {
        const std::string& line = layout.lines[current.indices.front()];
        const char first = line[line.find_first_not_of(" \t")];
        if (first == 'm' || first == 'M') m_statements.push_back(current);
    }
    if (m_statements.empty()) throw VariantError(where + ": no M line in its subcircuit");
    if (m_statements.size() > 1)
        throw VariantError(where + ": " + std::to_string(m_statements.size()) + " M lines in its subcircuit, expected one");
    layout.m_statement = m_statements.front();
    const auto m_words = statement::words_of(layout.lines, layout.m_statement);
    try {
        layout.model = m_words[statement::target_word(m_words)];
    } catch (const VariantError& error) {
        throw VariantError(where + ": " + error.what());
    }

    // Collect the model's bins
    for (const auto& current : statements) {
        const auto words = statement::words_of(layout.lines, current);
        if (text::lower(words.front().text) != ".model" || words.size() < 2) continue;
        if (!is_bin_name(words[1].text, layout.model.text)) continue;
        if (words.size() < 3) throw VariantError(where + ": model card " + words[1].text + " has no type");
        std::string type = text::lower(words[2].text);
        type = type.substr(0, type.find('('));
        if (type != "nmos" && type != "pmos")
            throw VariantError(where + ": model card " + words[1].text + " has type " + words[2].text + ", not nmos or pmos");
        layout.cards.push_back({words[1], type});
    }
    if (layout.cards.empty())
        throw VariantError(where + ": model " + layout.model.text + " of its M line has no bins (no .model " +
                           layout.model.text + " or " + layout.model.text + ".N card in its subcircuit)");
    for (const auto& card : layout.cards) {
        if (card.type != layout.cards.front().type)
            throw VariantError(where + ": model cards of " + layout.model.text + " mix nmos and pmos");
    }
    return layout;
}

// A change of the text between two columns of one line
struct Edit {
    std::size_t line = 0;
    std::size_t begin = 0;
    std::size_t end = 0;
    std::string replacement;
};

Edit rename(const Word& word, const std::string& name) {
    return {word.line, word.offset, word.offset + word.text.size(), name};
}

// Apply edits from the right, so earlier columns stay valid
void apply(std::vector<std::string>& lines, std::vector<Edit> edits) {
    std::sort(edits.begin(), edits.end(), [](const Edit& a, const Edit& b) {
        return a.line != b.line ? a.line > b.line : a.begin > b.begin;
    });
    for (const auto& edit : edits) lines[edit.line].replace(edit.begin, edit.end - edit.begin, edit.replacement);
}

}  // namespace

std::string aged_device_name(const std::string& device) { return device + "_aged"; }

DeviceSubcircuit parse_device(const std::string& subckt_text, const std::string& device,
                              const std::filesystem::path& file) {
    const Layout layout = layout_of(subckt_text, device, file);
    DeviceSubcircuit subcircuit;
    subcircuit.name = device;
    subcircuit.file = file;
    subcircuit.text = statement::join_lines(layout.lines);
    subcircuit.polarity = layout.cards.front().type == "nmos" ? Polarity::nmos : Polarity::pmos;
    subcircuit.model_base = layout.model.text;
    subcircuit.bins = layout.cards.size();
    return subcircuit;
}

DeviceSubcircuit find_device(const std::vector<spice::ModelFile>& files, const std::string& device,
                             const std::string& section) {
    const std::string wanted = text::lower(device);
    struct Place {
        std::filesystem::path file;
        std::size_t line = 0;
        std::string text;
    };
    std::vector<Place> places;

    for (const auto& file : files) {
        const auto lines = statement::split_lines(file.contents);
        std::string open_section;
        int depth = 0;
        std::optional<Place> current;

        for (std::size_t i = 0; i < lines.size(); ++i) {
            const auto words = text::words(lines[i]);
            const std::string keyword = words.empty() ? std::string() : text::lower(words[0]);

            // Read only the part of the file that the section reaches
            if (keyword == ".lib" && words.size() == 2) {
                open_section = text::lower(words[1]);
                continue;
            }
            if (keyword == ".endl") {
                open_section.clear();
                continue;
            }
            const bool active = file.section.empty() ? open_section.empty() : open_section == text::lower(file.section);
            if (!active) continue;

            if (current) current->text += lines[i] + "\n";
            if (keyword == ".subckt") {
                if (depth == 0 && words.size() > 1 && text::lower(words[1]) == wanted)
                    current = Place{file.path, i + 1, lines[i] + "\n"};
                ++depth;
            } else if (keyword == ".ends" && depth > 0 && --depth == 0 && current) {
                places.push_back(*current);
                current.reset();
            }
        }
        if (current)
            throw VariantError("device " + device + ": subcircuit at " + file.path.string() + " line " +
                               std::to_string(current->line) + " has no .ends (model section " + section + ")");
    }

    if (places.empty())
        throw VariantError("device " + device + ": no subcircuit in the files of model section " + section);
    if (places.size() > 1)
        throw VariantError("device " + device + ": subcircuit defined twice in model section " + section + " (" +
                           places[0].file.string() + " line " + std::to_string(places[0].line) + ", " +
                           places[1].file.string() + " line " + std::to_string(places[1].line) + ")");
    try {
        return parse_device(places.front().text, device, places.front().file);
    } catch (const VariantError& error) {
        throw VariantError(std::string(error.what()) + " (model section " + section + ")");
    }
}

std::string aged_variant(const DeviceSubcircuit& device) {
    Layout layout = layout_of(device.text, device.name, device.file);
    const std::string where = where_of(device.name, device.file);
    const std::string aged_base = layout.model.text + "_aged";
    std::vector<Edit> edits;

    // Rename the subcircuit and give it the two parameters
    edits.push_back(rename(layout.header[1], aged_device_name(layout.header[1].text)));
    if (layout.ends_name) edits.push_back(rename(*layout.ends_name, aged_device_name(layout.ends_name->text)));
    const Word& last = layout.header.back();
    const std::string& header_line = layout.lines[last.line];
    edits.push_back({last.line, last.offset + last.text.size(), header_line.size(), " dvth=0 u0_ratio=1"});

    // Rename the model on the M line and on its cards
    edits.push_back(rename(layout.model, aged_base));
    for (const auto& card : layout.cards)
        edits.push_back(rename(card.name, aged_base + card.name.text.substr(layout.model.text.size())));

    // Add dvth to the kit's delvto, scale mulu0 by u0_ratio
    std::vector<std::string> added;
    if (auto delvto = assignment_in(layout.lines, layout.m_statement, "delvto", where))
        edits.push_back({delvto->line, delvto->value_begin, delvto->value_end, combined_value(*delvto, "+ dvth")});
    else
        added.push_back("+ delvto = {dvth}");
    if (auto mulu0 = assignment_in(layout.lines, layout.m_statement, "mulu0", where))
        edits.push_back({mulu0->line, mulu0->value_begin, mulu0->value_end, combined_value(*mulu0, "* u0_ratio")});
    else
        added.push_back("+ mulu0 = {u0_ratio}");

    apply(layout.lines, edits);
    const std::size_t after = layout.m_statement.indices.back() + 1;
    layout.lines.insert(layout.lines.begin() + static_cast<std::ptrdiff_t>(after), added.begin(), added.end());
    return statement::join_lines(layout.lines);
}

}  // namespace probecap::ageing
