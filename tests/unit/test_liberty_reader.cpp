// Liberty reader tests
#include <gtest/gtest.h>
#include <zlib.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "kit/liberty_reader.h"

using probecap::kit::LibertyError;
using probecap::kit::LibertyGroup;
using probecap::kit::parse_liberty;
using probecap::kit::read_liberty;
using probecap::kit::read_text_maybe_gz;

namespace {

std::filesystem::path case_path(const std::string& name)
{
    return std::filesystem::path(PROBECAP_SOURCE_DIR) / "tests" / "cases" / name;
}

std::filesystem::path pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set, so the kit files cannot be found");
    return root;
}

std::filesystem::path scratch_dir()
{
    const auto dir = std::filesystem::temp_directory_path() / "probecap_test_liberty_reader";
    std::filesystem::create_directories(dir);
    return dir;
}

void write_gzip(const std::filesystem::path& path, const std::string& text)
{
    gzFile file = gzopen(path.string().c_str(), "wb");
    ASSERT_NE(file, nullptr);
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    ASSERT_EQ(gzclose(file), Z_OK);
}

// Expect a LibertyError whose message contains every fragment.
void expect_error(const std::string& text, const std::vector<std::string>& fragments)
{
    try {
        parse_liberty(text, "case.lib");
        ADD_FAILURE() << "no error for:\n" << text;
    } catch (const LibertyError& error) {
        const std::string message = error.what();
        std::cout << "  rejected: " << message << "\n";
        for (const auto& fragment : fragments)
            EXPECT_NE(message.find(fragment), std::string::npos) << "'" << fragment << "' not in: " << message;
    }
}

std::string nested_groups(int count)
{
    std::string text = "library (x) {\n";
    for (int i = 0; i < count; ++i)
        text += "g () {\n";
    for (int i = 0; i < count; ++i)
        text += "}\n";
    return text + "}\n";
}

}  // namespace

TEST(KitLiberty, ParsesGroupsAttributesAndComments)
{
    const std::string text =
        "/* header comment\n"
        "   over two lines */\n"
        "library (\"demo\") {\n"
        "  define(a,library,string); // trailing comment\n"
        "  technology(\"cmos\");\n"
        "  time_unit : \"1ns\" ;\n"
        "  mode : top;\n"
        "  scale : -2.5e-3;\n"
        "  cell (\"c1\") {\n"
        "    leakage_power () { value : 1.0; }\n"
        "    pin (A, \"B\") { direction : input; }\n"
        "  }\n"
        "}\n";
    const LibertyGroup library = parse_liberty(text, "demo.lib");

    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name(), "demo");
    EXPECT_EQ(library.line, 3);

    const auto* define = library.attribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->is_complex);
    EXPECT_EQ(define->values, (std::vector<std::string>{"a", "library", "string"}));
    EXPECT_EQ(define->line, 4);

    const auto* technology = library.attribute("technology");
    ASSERT_NE(technology, nullptr);
    EXPECT_EQ(technology->values, std::vector<std::string>{"cmos"});

    EXPECT_EQ(library.simple("time_unit"), "1ns");
    EXPECT_EQ(library.simple("mode"), "top");
    EXPECT_EQ(library.simple("define"), std::nullopt);
    EXPECT_DOUBLE_EQ(*library.number("scale"), -2.5e-3);

    const LibertyGroup* cell = library.child("cell", "c1");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->line, 9);
    EXPECT_EQ(cell->children("leakage_power").size(), 1u);
    EXPECT_TRUE(cell->children("leakage_power").front()->names.empty());
    const auto pins = cell->children("pin");
    ASSERT_EQ(pins.size(), 1u);
    EXPECT_EQ(pins.front()->names, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(library.child("cell", "c2"), nullptr);
}

TEST(KitLiberty, JoinsContinuedLinesAndCountsThem)
{
    const std::string text =
        "library (x) {\n"
        "  index_1(\"1, 2,\\\n"
        " 3\");\n"
        "  values(\"1, 2\", \\\n"
        "         \"3, 4\");\n"
        "  after : 1;\n"
        "}\n";
    const LibertyGroup library = parse_liberty(text, "x.lib");
    EXPECT_EQ(library.attribute("index_1")->values.front(), "1, 2, 3");
    EXPECT_EQ(library.attribute("values")->values, (std::vector<std::string>{"1, 2", "3, 4"}));
    EXPECT_EQ(library.attribute("after")->line, 6);
}

