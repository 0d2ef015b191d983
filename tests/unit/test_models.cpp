// Model library sections
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "spice/models.h"

namespace fs = std::filesystem;

namespace {
const fs::path cases = fs::path(PROBECAP_SOURCE_DIR) / "tests/cases";
}

TEST(ModelSection, TakesOneSectionWithAbsoluteIncludes) {
    const std::string tt = probecap::spice::model_section_lines(cases / "models_small.lib", "tt");
    EXPECT_NE(tt.find(".param probecap_section = 1"), std::string::npos);
    EXPECT_EQ(tt.find("probecap_other"), std::string::npos);
    EXPECT_NE(tt.find(".include \"" + (cases / "devices_small.spice").string() + "\""), std::string::npos);
    EXPECT_EQ(tt.find(".endl"), std::string::npos);

    // the last section of the file
    const std::string ff = probecap::spice::model_section_lines(cases / "models_small.lib", "ff");
    EXPECT_NE(ff.find("probecap_other"), std::string::npos);
    EXPECT_EQ(ff.find("probecap_section"), std::string::npos);
}

TEST(ModelSection, MissingSectionOrFileFails) {
    EXPECT_THROW(probecap::spice::model_section_lines(cases / "models_small.lib", "ss"), std::runtime_error);
    EXPECT_THROW(probecap::spice::model_section_lines(cases / "no_such.lib", "tt"), std::runtime_error);
}

TEST(ModelSection, KitSectionsDiffer) {
    const char* pdk = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk, nullptr) << "PDK_ROOT is not set";
    const fs::path library = fs::path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice";
    const std::string tt = probecap::spice::model_section_lines(library, "tt");
    const std::string ff = probecap::spice::model_section_lines(library, "ff");
    EXPECT_NE(tt.find("continuous/parameters_fet_tt.spice\""), std::string::npos);
    EXPECT_NE(ff.find("continuous/parameters_fet_ff.spice\""), std::string::npos);
    EXPECT_NE(tt.find(".param MC_MM_SWITCH=0"), std::string::npos);
    EXPECT_EQ(tt.find("tt_mm"), std::string::npos);
}
