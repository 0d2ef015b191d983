// Aged device variants
#pragma once

#include <cstddef>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "ageing/polarity.h"
#include "spice/key.h"

namespace probecap::ageing {

struct VariantError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct DeviceSubcircuit {
    std::string name;                     // sky130_fd_pr__nfet_01v8
    std::filesystem::path file;           // where it was found
    std::string text;                     // .subckt ... .ends, newline terminated, as in the file
    Polarity polarity = Polarity::nmos;   // type of its model cards
    std::string model_base;               // model named on its M line (nshort_model)
    std::size_t bins = 0;                 // .model BASE.N cards, or a single .model BASE
};

// The device's subcircuit among the files that a model section reaches. Throws VariantError,
// naming the device and the section, when it is absent, defined twice, or has no single M
// statement or no bins.
DeviceSubcircuit find_device(const std::vector<spice::ModelFile>& files, const std::string& device,
                             const std::string& section);

// Throws VariantError when the text is not the device's subcircuit, has no single M statement,
// or its model has no bins.
DeviceSubcircuit parse_device(const std::string& subckt_text, const std::string& device,
                              const std::filesystem::path& file);

std::string aged_device_name(const std::string& device);

// The subcircuit under the aged name with parameters dvth (default 0) and u0_ratio (default 1).
// dvth is added to the kit's own delvto and u0_ratio scales mulu0, and the model cards are
// renamed so that they never clash with the kit's.
std::string aged_variant(const DeviceSubcircuit& device);

// Netlist statements, shared with the aged netlist
namespace statement {

// A statement's lines: the opening line, then its + continuations. Comment and blank lines
// between them are skipped, as SPICE does.
struct Lines {
    std::vector<std::size_t> indices;
};

// A word of a statement and where it sits
struct Word {
    std::string text;
    std::size_t line = 0;     // index into the file's lines
    std::size_t offset = 0;   // column of its first character
};

std::vector<std::string> split_lines(const std::string& text);
std::string join_lines(const std::vector<std::string>& lines);
bool is_comment_or_blank(const std::string& line);
bool is_continuation(const std::string& line);
std::vector<Lines> statements_of(const std::vector<std::string>& lines);
std::vector<Word> words_of(const std::vector<std::string>& lines, const Lines& statement);

// Index of the word just before the parameters (the model of an M line, the subcircuit of an
// X line), taking "name=value", "name = value" and "params:" as the start of the parameters.
// Throws VariantError when the statement has no such word.
std::size_t target_word(const std::vector<Word>& words);

}  // namespace statement

}  // namespace probecap::ageing
