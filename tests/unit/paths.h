// Paths of the test inputs
#pragma once

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>

namespace probecap::test {

inline std::filesystem::path source_path(const std::string& relative) {
    return std::filesystem::path(PROBECAP_SOURCE_DIR) / relative;
}

// A file of the PDK; throws when PDK_ROOT is not set
inline std::filesystem::path kit_path(const std::string& relative) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set, cannot read " + relative);
    return std::filesystem::path(root) / relative;
}

}  // namespace probecap::test
