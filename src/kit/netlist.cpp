// Cell netlist preparation
#include "kit/netlist.h"
#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstddef>
#include <map>
#include <sstream>
#include <stdexcept>

namespace probecap::kit {

namespace {

// narrowest nfet_01v8 bin of the combined models, in microns
constexpr double kNfetMinWidth = 0.42;

const char* const kDevicePrefix = "sky130_fd_pr__";

// Drop sa, sb and sd because .option scale leaves them unscaled, so 0.265 would be read as
// metres and switch on the stress terms of the models. The others are CDL bookkeeping or are
// not parameters of the device subcircuits. Rows list them in this order.
const std::vector<std::string> kDroppedParameters = {
    "sa", "sb", "sd", "mult", "topography", "area", "perim"};

struct Statement {
    std::string text;
    std::size_t line_number = 0;
};


std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> split_words(const std::string& text) {
    std::vector<std::string> words;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

std::string first_word(const std::string& line) {
    std::istringstream stream(line);
    std::string word;
    stream >> word;
    return word;
}

bool is_comment(const std::string& line) {
    const auto start = line.find_first_not_of(" \t");
    return start != std::string::npos && line[start] == '*';
}

bool is_blank(const std::string& line) {
    return line.find_first_not_of(" \t") == std::string::npos;
}

bool is_continuation(const std::string& line) {
    return !line.empty() && line[0] == '+';
}

// Locate the .subckt line of a cell
std::size_t find_subckt_line(const std::vector<std::string>& lines, const std::string& cell,
                             const std::string& source) {
    std::size_t found = lines.size();
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const auto words = split_words(lines[i]);
        if (words.size() < 2 || text::lower(words[0]) != ".subckt" || words[1] != cell) continue;
        if (found != lines.size()) {
            throw std::runtime_error("cell " + cell + " is defined twice in the " + source +
                                     " (lines " + std::to_string(found + 1) + " and " +
                                     std::to_string(i + 1) + ")");
        }
        found = i;
    }
    if (found == lines.size()) {
        throw std::runtime_error("cell " + cell + " not found in the " + source);
    }
    return found;
}

// Collect ports up to the first parameter
std::vector<std::string> subckt_ports(const std::string& statement) {
    const auto words = split_words(statement);
    std::vector<std::string> ports;
    for (std::size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos || text::lower(words[i]) == "params:") break;
        ports.push_back(words[i]);
    }
    return ports;
}

std::string join(const std::vector<std::string>& words, const std::string& separator) {
    std::string text;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (i > 0) text += separator;
        text += words[i];
    }
    return text;
}

double parse_positive(const std::string& value, const std::string& key, const std::string& where) {
    std::size_t used = 0;
    double number = 0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != value.size() || !std::isfinite(number) || number <= 0) {
        throw std::runtime_error(where + ": " + key + "=" + value + " is not a positive number");
    }
    return number;
}

std::string escape_cell(const std::string& text) {
    std::string escaped;
    for (char c : text) {
        if (c == '|') escaped += '\\';
        escaped += c;
    }
    return escaped;
}

}  // namespace

Subcircuit extract_spice_subckt(const std::string& file_text, const std::string& cell) {
    const auto lines = split_lines(file_text);
    const std::size_t start = find_subckt_line(lines, cell, "SPICE file");

    Subcircuit subckt;
    subckt.name = cell;

    // Gather the header with its continuation lines
    std::string header = lines[start];
    std::size_t next = start + 1;
    while (next < lines.size() && is_continuation(lines[next])) {
        header += " " + lines[next].substr(1);
        ++next;
    }
    subckt.ports = subckt_ports(header);

    // Copy through the matching .ends
    int depth = 0;
    for (std::size_t i = start; i < lines.size(); ++i) {
        subckt.text += lines[i] + "\n";
        const std::string keyword = text::lower(first_word(lines[i]));
        if (keyword == ".subckt") ++depth;
        if (keyword == ".ends" && --depth == 0) return subckt;
    }
    throw std::runtime_error("cell " + cell + " has no matching .ends in the SPICE file");
}

