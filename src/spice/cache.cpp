// Result cache
#include "spice/cache.h"

#include <atomic>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <unistd.h>

#include "spice/key.h"

namespace fs = std::filesystem;

namespace probecap::spice {

namespace {

const std::string magic = "probecap-cache 1 ";

bool is_hex_key(const std::string& key) {
    if (key.size() != 64) return false;
    for (char c : key)
        if (!((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f'))) return false;
    return true;
}

}  // namespace

ResultCache::ResultCache(fs::path folder) : folder_(std::move(folder)) { fs::create_directories(folder_); }

fs::path ResultCache::entry_path(const std::string& key) const {
    if (!is_hex_key(key)) throw std::invalid_argument("cache key is not a SHA-256 digest: " + key);
    return folder_ / key.substr(0, 2) / (key + ".entry");
}

std::string ResultCache::encode(const std::map<std::string, std::string>& files) {
    std::string payload;
    for (const auto& [name, bytes] : files) {
        if (name.empty() || name.find('\n') != std::string::npos)
            throw std::invalid_argument("cache: bad file name");
        payload += name + "\n" + std::to_string(bytes.size()) + "\n" + bytes;
    }
    return payload;
}

std::map<std::string, std::string> ResultCache::decode(const std::string& payload) {
    std::map<std::string, std::string> files;
    std::size_t at = 0;
    while (at < payload.size()) {
        const auto name_end = payload.find('\n', at);
        if (name_end == std::string::npos) throw std::runtime_error("cache payload: cut-off name");
        const std::string name = payload.substr(at, name_end - at);
        const auto size_end = payload.find('\n', name_end + 1);
        if (size_end == std::string::npos) throw std::runtime_error("cache payload: cut-off length");
        const std::string digits = payload.substr(name_end + 1, size_end - name_end - 1);
        if (digits.empty() || digits.find_first_not_of("0123456789") != std::string::npos)
            throw std::runtime_error("cache payload: garbled length of " + name);
        const std::size_t size = std::stoull(digits);
        if (size > payload.size() - size_end - 1) throw std::runtime_error("cache payload: cut-off file " + name);
        if (name.empty() || !files.emplace(name, payload.substr(size_end + 1, size)).second)
            throw std::runtime_error("cache payload: bad or repeated name");
        at = size_end + 1 + size;
    }
    return files;
}

std::optional<std::map<std::string, std::string>> ResultCache::lookup(const std::string& key,
                                                                      std::string* problem) const {
    const fs::path path = entry_path(key);
    std::ifstream in(path, std::ios::binary);
    if (!in) return std::nullopt;
    std::ostringstream text;
    text << in.rdbuf();
    const std::string entry = text.str();

    // header line: magic, digest of the payload
    auto refuse = [&](const std::string& why) -> std::optional<std::map<std::string, std::string>> {
        if (problem) *problem = "cache entry " + path.filename().string() + " refused: " + why;
        return std::nullopt;
    };
    const auto line_end = entry.find('\n');
    if (line_end == std::string::npos || entry.compare(0, magic.size(), magic) != 0)
        return refuse("no header line");
    const std::string digest = entry.substr(magic.size(), line_end - magic.size());
    const std::string payload = entry.substr(line_end + 1);
    if (sha256_hex(payload) != digest) return refuse("payload digest does not match");
    try {
        return decode(payload);
    } catch (const std::exception& error) {
        return refuse(error.what());
    }
}

void ResultCache::store(const std::string& key, const std::map<std::string, std::string>& files) const {
    const fs::path path = entry_path(key);
    fs::create_directories(path.parent_path());
    const std::string payload = encode(files);

    // write under a name of this process and thread, then rename into place
    static std::atomic<unsigned> counter{0};
    std::ostringstream temporary_name;
    temporary_name << path.filename().string() << ".tmp." << ::getpid() << "." << counter++;
    const fs::path temporary = path.parent_path() / temporary_name.str();
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) throw std::runtime_error("cannot write " + temporary.string());
        out << magic << sha256_hex(payload) << "\n" << payload;
        if (!out) throw std::runtime_error("write failed: " + temporary.string());
    }
    fs::rename(temporary, path);
}

}  // namespace probecap::spice
