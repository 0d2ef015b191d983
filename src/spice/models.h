// Model library sections
#pragma once

#include <filesystem>
#include <string>

namespace probecap::spice {

// Lines of one section of a model library (.lib NAME ... .endl NAME), without comments
// and blank lines, with each relative .include made absolute against the library's folder.
// Throws when the file can't be read or the section is absent.
std::string model_section_lines(const std::filesystem::path& library, const std::string& section);

}  // namespace probecap::spice
