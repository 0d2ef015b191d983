// Cache key tests
#include "spice/key.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>

namespace fs = std::filesystem;
using probecap::spice::cache_key;
using probecap::spice::model_files_of_deck;
using probecap::spice::ModelFile;
using probecap::spice::ngspice_version_text;
using probecap::spice::ngspice_version_token;
using probecap::spice::sha256_hex;

namespace {

const fs::path models_folder = fs::path(PROBECAP_SOURCE_DIR) / "tests/cases/models";

class TempFolder {
public:
    TempFolder() {
        static int count = 0;
        path_ = fs::temp_directory_path() /
                ("probecap-key-" + std::to_string(::getpid()) + "-" + std::to_string(count++));
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~TempFolder() { fs::remove_all(path_); }
    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

fs::path write_script(const fs::path& folder, const std::string& name, const std::string& text) {
    fs::path path = folder / name;
    std::ofstream(path) << "#!/bin/sh\n" << text;
    fs::permissions(path, fs::perms::owner_all);
    return path;
}

std::vector<std::string> names_of(const std::vector<ModelFile>& files) {
    std::vector<std::string> names;
    for (const auto& file : files) names.push_back(file.path.filename().string() + "@" + file.section);
    return names;
}

std::string message_of(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Key, Sha256MatchesKnownAnswers) {
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Key, LibFollowsOnlyItsSection) {
    auto files = model_files_of_deck("* deck\n.lib corners.lib.spice typ\nr1 a 0 rtest l=1\n", models_folder);
    std::vector<std::string> expected = {"corners.lib.spice@typ", "params_typ.spice@", "devices.spice@",
                                         "resistor.spice@"};
    EXPECT_EQ(names_of(files), expected);
    EXPECT_EQ(files[0].contents.substr(0, 9), "* Small m");
    EXPECT_TRUE(files[0].path.is_absolute());
}

TEST(Key, DirectivesAreCaseInsensitiveAndQuotesOptional) {
    auto files = model_files_of_deck(".LIB 'corners.lib.spice' SLOW\n", models_folder);
    std::vector<std::string> expected = {"corners.lib.spice@SLOW", "params_slow.spice@", "devices.spice@",
                                         "resistor.spice@"};
    EXPECT_EQ(names_of(files), expected);
}

TEST(Key, EachFileIsListedOnce) {
    auto files = model_files_of_deck(".lib \"corners.lib.spice\" typ\n.lib corners.lib.spice slow\n"
                                     ".inc parts/devices.spice\n",
                                     models_folder);
    std::vector<std::string> expected = {"corners.lib.spice@typ", "params_typ.spice@", "devices.spice@",
                                         "resistor.spice@", "corners.lib.spice@slow", "params_slow.spice@"};
    EXPECT_EQ(names_of(files), expected);
}

TEST(Key, CommentedDirectivesAreIgnored) {
    auto files = model_files_of_deck("* .include missing.spice\n  .include parts/params_typ.spice\n", models_folder);
    std::vector<std::string> expected = {"params_typ.spice@"};
    EXPECT_EQ(names_of(files), expected);
}

TEST(Key, MissingModelFileThrows) {
    std::string message = message_of([] { model_files_of_deck(".include parts/missing.spice\n", models_folder); });
    EXPECT_NE(message.find("missing.spice"), std::string::npos) << message;
}

TEST(Key, MissingSectionThrows) {
    std::string message = message_of([] { model_files_of_deck(".lib corners.lib.spice fast\n", models_folder); });
    EXPECT_NE(message.find("fast"), std::string::npos) << message;
    EXPECT_NE(message.find("corners.lib.spice"), std::string::npos) << message;
}

TEST(Key, GarbledDirectiveThrows) {
    EXPECT_NE(message_of([] { model_files_of_deck(".include\n", models_folder); }).find("garbled"),
              std::string::npos);
    EXPECT_NE(message_of([] { model_files_of_deck(".include \"parts/devices.spice\n", models_folder); })
                  .find("quote"),
              std::string::npos);
}

TEST(Key, KitCornerFollowsTheTtSection) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
    fs::path library = fs::path(root) / "sky130A/libs.tech/combined/sky130.lib.spice";

    auto files = model_files_of_deck(".lib \"" + library.string() + "\" tt\n", fs::current_path());
    std::cout << "sky130 tt reads " << files.size() << " model files\n";
    ASSERT_FALSE(files.empty());
    EXPECT_EQ(files[0].path.filename(), "sky130.lib.spice");
    EXPECT_EQ(files[0].section, "tt");

    auto listed = [&files](const std::string& name) {
        for (const auto& file : files)
            if (file.path.filename() == name) return true;
        return false;
    };
    EXPECT_TRUE(listed("parameters_fet_tt.spice"));
    EXPECT_TRUE(listed("models_fet.spice"));
    EXPECT_TRUE(listed("tt.spice"));
    EXPECT_TRUE(listed("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"));
    EXPECT_FALSE(listed("parameters_fet_ff.spice"));
    EXPECT_FALSE(listed("ff.spice"));
}

TEST(Key, EveryPartChangesTheKey) {
    std::vector<ModelFile> models = {{"/a/models.spice", "tt", ".param x=1\n"}};
    std::string key = cache_key("body", models, "ngspice-45");
    EXPECT_EQ(key.size(), 64u);
    EXPECT_EQ(cache_key("body", models, "ngspice-45"), key);

    EXPECT_NE(cache_key("body2", models, "ngspice-45"), key);
    EXPECT_NE(cache_key("body", {{"/a/models.spice", "ff", ".param x=1\n"}}, "ngspice-45"), key);
    EXPECT_NE(cache_key("body", {{"/a/models.spice", "tt", ".param x=2\n"}}, "ngspice-45"), key);
    EXPECT_NE(cache_key("body", {}, "ngspice-45"), key);
    EXPECT_NE(cache_key("body", models, "ngspice-46"), key);
}

TEST(Key, PartBoundariesCannotShift) {
    EXPECT_NE(cache_key("ab", {{"", "c", "d"}}, "v"), cache_key("a", {{"", "bc", "d"}}, "v"));
    EXPECT_NE(cache_key("a", {{"", "x", "yz"}}, "v"), cache_key("a", {{"", "xy", "z"}}, "v"));
    EXPECT_NE(cache_key("a", {}, "bv"), cache_key("ab", {}, "v"));
}

TEST(Key, MovedModelFilesKeepTheKey) {
    TempFolder copy;
    fs::copy(models_folder, copy.path() / "models", fs::copy_options::recursive);

    std::string deck = ".lib corners.lib.spice typ\n";
    auto here = model_files_of_deck(deck, models_folder);
    auto there = model_files_of_deck(deck, copy.path() / "models");
    ASSERT_EQ(here.size(), there.size());
    EXPECT_NE(here[0].path, there[0].path);
    EXPECT_EQ(cache_key(deck, here, "ngspice-45"), cache_key(deck, there, "ngspice-45"));

    // Edit one copied file
    std::ofstream(copy.path() / "models/shared/resistor.spice", std::ios::app) << "* edited\n";
    auto edited = model_files_of_deck(deck, copy.path() / "models");
    EXPECT_NE(cache_key(deck, here, "ngspice-45"), cache_key(deck, edited, "ngspice-45"));
}

TEST(Key, VersionTokenIsFoundOnItsLine) {
    std::string text = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU\n";
    EXPECT_EQ(ngspice_version_token(text), "ngspice-45");
    EXPECT_THROW(ngspice_version_token("******\n** ngspice- : Circuit level\n"), std::runtime_error);
    EXPECT_THROW(ngspice_version_token(""), std::runtime_error);
}

TEST(Key, InstalledNgspiceReportsItsVersion) {
    std::string text = ngspice_version_text("ngspice");
    std::string token = ngspice_version_token(text);
    std::cout << "installed simulator: " << token << "\n";
    EXPECT_EQ(token.rfind("ngspice-", 0), 0u);
    EXPECT_GT(token.size(), 8u);
    EXPECT_EQ(token.find_first_not_of("0123456789", 8), std::string::npos) << token;
}

TEST(Key, BrokenNgspiceVersionThrows) {
    TempFolder folder;
    fs::path silent = write_script(folder.path(), "silent", "echo '******'\necho 'no version here'\n");
    fs::path failing = write_script(folder.path(), "failing", "echo '** ngspice-45 : Circuit'\nexit 3\n");

    EXPECT_NE(message_of([&] { ngspice_version_text(silent.string()); }).find("ngspice-NN"), std::string::npos);
    EXPECT_NE(message_of([&] { ngspice_version_text(failing.string()); }).find("status 3"), std::string::npos);
    EXPECT_NE(message_of([] { ngspice_version_text("probecap-no-such-ngspice"); }).find("not found"), std::string::npos);
}
