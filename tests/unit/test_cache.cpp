// Result cache
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <unistd.h>

#include "spice/cache.h"
#include "spice/key.h"
#include "spice/runner.h"

namespace fs = std::filesystem;
using namespace probecap::spice;

namespace {

const fs::path source_dir = PROBECAP_SOURCE_DIR;

class Scratch {
public:
    Scratch() {
        static int count = 0;
        path_ = fs::temp_directory_path() / ("probecap-cache-" + std::to_string(::getpid()) + "-" + std::to_string(count++));
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~Scratch() { fs::remove_all(path_); }
    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

std::string read(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write(const fs::path& path, const std::string& text) { std::ofstream(path, std::ios::binary) << text; }

fs::path script(const fs::path& folder, const std::string& text) {
    const fs::path path = folder / "ngspice";
    write(path, "#!/bin/sh\n" + text);
    fs::permissions(path, fs::perms::owner_all);
    return path;
}

const std::string divider = "v1 1 0 1.2\nr1 1 0 1k\n.control\nop\nwrdata out.txt v(1)\nquit\n.endc\n.end\n";

Job job_for(const std::string& body, const std::string& version_text, const fs::path& base) {
    Job job;
    job.label = "divider";
    job.body = body;
    job.key = cache_key(body, model_files_of_deck(body, base), version_text);
    job.outputs = {"out.txt"};
    return job;
}

}  // namespace

TEST(Cache, StoresAndReturnsTheSameBytes) {
    Scratch scratch;
    ResultCache cache(scratch.path() / "cache");
    const std::string key = sha256_hex("deck");
    const std::map<std::string, std::string> files = {{"bench.txt", std::string("a\0b\n", 4)}, {".log", "x"}};
    EXPECT_FALSE(cache.lookup(key).has_value());
    cache.store(key, files);
    const auto stored = cache.lookup(key);
    ASSERT_TRUE(stored.has_value());
    EXPECT_EQ(*stored, files);
}

TEST(Cache, OneChangedPayloadByteIsRefused) {
    Scratch scratch;
    ResultCache cache(scratch.path() / "cache");
    const std::string key = sha256_hex("deck");
    cache.store(key, {{"bench.txt", "0.1 0.2\n"}});
    std::string entry = read(cache.entry_path(key));
    entry[entry.size() - 2] = '3';
    write(cache.entry_path(key), entry);
    std::string problem;
    EXPECT_FALSE(cache.lookup(key, &problem).has_value());
    EXPECT_NE(problem.find("digest"), std::string::npos) << problem;
}

TEST(Cache, GarbledEntryIsRefused) {
    Scratch scratch;
    ResultCache cache(scratch.path() / "cache");
    const std::string key = sha256_hex("deck");
    fs::create_directories(cache.entry_path(key).parent_path());
    write(cache.entry_path(key), "not an entry");
    std::string problem;
    EXPECT_FALSE(cache.lookup(key, &problem).has_value());
    EXPECT_FALSE(problem.empty());
    EXPECT_THROW(ResultCache::decode("name\n12\nshort"), std::runtime_error);
    EXPECT_THROW(ResultCache::decode("name\nx1\n"), std::runtime_error);
    EXPECT_THROW(cache.entry_path("../../etc"), std::invalid_argument);
}

TEST(Cache, SecondRunIsAHitWithIdenticalOutput) {
    Scratch scratch;
    const std::string version = ngspice_version_text();
    ResultCache cache(scratch.path() / "cache");
    const Job job = job_for(divider, version, scratch.path());

    JobPool first(scratch.path() / "run", RunSettings{});
    first.cache = &cache;
    const auto miss = first.run({job});
    ASSERT_TRUE(miss[0].ok) << miss[0].log;
    EXPECT_FALSE(miss[0].cache_hit);

    JobPool second(scratch.path() / "run", RunSettings{});
    second.cache = &cache;
    const auto hit = second.run({job});
    ASSERT_TRUE(hit[0].ok);
    EXPECT_TRUE(hit[0].cache_hit);
    EXPECT_EQ(hit[0].outputs.at("out.txt"), miss[0].outputs.at("out.txt"));
    EXPECT_EQ(hit[0].log, miss[0].log);
}

TEST(Cache, ChangedDeckMisses) {
    Scratch scratch;
    const std::string version = ngspice_version_text();
    ResultCache cache(scratch.path() / "cache");
    const Job job = job_for(divider, version, scratch.path());
    cache.store(job.key, {{"out.txt", "1"}, {".ngspice.log", "log"}});
    std::string changed = divider;
    changed.replace(changed.find("1.2"), 3, "1.3");
    const Job other = job_for(changed, version, scratch.path());
    EXPECT_NE(other.key, job.key);
    EXPECT_FALSE(cache.lookup(other.key).has_value());
}

TEST(Cache, ChangedModelFileMisses) {
    Scratch scratch;
    const std::string version = ngspice_version_text();
    fs::copy_file(source_dir / "tests/cases/models_small.lib", scratch.path() / "models_small.lib");
    fs::copy_file(source_dir / "tests/cases/devices_small.spice", scratch.path() / "devices_small.spice");
    const std::string body = ".lib \"models_small.lib\" tt\n" + divider;

    ResultCache cache(scratch.path() / "cache");
    const Job job = job_for(body, version, scratch.path());
    cache.store(job.key, {{"out.txt", "1"}, {".ngspice.log", "log"}});
    ASSERT_TRUE(cache.lookup(job.key).has_value());

    // one changed line in the included device file
    std::ofstream(scratch.path() / "devices_small.spice", std::ios::app) << "* changed\n";
    const Job changed = job_for(body, version, scratch.path());
    EXPECT_NE(changed.key, job.key);
    EXPECT_FALSE(cache.lookup(changed.key).has_value());
}

TEST(Cache, OtherNgspiceVersionMisses) {
    Scratch scratch;
    const fs::path stub = script(scratch.path(),
                                 "echo '******'; echo '** ngspice-44 : Circuit level simulation program'; exit 0\n");
    ResultCache cache(scratch.path() / "cache");
    const Job real = job_for(divider, ngspice_version_text(), scratch.path());
    cache.store(real.key, {{"out.txt", "1"}, {".ngspice.log", "log"}});

    // the stub is first on PATH, as a replaced ngspice would be
    const std::string old_path = std::getenv("PATH");
    setenv("PATH", (scratch.path().string() + ":" + old_path).c_str(), 1);
    const std::string stub_version = ngspice_version_text("ngspice");
    setenv("PATH", old_path.c_str(), 1);

    EXPECT_NE(stub_version.find("ngspice-44"), std::string::npos);
    const Job other = job_for(divider, stub_version, scratch.path());
    EXPECT_NE(other.key, real.key);
    EXPECT_FALSE(cache.lookup(other.key).has_value());
}

TEST(Cache, RefusedRunIsNeverStored) {
    Scratch scratch;
    ResultCache cache(scratch.path() / "cache");
    const Job job = job_for(divider, ngspice_version_text(), scratch.path());

    // a run folder that answers with another deck's title and output (design review R7)
    RunSettings settings;
    settings.ngspice = script(scratch.path(), "echo 'Circuit: * probecap otherkey'; echo 1 > out.txt\n").string();
    JobPool pool(scratch.path() / "run", settings);
    pool.cache = &cache;
    const auto result = pool.run({job});
    EXPECT_FALSE(result[0].ok);
    EXPECT_FALSE(fs::exists(cache.entry_path(job.key)));
    EXPECT_FALSE(cache.lookup(job.key).has_value());
}

TEST(Cache, FailedRunIsNeverStored) {
    Scratch scratch;
    ResultCache cache(scratch.path() / "cache");
    const Job job = job_for("v1 1 0 1\nm1 1 1 0 0 nokit_nfet\n.control\nop\nwrdata out.txt v(1)\nquit\n.endc\n.end\n",
                            ngspice_version_text(), scratch.path());
    JobPool pool(scratch.path() / "run", RunSettings{});
    pool.cache = &cache;
    EXPECT_FALSE(pool.run({job})[0].ok);
    EXPECT_FALSE(fs::exists(cache.entry_path(job.key)));
}

// Two characterisations of hd inv_2: the second is served from the cache and
// writes the same Liberty and results, byte for byte.
TEST(Cache, CharacteriseTwiceGivesIdenticalLiberty) {
    Scratch scratch;
    const fs::path build = scratch.path() / "build";
    const std::string binary = PROBECAP_BINARY;
    const std::string base = "cd '" + source_dir.string() + "' && '" + binary + "' --build '" + build.string() + "' ";
    ASSERT_EQ(std::system((base + "prepare > '" + (scratch.path() / "prepare.txt").string() + "' 2>&1").c_str()), 0);

    const std::string run = base + "characterise --library hd --corner tt_025C_1v80 --cell inv_2 > '";
    ASSERT_EQ(std::system((run + (scratch.path() / "first.txt").string() + "' 2>&1").c_str()), 0);
    const fs::path lib = build / "cells/fresh/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__inv_2.lib";
    const fs::path json = build / "results/fresh/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__inv_2.json";
    const std::string first_lib = read(lib), first_json = read(json);
    ASSERT_FALSE(first_lib.empty());

    ASSERT_EQ(std::system((run + (scratch.path() / "second.txt").string() + "' 2>&1").c_str()), 0);
    EXPECT_NE(read(scratch.path() / "first.txt").find("0 cache hits, 1 misses"), std::string::npos);
    EXPECT_NE(read(scratch.path() / "second.txt").find("1 cache hits, 0 misses"), std::string::npos);
    EXPECT_EQ(read(lib), first_lib);
    EXPECT_EQ(read(json), first_json);
}