std::string convert_cdl_device(const std::string& statement, const std::string& cell,
                               std::vector<Rewrite>& rewrites) {
    const auto words = split_words(statement);
    if (words.empty()) throw std::runtime_error("cell " + cell + ": empty device statement");

    const std::string& device = words[0];
    const std::string where = "cell " + cell + ", device " + device;
    if (device.size() < 2 || std::toupper(static_cast<unsigned char>(device[0])) != 'M') {
        throw std::runtime_error(where + ": not a MOSFET statement");
    }
    if (words.size() < 6) {
        throw std::runtime_error(where + ": expected four terminals and a model");
    }
    for (std::size_t i = 1; i <= 5; ++i) {
        if (words[i].find('=') != std::string::npos) {
            throw std::runtime_error(where + ": expected four terminals and a model before " +
                                     words[i]);
        }
    }
    std::string model = words[5];

    // Sort the parameters into kept and dropped
    std::vector<std::string> kept;
    std::map<std::string, std::string> values;
    for (std::size_t i = 6; i < words.size(); ++i) {
        const auto equals = words[i].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size()) {
            throw std::runtime_error(where + ": cannot read parameter '" + words[i] + "'");
        }
        const std::string key = text::lower(words[i].substr(0, equals));
        const std::string value = words[i].substr(equals + 1);
        if (values.count(key) != 0) {
            throw std::runtime_error(where + ": parameter " + key + " is given twice");
        }
        values[key] = value;

        const bool dropped = std::find(kDroppedParameters.begin(), kDroppedParameters.end(),
                                       key) != kDroppedParameters.end();
        if (key == "w" || key == "l" || key == "m") {
            parse_positive(value, key, where);
            kept.push_back(words[i]);
        } else if (!dropped) {
            throw std::runtime_error(where + ": unknown parameter " + words[i]);
        }
    }
    if (values.count("w") == 0 || values.count("l") == 0) {
        throw std::runtime_error(where + ": w and l are both required");
    }

    std::vector<Rewrite> added;

    // Report the dropped parameters
    std::vector<std::string> dropped_present;
    for (const auto& key : kDroppedParameters) {
        if (values.count(key) != 0) dropped_present.push_back(key);
    }
    if (!dropped_present.empty()) {
        added.push_back({cell, device, "dropped " + join(dropped_present, ", ")});
    }

    // Move narrow nfets to special_nfet_01v8, whose bins start at 0.36 um
    const double width = parse_positive(values["w"], "w", where);
    if (text::lower(model) == "nfet_01v8" && width < kNfetMinWidth) {
        added.push_back({cell, device,
                         model + " w=" + values["w"] + " mapped to special_nfet_01v8"});
        model = "special_nfet_01v8";
    }

    std::string converted = "X" + device.substr(1);
    for (std::size_t i = 1; i <= 4; ++i) converted += " " + words[i];
    converted += " " + std::string(kDevicePrefix) + model;
    for (const auto& parameter : kept) converted += " " + parameter;

    rewrites.insert(rewrites.end(), added.begin(), added.end());
    return converted;
}

Subcircuit convert_cdl_subckt(const std::string& cdl_text, const std::string& cell,
                              std::vector<Rewrite>& rewrites) {
    const auto lines = split_lines(cdl_text);
    const std::size_t start = find_subckt_line(lines, cell, "CDL file");

    // Join continuation lines, skipping comments and blank lines
    std::vector<Statement> statements;
    bool ended = false;
    for (std::size_t i = start; i < lines.size() && !ended; ++i) {
        const std::string& line = lines[i];
        if (is_comment(line) || is_blank(line)) continue;
        if (is_continuation(line)) {
            statements.back().text += " " + line.substr(1);
            continue;
        }

        const std::string keyword = text::lower(first_word(line));
        if (keyword == ".subckt" && i != start) break;
        statements.push_back({line, i + 1});
        ended = keyword == ".ends";
    }
    if (!ended) throw std::runtime_error("cell " + cell + " has no .ENDS in the CDL file");

    Subcircuit subckt;
    subckt.name = cell;
    subckt.ports = subckt_ports(statements.front().text);
    if (subckt.ports.size() + 2 != split_words(statements.front().text).size()) {
        throw std::runtime_error("cell " + cell +
                                 ": parameters on the .SUBCKT line are not supported");
    }
    subckt.text = ".subckt " + cell;
    for (const auto& port : subckt.ports) subckt.text += " " + port;
    subckt.text += "\n";

    // Convert the body
    std::vector<Rewrite> added;
    for (std::size_t i = 1; i + 1 < statements.size(); ++i) {
        const Statement& statement = statements[i];
        const std::string word = first_word(statement.text);
        if (std::toupper(static_cast<unsigned char>(word[0])) != 'M') {
            throw std::runtime_error("cell " + cell + ": unsupported statement '" + word +
                                     "' on CDL line " + std::to_string(statement.line_number) +
                                     ", only MOSFETs are converted");
        }
        subckt.text += convert_cdl_device(statement.text, cell, added) + "\n";
    }

    // Check the closing name
    const auto closing = split_words(statements.back().text);
    if (closing.size() > 1 && closing[1] != cell) {
        throw std::runtime_error("cell " + cell + " is closed by '.ENDS " + closing[1] +
                                 "' on CDL line " +
                                 std::to_string(statements.back().line_number));
    }
    subckt.text += ".ends " + cell + "\n";

    rewrites.insert(rewrites.end(), added.begin(), added.end());
    return subckt;
}

std::string rewrites_markdown(const std::vector<Rewrite>& rewrites) {
    std::string text = "# Netlist rewrites\n\n";
    text += "These CDL device statements were changed so that ngspice can load them with the "
            "combined sky130 models, because the dropped parameters are either CDL bookkeeping "
            "or would be read without scaling, and nfet_01v8 has no model bin below 0.42 um.\n\n";
    text += "| cell | device | change |\n";
    text += "|---|---|---|\n";
    for (const auto& rewrite : rewrites) {
        text += "| " + escape_cell(rewrite.cell) + " | " + escape_cell(rewrite.device) + " | " +
                escape_cell(rewrite.change) + " |\n";
    }
    return text;
}

}  // namespace probecap::kit
