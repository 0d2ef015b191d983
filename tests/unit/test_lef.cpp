// LEF area tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "kit/lef.h"
#include "kit/liberty_reader.h"

using probecap::kit::lef_cell_area;
using probecap::kit::lef_cell_area_from_file;

namespace {

std::filesystem::path case_lef()
{
    return std::filesystem::path(PROBECAP_SOURCE_DIR) / "tests" / "cases" / "kit_small.lef";
}

std::filesystem::path pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set, so the kit files cannot be found");
    return root;
}

std::string macro_text(const std::string& body)
{
    return "MACRO nokit__buf_1\n  CLASS CORE ;\n" + body + "END nokit__buf_1\nEND LIBRARY\n";
}

void expect_area_error(const std::string& text, const std::string& fragment)
{
    try {
        lef_cell_area(text, "nokit__buf_1");
        ADD_FAILURE() << "accepted:\n" << text;
    } catch (const std::runtime_error& error) {
        std::cout << "  rejected: " << error.what() << "\n";
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
    }
}

}  // namespace

TEST(KitLef, ReadsExactMacro)
{
    EXPECT_DOUBLE_EQ(lef_cell_area_from_file(case_lef(), "nokit__inv_2"), 1.380 * 2.720);
    EXPECT_DOUBLE_EQ(lef_cell_area_from_file(case_lef(), "nokit__inv_2x"), 2.300 * 2.720);
}

TEST(KitLef, ReadsSizeSplitOverLines)
{
    EXPECT_DOUBLE_EQ(lef_cell_area(macro_text("  SIZE 0.920\n    BY 2.720\n  ;\n"), "nokit__buf_1"),
                     0.920 * 2.720);
}

TEST(KitLef, RejectsMissingOrGarbledMacros)
{
    EXPECT_THROW(lef_cell_area_from_file(case_lef(), "nokit__inv"), std::runtime_error);
    EXPECT_THROW(lef_cell_area_from_file(case_lef(), "nokit__inv_2xx"), std::runtime_error);
    try {
        lef_cell_area_from_file(case_lef(), "nokit__nosize_1");
        ADD_FAILURE() << "macro without SIZE was accepted";
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("kit_small.lef"), std::string::npos) << message;
        EXPECT_NE(message.find("no SIZE"), std::string::npos) << message;
    }

    expect_area_error("MACRO other\n  SIZE 1 BY 1 ;\nEND other\n", "no MACRO");
    expect_area_error(macro_text("  SIZE 1.380 2.720 ;\n"), "line 3");
    expect_area_error(macro_text("  SIZE 1.380 BY 2.720\n"), "garbled SIZE");
    expect_area_error(macro_text("  SIZE 1.3.80 BY 2.720 ;\n"), "garbled SIZE");
    expect_area_error(macro_text("  SIZE abc BY 2.720 ;\n"), "garbled SIZE");
    expect_area_error(macro_text("  SIZE 0 BY 2.720 ;\n"), "garbled SIZE");
    expect_area_error(macro_text("  SIZE 1.380 BY -2.720 ;\n"), "garbled SIZE");
    expect_area_error("MACRO nokit__buf_1\n  SIZE 1 BY 1 ;\n", "not closed");
    expect_area_error("MACRO nokit__buf_1\n  SIZE 1 BY 1 ;\nMACRO next\nEND next\n", "not closed");
    expect_area_error("", "no MACRO");

    // the smallest positive size is still an area
    EXPECT_DOUBLE_EQ(lef_cell_area(macro_text("  SIZE 0.005 BY 2.720 ;\n"), "nokit__buf_1"), 0.005 * 2.720);
}

TEST(KitLef, RejectsMissingFile)
{
    const auto missing = std::filesystem::temp_directory_path() / "probecap_absent.lef";
    std::filesystem::remove(missing);
    try {
        lef_cell_area_from_file(missing, "nokit__inv_2");
        ADD_FAILURE() << "missing file was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("probecap_absent.lef"), std::string::npos) << error.what();
    }
}

TEST(KitLef, KitAreas)
{
    const auto hd = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
    const auto hdll = pdk_root() / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef";

    EXPECT_DOUBLE_EQ(lef_cell_area_from_file(hd, "sky130_fd_sc_hd__inv_2"), 3.7536);
    EXPECT_DOUBLE_EQ(lef_cell_area_from_file(hdll, "sky130_fd_sc_hdll__inv_2"), 1.840 * 2.720);

    // agrees with the Liberty area of the same cells
    EXPECT_NEAR(lef_cell_area_from_file(hd, "sky130_fd_sc_hd__nand3_2"), 10.0096, 1e-9);
    EXPECT_NEAR(lef_cell_area_from_file(hdll, "sky130_fd_sc_hdll__inv_2"), 5.0048, 1e-9);

    EXPECT_THROW(lef_cell_area_from_file(hd, "sky130_fd_sc_hdll__inv_2"), std::runtime_error);
    EXPECT_THROW(lef_cell_area_from_file(hd, "sky130_fd_sc_hd__inv"), std::runtime_error);
}
