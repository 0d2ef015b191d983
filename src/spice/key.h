// Cache key of a deck
#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace probecap::spice {

std::string sha256_hex(std::string_view data);

struct ModelFile {
    std::filesystem::path path;
    std::string section;     // .lib section, empty for .include
    std::string contents;
};

// Every model file that a deck reads, following .lib FILE SECTION and .include
// (inside a .lib file, only the named section is followed). Relative paths resolve
// against the including file's folder, or base for the deck itself. Each file is listed
// once, in the order first reached. Throws when a file can't be read.
std::vector<ModelFile> model_files_of_deck(const std::string& deck, const std::filesystem::path& base);

// Whole output of "ngspice -v"; throws when no ngspice-NN token is in it.
std::string ngspice_version_text(const std::string& ngspice = "ngspice");
std::string ngspice_version_token(const std::string& version_text);  // "ngspice-45"; throws

// SHA-256 over three length-prefixed parts: the deck body, the model files with
// their sections, and the ngspice version text.
std::string cache_key(const std::string& deck_body, const std::vector<ModelFile>& models,
                      const std::string& version_text);

}  // namespace probecap::spice
