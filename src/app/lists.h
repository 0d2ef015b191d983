// Lists of the flow configuration
#pragma once

#include <string>

#include "app/config.h"

namespace probecap::app {

// Throws when a library, corner, scenario or cell is empty, listed twice, or not a plain
// name (letters, digits, _ - .), which make would split or read as a variable or pattern.
void check_lists(const ProjectConfig& config, const std::string& config_path);

// Libraries, corners, scenarios and cells, one list a line. The make form is a set of
// "LIBRARIES := ..." assignments for the Makefile to include.
std::string list_text(const ProjectConfig& config, const std::string& config_path, bool make_form);

}  // namespace probecap::app