TEST(KitLiberty, NumberParsesOrRejects)
{
    const LibertyGroup library = parse_liberty(
        "library (x) {\n  good : 1.25;\n  quoted : \"0.5\";\n  dots : 1.2.3;\n  word : abc;\n  empty : \"\";\n"
        "  tail : 1.0x;\n  huge : 1e999;\n  nan : nan;\n  inf : -inf;\n  hex : 0x10;\n  signs : +-1;\n}\n",
        "x.lib");
    EXPECT_DOUBLE_EQ(*library.number("good"), 1.25);
    EXPECT_DOUBLE_EQ(*library.number("quoted"), 0.5);
    EXPECT_EQ(library.number("absent"), std::nullopt);

    for (const auto& [name, line] : std::vector<std::pair<std::string, int>>{
             {"dots", 4}, {"word", 5}, {"empty", 6}, {"tail", 7}, {"huge", 8}, {"nan", 9}, {"inf", 10},
             {"hex", 11}, {"signs", 12}}) {
        try {
            library.number(name);
            ADD_FAILURE() << name << " was accepted";
        } catch (const LibertyError& error) {
            const std::string message = error.what();
            EXPECT_NE(message.find(name), std::string::npos) << message;
            EXPECT_NE(message.find("line " + std::to_string(line)), std::string::npos) << message;
        }
    }
}

TEST(KitLiberty, RejectsBrokenStructure)
{
    // cut-off group
    expect_error("library (x) {\n  cell (a) {\n    area : 1;\n", {"case.lib:4", "opened at line 2"});
    // unbalanced closing brace
    expect_error("library (x) {\n  area : 1;\n}\n}\n", {"case.lib:4", "unbalanced"});
    // missing semicolon
    expect_error("library (x) {\n  area : 1\n  b : 2;\n}\n", {"case.lib:3", "';'"});
    // two values after a colon
    expect_error("library (x) {\n  voltage : 1.8 1.9;\n}\n", {"case.lib:2"});
    // attribute without ':' or '('
    expect_error("library (x) {\n  voltage 1.8;\n}\n", {"case.lib:2", "voltage"});
    // argument list without commas
    expect_error("library (x) {\n  index_1(1 2);\n}\n", {"case.lib:2"});
    // trailing comma
    expect_error("library (x) {\n  index_1(1, );\n}\n", {"case.lib:2"});
    // complex attribute without ';' or '{'
    expect_error("library (x) {\n  index_1(1)\n  area : 1;\n}\n", {"case.lib:3"});
    // stray character
    expect_error("library (x) {\n  area : \x01;\n}\n", {"case.lib:2", "unexpected character"});
    // stray backslash
    expect_error("library (x) {\n  area : 1; \\ b\n}\n", {"case.lib:2", "backslash"});
    // unclosed string
    expect_error("library (x) {\n  name : \"open;\n}\n", {"case.lib:2", "string"});
    // unclosed comment
    expect_error("library (x) {\n  /* open\n  area : 1;\n}\n", {"case.lib:2", "comment"});
    // text after the library
    expect_error("library (x) {\n}\nextra : 1;\n", {"case.lib:3"});
    // nothing at all
    expect_error("/* only a comment */\n", {"case.lib", "no library group"});
    // attribute at the top
    expect_error("area : 1;\n", {"case.lib:1"});
}

TEST(KitLiberty, LimitsGroupDepth)
{
    EXPECT_NO_THROW(parse_liberty(nested_groups(63), "deep.lib"));
    expect_error(nested_groups(64), {"nested deeper"});
}

