// probecap extract
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "app/commands.h"
#include "app/config.h"
#include "kit/extracted.h"

namespace probecap::app {

struct ExtractOptions {
    std::string magic = "magic";
    std::filesystem::path script = "scripts/magic/extract.tcl";
    int workers = 2;
};

// Where Magic finds one library's layouts
struct ExtractSource {
    std::string layout_format;  // mag or gds
    std::string layout;         // .mag folder or GDS file
    std::string netlist;        // port order of GDS cells
    std::string magicrc;
};

ExtractSource extract_source(const ProjectConfig& config, const LibraryConfig& library);

struct CellExtraction {
    std::string library;   // sky130_fd_sc_hd
    std::string cell;      // inv_2
    std::vector<std::string> errors;
    kit::ExtractedContents contents;
    double seconds = 0;
    std::string magic;     // Magic 8.3 revision 629
    std::string netlist;   // the file to write, when there is no error

    bool ok() const { return errors.empty(); }
};

// Run Magic on one cell in folder, which is emptied first, and compare what it wrote with the
// plain netlist's subcircuit. Every failure, Magic's own included, ends in errors.
CellExtraction extract_cell(const ExtractSource& source, const std::string& library, const std::string& cell,
                            const std::string& cell_name, const std::string& plain_text,
                            const std::filesystem::path& folder, const ExtractOptions& extract);

// Extract every configured cell of every library, write the extracted netlists and
// build/reports/extract.md. Returns 1, after every cell has been tried, when any cell failed.
int run_extract(const CommonOptions& options, const ExtractOptions& extract);

}  // namespace probecap::app
