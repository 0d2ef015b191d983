// Direct check Liberty reader and kit header tests
#include <gtest/gtest.h>

#include <unistd.h>
#include <zlib.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "app/commands.h"
#include "paths.h"
#include "check/common.h"
#include "check/header.h"
#include "check/liberty.h"

using namespace probecap::check;
using probecap::test::source_path;
using probecap::test::kit_path;

namespace fs = std::filesystem;

namespace {

std::string kit_text() {
    return probecap::app::read_file(source_path("tests/cases/direct/kit_header.lib"));
}

// The kit case text with one line changed
std::string changed(const std::string& from, const std::string& to) {
    std::string text = kit_text();
    const std::size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("kit case has no '" + from + "'");
    return text.replace(at, from.size(), to);
}

KitHeader kit_header(const std::string& text, SlewIndexSource source = SlewIndexSource::driver_waveform) {
    return read_kit_header(liberty::parse(text, "kit_header.lib", {"nokit__inv_1", "nokit__buf_1"}), "nokit",
                           "tt_025C_1v80", source);
}

// A folder of its own under the temporary folder
fs::path scratch_folder(const std::string& name) {
    const fs::path folder = fs::temp_directory_path() / ("probecap-" + name + "-" + std::to_string(::getpid()));
    fs::create_directories(folder);
    return folder;
}

void write_gzip(const fs::path& path, const std::string& text) {
    gzFile file = gzopen(path.string().c_str(), "wb");
    ASSERT_NE(file, nullptr);
    ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    ASSERT_EQ(gzclose(file), Z_OK);
}

}  // namespace

// Liberty reader

TEST(DirectLiberty, ReadsGroupsAndAttributes) {
    std::cout << "direct: own Liberty reader on the kit case" << std::endl;
    const liberty::Group library = liberty::parse(kit_text(), "kit_header.lib");
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name(), "nokit__tt_025C_1v80");
    EXPECT_EQ(library.simple("time_unit"), std::optional<std::string>("1ns"));
    EXPECT_DOUBLE_EQ(*library.number("slew_derate_from_library"), 1.0);

    // complex attributes with quoted and plain arguments
    const liberty::Attribute* unit = library.attribute("capacitive_load_unit");
    ASSERT_NE(unit, nullptr);
    EXPECT_TRUE(unit->complex);
    EXPECT_EQ(unit->values, (std::vector<std::string>{"1.0000000000", "pf"}));
    EXPECT_EQ(library.all("voltage_map").size(), 5u);
    EXPECT_EQ(library.attribute("define")->values, (std::vector<std::string>{"def_sim_opt", "library", "string"}));

    // groups, a continued values line and a comment between cells
    EXPECT_EQ(library.children("cell").size(), 3u);
    const liberty::Group* conditions = library.child("operating_conditions", "tt_025C_1v80");
    ASSERT_NE(conditions, nullptr);
    EXPECT_DOUBLE_EQ(*conditions->number("temperature"), 25.0);
    const liberty::Group* waveform = library.children("normalized_driver_waveform").front();
    EXPECT_EQ(waveform->attribute("values")->values.size(), 2u);
    EXPECT_EQ(library.child("cell", "nokit__inv_1")->child("pin", "Y")->simple("function"),
              std::optional<std::string>("(!A)"));

    // a simple attribute asked for in complex form, and a garbled number
    EXPECT_THROW(library.simple("capacitive_load_unit"), CheckError);
    EXPECT_THROW(library.number("time_unit"), CheckError);
}

TEST(DirectLiberty, CellFilterDropsOtherCells) {
    const liberty::Group library = liberty::parse(kit_text(), "kit_header.lib", {"nokit__inv_1"});
    ASSERT_EQ(library.children("cell").size(), 1u);
    EXPECT_EQ(library.children("cell").front()->name(), "nokit__inv_1");
    EXPECT_NE(library.child("operating_conditions", "tt_025C_1v80"), nullptr);
}