TEST(KitLiberty, CellFilterKeepsOnlyNamedCells)
{
    const std::string text =
        "library (x) {\n"
        "  area : 1;\n"
        "  cell (a) { pin (A) { direction : input; } }\n"
        "  cell (b) { pin (B) { direction : input; } }\n"
        "  lu_table_template (t) { index_1(\"1, 2\"); }\n"
        "}\n";
    const LibertyGroup library = parse_liberty(text, "x.lib", {"b"});
    EXPECT_EQ(library.child("cell", "a"), nullptr);
    ASSERT_NE(library.child("cell", "b"), nullptr);
    EXPECT_NE(library.child("lu_table_template", "t"), nullptr);
    EXPECT_EQ(library.children("cell").size(), 1u);

    const LibertyGroup unfiltered = parse_liberty(text, "x.lib");
    EXPECT_EQ(unfiltered.children("cell").size(), 2u);

    // A skipped cell is still lexed, so its faults are reported.
    try {
        parse_liberty("library (x) {\n  cell (a) {\n    area 1;\n  }\n}\n", "x.lib", {"b"});
        ADD_FAILURE() << "garbled skipped cell was accepted";
    } catch (const LibertyError& error) {
        EXPECT_NE(std::string(error.what()).find("x.lib:3"), std::string::npos) << error.what();
    }
    try {
        parse_liberty("library (x) {\n  cell (a) {\n    area : 1;\n", "x.lib", {"b"});
        ADD_FAILURE() << "cut-off skipped cell was accepted";
    } catch (const LibertyError& error) {
        EXPECT_NE(std::string(error.what()).find("opened at line 2"), std::string::npos) << error.what();
    }
}

TEST(KitLiberty, ReadsPlainAndGzipFiles)
{
    const auto plain = case_path("kit_small.lib");
    const LibertyGroup library = read_liberty(plain);
    EXPECT_EQ(library.name(), "nokit__tt_025C_1v80");

    const std::string text = read_text_maybe_gz(plain);
    const auto packed = scratch_dir() / "kit_small.lib.gz";
    write_gzip(packed, text);
    EXPECT_EQ(read_text_maybe_gz(packed), text);
    const LibertyGroup unpacked = read_liberty(packed, {"nokit__inv_1"});
    EXPECT_EQ(unpacked.name(), library.name());
    EXPECT_EQ(unpacked.children("cell").size(), 1u);
}

TEST(KitLiberty, RejectsMissingAndTruncatedFiles)
{
    const auto missing = scratch_dir() / "absent.lib";
    std::filesystem::remove(missing);
    try {
        read_liberty(missing);
        ADD_FAILURE() << "missing file was accepted";
    } catch (const LibertyError& error) {
        EXPECT_NE(std::string(error.what()).find("absent.lib"), std::string::npos) << error.what();
    }

    // truncated gzip
    const auto packed = scratch_dir() / "whole.lib.gz";
    write_gzip(packed, read_text_maybe_gz(case_path("kit_small.lib")));
    std::ifstream in(packed, std::ios::binary);
    std::string bytes((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const auto truncated = scratch_dir() / "truncated.lib.gz";
    std::ofstream(truncated, std::ios::binary) << bytes.substr(0, bytes.size() / 2);
    EXPECT_THROW(read_text_maybe_gz(truncated), std::runtime_error);
    EXPECT_THROW(read_liberty(truncated), LibertyError);

    // corrupt gzip body
    std::string corrupt = bytes;
    for (std::size_t i = 20; i < 60 && i < corrupt.size(); ++i)
        corrupt[i] = static_cast<char>(corrupt[i] ^ 0x5a);
    const auto damaged = scratch_dir() / "damaged.lib.gz";
    std::ofstream(damaged, std::ios::binary) << corrupt;
    EXPECT_THROW(read_text_maybe_gz(damaged), std::runtime_error);
}

TEST(KitLiberty, ReadsKitFilesWithFilter)
{
    const auto hd = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    const auto start = std::chrono::steady_clock::now();
    const LibertyGroup library = read_liberty(hd, {"sky130_fd_sc_hd__inv_2"});
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "  hd tt read with a one-cell filter in " << seconds << " s\n";
    EXPECT_LT(seconds, 5.0);

    EXPECT_EQ(library.name(), "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(library.children("cell").size(), 1u);
    const LibertyGroup* cell = library.child("cell", "sky130_fd_sc_hd__inv_2");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->line, 77314);
    EXPECT_EQ(cell->children("pin").size(), 2u);
    EXPECT_EQ(library.simple("time_unit"), "1ns");
    EXPECT_DOUBLE_EQ(*library.number("slew_derate_from_library"), 1.0);

    const auto hdll = pdk_root() / "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz";
    const LibertyGroup packed = read_liberty(hdll, {"sky130_fd_sc_hdll__inv_2"});
    EXPECT_EQ(packed.name(), "sky130_fd_sc_hdll__tt_025C_1v80");
    EXPECT_NE(packed.child("cell", "sky130_fd_sc_hdll__inv_2"), nullptr);
    EXPECT_DOUBLE_EQ(*packed.number("slew_derate_from_library"), 0.75);
}
