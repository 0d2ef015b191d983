// Liberty reader
#pragma once

#include <filesystem>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace probecap::kit {

struct LibertyError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct LibertyAttribute {
    std::string name;
    std::vector<std::string> values;  // quotes removed
    bool is_complex = false;          // name(a, b) rather than name : a
    int line = 0;
};

struct LibertyGroup {
    std::string type;                 // library, cell, pin, ff, ...
    std::vector<std::string> names;   // the group's arguments, quotes removed
    std::vector<LibertyAttribute> attributes;
    std::vector<LibertyGroup> groups;
    int line = 0;

    std::string name() const { return names.empty() ? std::string() : names.front(); }
    const LibertyAttribute* attribute(std::string_view attribute_name) const;
    std::optional<std::string> simple(std::string_view attribute_name) const;
    std::optional<double> number(std::string_view attribute_name) const;  // throws on a garbled number
    std::vector<const LibertyGroup*> children(std::string_view group_type) const;
    const LibertyGroup* child(std::string_view group_type, std::string_view group_name) const;
};

// Parse Liberty text. With a non-empty cell filter, cell groups whose name is not
// in it are skipped after lexing, which keeps the kit libraries small in memory.
LibertyGroup parse_liberty(const std::string& text, const std::string& source,
                           const std::set<std::string>& cell_filter = {});

// Read a .lib or .lib.gz file. Errors name the file and line.
LibertyGroup read_liberty(const std::filesystem::path& path,
                          const std::set<std::string>& cell_filter = {});

// Whole text of a file that may be gzip-compressed.
std::string read_text_maybe_gz(const std::filesystem::path& path);

}  // namespace probecap::kit