TEST(DirectLiberty, MissingOrGarbledInputFails) {
    std::cout << "direct: own Liberty reader on missing and garbled input" << std::endl;
    EXPECT_THROW(liberty::read(source_path("tests/cases/direct/absent.lib")), CheckError);

    const std::vector<std::string> garbled = {
        "",                                                          // empty
        "library (\"a\") {\n time_unit : \"1ns\";\n",                // not closed
        "library (\"a\") {\n time_unit : ;\n}\n",                    // no value
        "library (\"a\") {\n time_unit : \"1ns\n}\n",                // string not closed
        "library (\"a\") {\n /* comment\n}\n",                       // comment not closed
        "library (\"a\") {\n time_unit \"1ns\";\n}\n",               // no colon
        "library (\"a\") {\n time_unit : 1 ns;\n}\n",                // two words
        "library (\"a\") {\n index_1 (\"1\" \"2\");\n}\n",           // no comma
        "library (\"a\") {\n cell (\"b\") {\n}\n",                   // inner group left open
        "library (\"a\") {\n}\n}\n",                                 // stray brace
        "library (\"a\") {\n}\nlibrary (\"b\") {\n}\n",              // two libraries
        "cell (\"a\") {\n}\n",                                       // not a library
        "time_unit : \"1ns\";\n",                                    // no group
    };
    for (const auto& text : garbled) EXPECT_THROW(liberty::parse(text, "garbled.lib"), CheckError) << text;

    // an error names the source and line
    try {
        liberty::parse("library (\"a\") {\n time_unit : \"1ns\";\n time_unit : ;\n}\n", "garbled.lib");
        FAIL() << "no error";
    } catch (const CheckError& error) {
        EXPECT_NE(std::string(error.what()).find("garbled.lib line 3"), std::string::npos) << error.what();
    }
}

TEST(DirectLiberty, GzipInputReadsLikePlainText) {
    std::cout << "direct: own Liberty reader on gzip input" << std::endl;
    const fs::path folder = scratch_folder("direct-gz");
    const fs::path packed = folder / "kit_header.lib.gz";
    write_gzip(packed, kit_text());

    const liberty::Group library = liberty::read(packed);
    EXPECT_EQ(library.name(), "nokit__tt_025C_1v80");
    EXPECT_EQ(liberty::read_text(packed), kit_text());

    // the same bytes cut short
    const std::string bytes = probecap::app::read_file(packed);
    const fs::path truncated = folder / "truncated.lib.gz";
    std::ofstream(truncated, std::ios::binary) << bytes.substr(0, bytes.size() - 12);
    EXPECT_THROW(liberty::read(truncated), CheckError);

    // gzip magic followed by rubbish
    const fs::path corrupt = folder / "corrupt.lib.gz";
    std::ofstream(corrupt, std::ios::binary) << std::string("\x1f\x8b\x08\x00rubbish", 11);
    EXPECT_THROW(liberty::read(corrupt), CheckError);
    fs::remove_all(folder);
}

// Kit header

TEST(DirectHeader, ReadsTheKitCase) {
    std::cout << "direct: kit header of the nokit case" << std::endl;
    const KitHeader header = kit_header(kit_text());
    EXPECT_EQ(header.model_section, "tt");
    EXPECT_DOUBLE_EQ(header.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(header.lower_rise, 20.0);
    EXPECT_DOUBLE_EQ(header.upper_fall, 80.0);
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.temperature, 25.0);
    EXPECT_DOUBLE_EQ(header.supply("VPWR"), 1.8);
    EXPECT_DOUBLE_EQ(header.supply("VNB"), 0.0);
    EXPECT_EQ(header.slew_index.size(), 8u);
    EXPECT_DOUBLE_EQ(header.reference_slew, 0.1224745);
    EXPECT_EQ(header.entries.size(), compared_attributes().size());

    // 0.1224745 ns x 1.0 / 0.6
    EXPECT_NEAR(header.ramp(true), 0.20412416667e-9, 1e-19);
    EXPECT_NEAR(header.ramp(false), 0.20412416667e-9, 1e-19);
}

