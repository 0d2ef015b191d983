// Liberty reader of the direct check
#pragma once

#include <filesystem>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace probecap::check::liberty {

struct Attribute {
    std::string name;
    std::vector<std::string> values;  // quotes removed
    bool complex = false;             // name (a, b) rather than name : a
    int line = 0;
};

struct Group {
    std::string type;                // library, cell, pin, operating_conditions, ...
    std::vector<std::string> names;  // quotes removed
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    std::string name() const { return names.empty() ? std::string() : names.front(); }
    std::string where() const;  // "cell sky130_fd_sc_hd__inv_2 (line 12)"

    const Attribute* attribute(const std::string& attribute_name) const;  // the first one
    std::vector<const Attribute*> all(const std::string& attribute_name) const;
    const Group* child(const std::string& group_type, const std::string& group_name) const;
    std::vector<const Group*> children(const std::string& group_type) const;

    // Simple attribute; throws when it is written in complex form
    std::optional<std::string> simple(const std::string& attribute_name) const;
    // Simple attribute as a number; throws when it is garbled
    std::optional<double> number(const std::string& attribute_name) const;
};

// Parse the text of one library group. With cells given, cell groups of the library
// whose name is not among them are checked for syntax and then dropped. Throws
// CheckError, naming the source and line, on anything it can't read.
Group parse(const std::string& text, const std::string& source, const std::set<std::string>& cells = {});

// Plain or gzip-compressed file, told apart by the gzip magic bytes
std::string read_text(const std::filesystem::path& path);
Group read(const std::filesystem::path& path, const std::set<std::string>& cells = {});

}  // namespace probecap::check::liberty
