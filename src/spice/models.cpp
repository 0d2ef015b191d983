// Model library sections
#include "spice/models.h"
#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace probecap::spice {

namespace {


std::string unquote(std::string text) {
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front())
        return text.substr(1, text.size() - 2);
    return text;
}

}  // namespace

std::string model_section_lines(const std::filesystem::path& library, const std::string& section) {
    std::ifstream in(library);
    if (!in) throw std::runtime_error("cannot read model library " + library.string());

    const std::filesystem::path folder = library.parent_path();
    std::ostringstream out;
    bool inside = false, found = false;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, argument;
        words >> keyword >> argument;
        const std::string key = text::lower(keyword);

        // section bounds
        if (key == ".lib" && text::lower(argument) == text::lower(section)) {
            std::string extra;
            if (words >> extra) continue;  // a .lib call with a file, not a section start
            if (found) throw std::runtime_error("section " + section + " appears twice in " + library.string());
            inside = found = true;
            continue;
        }
        if (!inside) continue;
        if (key == ".endl") {
            inside = false;
            continue;
        }

        // body
        if (keyword.empty() || keyword[0] == '*') continue;
        if (key == ".lib") throw std::runtime_error("nested .lib in section " + section + " of " + library.string());
        if (key == ".include" || key == ".inc") {
            std::filesystem::path path = unquote(argument);
            if (path.is_relative()) path = folder / path;
            out << ".include \"" << path.lexically_normal().string() << "\"\n";
            continue;
        }
        out << line << "\n";
    }
    if (!found) throw std::runtime_error("no section " + section + " in " + library.string());
    if (inside) throw std::runtime_error("section " + section + " of " + library.string() + " has no .endl");
    return out.str();
}

}  // namespace probecap::spice