TEST(DirectHeader, DelayTableIndexWhereTheKitHasNoDriverWaveform) {
    std::cout << "direct: slew index from the cells' cell_rise tables" << std::endl;
    const KitHeader header = kit_header(kit_text(), SlewIndexSource::delay_table);
    EXPECT_EQ(header.slew_index, (std::vector<double>{0.01, 0.05, 0.2, 1.5}));

    // sqrt(0.01 x 1.5) = 0.1225 lies 0.0725 from 0.05 and 0.0775 from 0.2
    EXPECT_DOUBLE_EQ(header.reference_slew, 0.05);

    // cell_rise tables on two different indexes
    const liberty::Group every_cell = liberty::parse(kit_text(), "kit_header.lib");
    EXPECT_THROW(read_kit_header(every_cell, "nokit", "tt_025C_1v80", SlewIndexSource::delay_table), CheckError);
    const liberty::Group no_cell = liberty::parse(kit_text(), "kit_header.lib", {"nokit__nand9_1"});
    EXPECT_THROW(read_kit_header(no_cell, "nokit", "tt_025C_1v80", SlewIndexSource::delay_table), CheckError);
}

TEST(DirectHeader, GarbledOrIncompleteKitFails) {
    std::cout << "direct: garbled kit headers" << std::endl;
    const std::vector<std::pair<std::string, std::string>> changes = {
        {"slew_derate_from_library : 1.0000000000;", ""},
        {"slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0;"},
        {"slew_upper_threshold_pct_rise :  80.00000000;", "slew_upper_threshold_pct_rise : 100;"},
        {"slew_lower_threshold_pct_fall : 20.000000000;", "slew_lower_threshold_pct_fall : 85;"},
        {"voltage_map(\"VPB\", 1.8000000000);", ""},
        {"voltage_map(\"VPB\", 1.8000000000);", "voltage_map(\"VPB\", 1.8000000000);\n voltage_map(\"VPB\", 1.2);"},
        {"voltage_map(\"VPWR\", 1.8000000000);", "voltage_map(\"VPWR\", 1.95);"},
        {"time_unit : \"1ns\";", "time_unit : \"1nx\";"},
        {"voltage_unit : \"1V\";", "voltage_unit : \"1kV\";"},
        {"capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(1.0000000000, \"nf\");"},
        {"default_operating_conditions : \"tt_025C_1v80\";", "default_operating_conditions : \"tt_100C_1v80\";"},
        {"index_1(\"0.0100000000, 0.0230506000", "index_1(\"0.0100000000, 0.02305x06000"},
        {"normalized_driver_waveform (", "other_waveform ("},
        {"nom_voltage : 1.8000000000;", "nom_voltage : \"high\";"},
    };
    for (const auto& [from, to] : changes) EXPECT_THROW(kit_header(changed(from, to)), CheckError) << to;

    // the file of another corner or library
    const liberty::Group library = liberty::parse(kit_text(), "kit_header.lib");
    EXPECT_THROW(read_kit_header(library, "nokit", "ff_100C_1v95", SlewIndexSource::driver_waveform), CheckError);
    EXPECT_THROW(read_kit_header(library, "sky130_fd_sc_hd", "tt_025C_1v80", SlewIndexSource::driver_waveform),
                 CheckError);
}

TEST(DirectHeader, LowerThresholdMustBeAboveZero) {
    std::cout << "direct: lower slew thresholds at and just above 0 %" << std::endl;
    const std::string lower_rise = "slew_lower_threshold_pct_rise : 20.000000000;";
    const std::string lower_fall = "slew_lower_threshold_pct_fall : 20.000000000;";
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {lower_rise, "slew_lower_threshold_pct_rise : 0;"},
             {lower_fall, "slew_lower_threshold_pct_fall : 0;"},
             {lower_rise, "slew_lower_threshold_pct_rise : -0.5;"}}) {
        try {
            kit_header(changed(from, to));
            ADD_FAILURE() << to << " was taken";
        } catch (const CheckError& error) {
            EXPECT_NE(std::string(error.what()).find("do not form a range inside the rails"), std::string::npos)
                << error.what();
        }
    }

    // 0.1224745 ns x 1.0 / 0.795 and / 0.6
    const KitHeader header = kit_header(changed(lower_rise, "slew_lower_threshold_pct_rise : 0.5;"));
    EXPECT_DOUBLE_EQ(header.lower_rise, 0.5);
    EXPECT_NEAR(header.ramp(true), 0.1224745e-9 / 0.795, 1e-19);
    EXPECT_NEAR(header.ramp(false), 0.1224745e-9 / 0.6, 1e-19);
}

