// Cell area from the kit LEF
#pragma once

#include <filesystem>
#include <string>

namespace probecap::kit {

// SIZE w BY h of MACRO name, as w * h in square microns; throws when the macro or SIZE is absent.
double lef_cell_area(const std::string& lef_text, const std::string& macro);
double lef_cell_area_from_file(const std::filesystem::path& lef, const std::string& macro);

}  // namespace probecap::kit
