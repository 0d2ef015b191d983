// Cell netlist preparation
#pragma once

#include <string>
#include <vector>

namespace probecap::kit {

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;  // order of the .subckt line
    std::string text;                // .subckt ... .ends, newline terminated
};

struct Rewrite {
    std::string cell;
    std::string device;              // instance name in the CDL
    std::string change;              // one line of plain text
};

// Subcircuit of a SPICE file, taken as it is; throws when absent.
Subcircuit extract_spice_subckt(const std::string& file_text, const std::string& cell);

// Subcircuit of a CDL file converted for ngspice: each M line becomes an X call of the
// sky130_fd_pr__ device of the same name, keeping w, l and m and dropping mult,
// topography, area, perim, sa, sb and sd. nfet_01v8 narrower than 0.42 um becomes
// special_nfet_01v8. Every change is appended to rewrites.
Subcircuit convert_cdl_subckt(const std::string& cdl_text, const std::string& cell,
                              std::vector<Rewrite>& rewrites);

// One CDL device statement, continuation lines already joined.
std::string convert_cdl_device(const std::string& statement, const std::string& cell,
                               std::vector<Rewrite>& rewrites);

// Markdown table of rewrites for REWRITES.md.
std::string rewrites_markdown(const std::vector<Rewrite>& rewrites);

}  // namespace probecap::kit