TEST(DirectHeader, ModelSectionFromTheCornerName) {
    std::cout << "direct: model section table" << std::endl;
    EXPECT_EQ(model_section("ff_100C_1v95"), "ff");
    EXPECT_EQ(model_section("tt_025C_1v80"), "tt");
    EXPECT_EQ(model_section("ss_n40C_1v44"), "ss");
    EXPECT_EQ(model_section("sf_025C_1v80"), "sf");
    EXPECT_EQ(model_section("fs_025C_1v80"), "fs");
    for (const std::string garbled : {"nokit", "nokit_025C_1v80", "tt025C1v80", "tt_025C", "tt__1v80",
                                      "tt_025C_1v80_x", "TT_025C_1v80", "", "_025C_1v80"})
        EXPECT_THROW(model_section(garbled), CheckError) << garbled;
}

TEST(DirectHeader, ReferenceSlewNearestTheGeometricMean) {
    std::cout << "direct: reference slew in both orders" << std::endl;

    // mean 3: the smaller entry nearer, then the larger entry nearer
    EXPECT_DOUBLE_EQ(reference_slew({1, 2.9, 3.2, 9}), 2.9);
    EXPECT_DOUBLE_EQ(reference_slew({1, 2.8, 3.1, 9}), 3.1);

    // equal distances take the smaller entry
    EXPECT_DOUBLE_EQ(reference_slew({1, 2, 4, 9}), 2.0);
    EXPECT_DOUBLE_EQ(reference_slew({4}), 4.0);

    for (const std::vector<double> garbled :
         {std::vector<double>{}, {0, 1, 2}, {-1, 1}, {1, 3, 2, 9}, {1, 1, 9}})
        EXPECT_THROW(reference_slew(garbled), CheckError);
}

TEST(DirectHeader, UnitStrings) {
    EXPECT_DOUBLE_EQ(time_unit_seconds("1ns"), 1e-9);
    EXPECT_DOUBLE_EQ(time_unit_seconds("1000ps"), 1e-9);
    EXPECT_DOUBLE_EQ(time_unit_seconds("1us"), 1e-6);
    EXPECT_DOUBLE_EQ(voltage_unit_volts("1V"), 1.0);
    EXPECT_DOUBLE_EQ(voltage_unit_volts("1mV"), 1e-3);
    for (const std::string garbled : {"ns", "1nx", "1 ns", "-1ns", "0ns", "1NS"})
        EXPECT_THROW(time_unit_seconds(garbled), CheckError) << garbled;
    EXPECT_THROW(voltage_unit_volts("1v"), CheckError);
}

// Written header against the kit

TEST(DirectHeader, EqualHeadersPass) {
    const KitHeader header = kit_header(kit_text());
    EXPECT_TRUE(compare_header(liberty::parse(kit_text(), "written.lib"), header.entries).empty());

    // the written form of the product's header, and a unit spelt another way
    const std::string written_form = changed("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1;");
    EXPECT_TRUE(compare_header(liberty::parse(written_form, "written.lib"), header.entries).empty());
    const std::string picoseconds = changed("time_unit : \"1ns\";", "time_unit : \"1000ps\";");
    EXPECT_TRUE(compare_header(liberty::parse(picoseconds, "written.lib"), header.entries).empty());
}

