// Cache key of a deck
#include "spice/key.h"

#include "spice/runner.h"
#include "util/text.h"

#include <openssl/evp.h>

#include <cctype>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace probecap::spice {

namespace fs = std::filesystem;

namespace {


// Split a netlist line into words, keeping quoted paths together
std::vector<std::string> words_of(const std::string& line) {
    std::vector<std::string> words;
    std::size_t i = 0;
    while (i < line.size()) {
        while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
        if (i >= line.size()) break;
        std::string word;
        if (line[i] == '"' || line[i] == '\'') {
            char quote = line[i++];
            std::size_t close = line.find(quote, i);
            if (close == std::string::npos) throw std::runtime_error("unterminated quote in line: " + line);
            word = line.substr(i, close - i);
            i = close + 1;
        } else {
            while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i]))) word += line[i++];
        }
        words.push_back(word);
    }
    return words;
}

bool is_include_word(const std::string& word) {
    static const std::string include = ".include";
    return word.size() >= 4 && include.compare(0, word.size(), word) == 0;
}

std::string read_whole(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read model file " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw std::runtime_error("cannot read model file " + path.string());
    return text.str();
}

class ModelWalker {
public:
    std::vector<ModelFile> files;

    // Follow the directives of a whole text, or of one section when section is set
    void follow(const std::string& text, const fs::path& folder, const std::string& source,
                const std::string& section) {
        std::istringstream lines(text);
        std::string line;
        std::string open_section;
        bool section_found = false;

        while (std::getline(lines, line)) {
            if (!line.empty() && line.back() == '\r') line.pop_back();
            auto words = words_of_directive(line);
            if (words.empty()) continue;
            std::string directive = text::lower(words[0]);

            if (directive == ".lib" && words.size() == 2) {
                open_section = text::lower(words[1]);
                if (open_section == text::lower(section)) section_found = true;
                continue;
            }
            if (directive == ".endl") {
                open_section.clear();
                continue;
            }

            // Skip section bodies other than the one asked for
            bool active = section.empty() ? open_section.empty() : open_section == text::lower(section);
            if (!active) continue;

            if (directive == ".lib") {
                if (words.size() < 3) throw std::runtime_error("garbled .lib line in " + source + ": " + line);
                visit(resolve(words[1], folder), words[2], source);
            } else if (is_include_word(directive)) {
                if (words.size() < 2) throw std::runtime_error("garbled .include line in " + source + ": " + line);
                visit(resolve(words[1], folder), "", source);
            }
        }

        if (!section.empty() && !section_found)
            throw std::runtime_error("section " + section + " not found in model file " + source);
    }

private:
    std::set<std::pair<std::string, std::string>> seen_;

    static std::vector<std::string> words_of_directive(const std::string& line) {
        std::size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] != '.') return {};
        std::size_t end = line.find_first_of(" \t", start);
        std::string first = text::lower(line.substr(start, end == std::string::npos ? std::string::npos : end - start));
        if (first != ".lib" && first != ".endl" && !is_include_word(first)) return {};
        return words_of(line.substr(start));
    }

    static fs::path resolve(const std::string& name, const fs::path& folder) {
        fs::path path(name);
        return path.is_absolute() ? path : folder / path;
    }

    void visit(const fs::path& path, const std::string& section, const std::string& source) {
        std::error_code error;
        fs::path real = fs::canonical(path, error);
        if (error || !fs::is_regular_file(real))
            throw std::runtime_error("cannot read model file " + path.string() + " (named in " + source + ")");

        // List each file and section once, before its own includes
        if (!seen_.insert({real.string(), text::lower(section)}).second) return;
        std::string contents = read_whole(real);
        files.push_back({real, section, contents});
        follow(contents, real.parent_path(), real.string(), section);
    }
};

}  // namespace

std::string sha256_hex(std::string_view data) {
    std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context(EVP_MD_CTX_new(), &EVP_MD_CTX_free);
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (!context || EVP_DigestInit_ex(context.get(), EVP_sha256(), nullptr) != 1 ||
        EVP_DigestUpdate(context.get(), data.data(), data.size()) != 1 ||
        EVP_DigestFinal_ex(context.get(), digest, &length) != 1)
        throw std::runtime_error("SHA-256 failed in libcrypto");

    static const char hex[] = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < length; ++i) {
        text += hex[digest[i] >> 4];
        text += hex[digest[i] & 0xf];
    }
    return text;
}

std::vector<ModelFile> model_files_of_deck(const std::string& deck, const fs::path& base) {
    ModelWalker walker;
    walker.follow(deck, base, "deck", "");
    return walker.files;
}

std::string ngspice_version_text(const std::string& ngspice) {
    ProgramOutput result = run_program({ngspice, "-v"});
    if (result.exit_status != 0)
        throw std::runtime_error(ngspice + " -v exited with status " + std::to_string(result.exit_status));
    ngspice_version_token(result.output);
    return result.output;
}

std::string ngspice_version_token(const std::string& version_text) {
    const std::string prefix = "ngspice-";
    for (std::size_t start = version_text.find(prefix); start != std::string::npos;
         start = version_text.find(prefix, start + 1)) {
        std::size_t end = start + prefix.size();
        while (end < version_text.size() && std::isdigit(static_cast<unsigned char>(version_text[end]))) ++end;
        if (end > start + prefix.size()) return version_text.substr(start, end - start);
    }
    throw std::runtime_error("no ngspice-NN version in the output of ngspice -v");
}

std::string cache_key(const std::string& deck_body, const std::vector<ModelFile>& models,
                      const std::string& version_text) {
    // Each part is its decimal byte count, a colon, then the bytes
    std::string stream;
    auto add = [&stream](const std::string& part) {
        stream += std::to_string(part.size());
        stream += ':';
        stream += part;
    };

    add(deck_body);
    for (const auto& model : models) {
        add(model.section);
        add(model.contents);
    }
    add(version_text);
    return sha256_hex(stream);
}

}  // namespace probecap::spice
