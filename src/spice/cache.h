// Result cache
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>

namespace probecap::spice {

// Raw ngspice outputs stored under their deck's cache key. An entry is written to a
// temporary name and renamed into place, and carries a SHA-256 of its payload that
// every read checks.
class ResultCache {
public:
    explicit ResultCache(std::filesystem::path folder);

    // The stored files of a key. A missing entry gives nothing; a corrupt one gives
    // nothing and says why in problem, so that the job runs again and replaces it.
    std::optional<std::map<std::string, std::string>> lookup(const std::string& key,
                                                             std::string* problem = nullptr) const;
    void store(const std::string& key, const std::map<std::string, std::string>& files) const;

    std::filesystem::path entry_path(const std::string& key) const;
    const std::filesystem::path& folder() const { return folder_; }

    // payload form: for each file, "name\n", its length in decimal, "\n", its bytes
    static std::string encode(const std::map<std::string, std::string>& files);
    static std::map<std::string, std::string> decode(const std::string& payload);  // throws

private:
    std::filesystem::path folder_;
};

}  // namespace probecap::spice