TEST(DirectHeader, EachChangedAttributeFails) {
    std::cout << "direct: written header with one attribute changed" << std::endl;
    const KitHeader header = kit_header(kit_text());
    struct Change {
        std::string from, to, attribute, written, kit;
    };
    const std::vector<Change> changes = {
        {"slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0.5;", "slew_derate_from_library",
         "0.5", "1"},
        {"slew_upper_threshold_pct_fall :  80.00000000;", "slew_upper_threshold_pct_fall : 70;",
         "slew_upper_threshold_pct_fall", "70", "80"},
        {"slew_lower_threshold_pct_rise : 20.000000000;", "slew_lower_threshold_pct_rise : 10;",
         "slew_lower_threshold_pct_rise", "10", "20"},
        {"nom_voltage : 1.8000000000;", "nom_voltage : 1.95;", "nom_voltage", "1.95", "1.8"},
        {"nom_temperature : 25.000000000;", "nom_temperature : 100;", "nom_temperature", "100", "25"},
        {"capacitive_load_unit(1.0000000000, \"pf\");", "capacitive_load_unit(1, \"ff\");", "capacitive_load_unit",
         "1 ff", "1 pf"},
        {"time_unit : \"1ns\";", "time_unit : \"1ps\";", "time_unit", "1ps", "1ns"},
        {"voltage_unit : \"1V\";", "voltage_unit : \"1mV\";", "voltage_unit", "1mV", "1V"},
        {"nom_voltage : 1.8000000000;", "", "nom_voltage", "absent", "1.8"},
    };
    for (const auto& change : changes) {
        const auto mismatches =
            compare_header(liberty::parse(changed(change.from, change.to), "written.lib"), header.entries);
        ASSERT_EQ(mismatches.size(), 1u) << change.to;
        EXPECT_EQ(mismatches[0].attribute, change.attribute);
        EXPECT_EQ(mismatches[0].written, change.written);
        EXPECT_EQ(mismatches[0].kit, change.kit);
    }

    // a garbled written value is a mismatch, not a pass
    const auto garbled = compare_header(
        liberty::parse(changed("nom_temperature : 25.000000000;", "nom_temperature : warm;"), "written.lib"),
        header.entries);
    ASSERT_EQ(garbled.size(), 1u);
    EXPECT_EQ(garbled[0].written.rfind("garbled", 0), 0u) << garbled[0].written;
}

// Kit files

TEST(DirectHeader, HdAndHdllKitHeadersAgainstHandCalculation) {
    std::cout << "direct: kit headers of hd and hdll at tt" << std::endl;

    // hd: the full-swing ramp equals the end of the kit's own ramp driver waveform at 0.1224745 ns
    const liberty::Group hd =
        liberty::read(kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
                      {"sky130_fd_sc_hd__inv_2"});
    const KitHeader hd_header = read_kit_header(hd, "sky130_fd_sc_hd", "tt_025C_1v80", SlewIndexSource::driver_waveform);
    EXPECT_DOUBLE_EQ(hd_header.reference_slew, 0.1224745);
    EXPECT_DOUBLE_EQ(hd_header.slew_derate, 1.0);

    // Read the time at normalized voltage 1 in the waveform row of the reference slew
    const liberty::Group* waveform = hd.children("normalized_driver_waveform").front();
    const auto row = std::find(hd_header.slew_index.begin(), hd_header.slew_index.end(), hd_header.reference_slew);
    ASSERT_NE(row, hd_header.slew_index.end());
    const std::string& times = waveform->attribute("values")->values.at(row - hd_header.slew_index.begin());
    const double full_swing = std::stod(times.substr(times.rfind(',') + 1)) * 1e-9;
    std::cout << "hd tt ramp " << hd_header.ramp(true) << " s, kit driver waveform " << full_swing << " s" << std::endl;
    EXPECT_NEAR(hd_header.ramp(true), full_swing, 1e-6 * full_swing);
    EXPECT_NEAR(hd_header.ramp(false), full_swing, 1e-6 * full_swing);
    EXPECT_DOUBLE_EQ(hd_header.supply("VPWR"), 1.8);

    // hdll: 0.122474 ns x 0.75 / 0.6 = 0.1530925 ns
    const liberty::Group hdll = liberty::read(kit_path("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"),
                                              {"sky130_fd_sc_hdll__inv_2", "sky130_fd_sc_hdll__nand2_1"});
    const KitHeader hdll_header =
        read_kit_header(hdll, "sky130_fd_sc_hdll", "tt_025C_1v80", SlewIndexSource::delay_table);
    EXPECT_DOUBLE_EQ(hdll_header.reference_slew, 0.122474);
    EXPECT_DOUBLE_EQ(hdll_header.slew_derate, 0.75);
    EXPECT_NEAR(hdll_header.ramp(false), 0.1530925e-9, 1e-18);
}
