// Decks of the direct check
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "check/conditions.h"
#include "check/header.h"

namespace probecap::check {

struct CellNetlist {
    std::string text;                // lines placed in the deck
    std::vector<std::string> ports;  // order of the .subckt line
};

// hd: an .include of the kit SPICE file, with the ports read from its .subckt line.
CellNetlist spice_netlist(const std::filesystem::path& spice_file, const std::string& cell_name);

// hdll: the awk rewrite of the kit CDL, inlined. Throws when awk fails or prints no subcircuit.
CellNetlist cdl_netlist(const std::filesystem::path& awk_script, const std::filesystem::path& cdl_file,
                        const std::string& cell_name);

// Aged: the cell's subcircuit from the file that probecap age wrote, inlined with the aged
// device subcircuits nested in it. Throws when the file is missing or holds no complete
// subcircuit of the cell.
CellNetlist aged_netlist(const std::filesystem::path& aged_file, const std::string& cell_name);

// Extracted: the cell's subcircuit from the file that probecap extract wrote, inlined with its
// coupling capacitors. Throws when the file is missing or holds no complete subcircuit of the cell.
CellNetlist extracted_netlist(const std::filesystem::path& extracted_file, const std::string& cell_name);

struct ModelSection {
    std::filesystem::path library;  // combined model library
    std::string section;            // tt
    std::string lines;              // the section's own lines
};

// Lines of one section of a model library without comments, each relative .include made
// absolute. Throws when the file can't be read or the section is absent or nested.
ModelSection model_section_lines(const std::filesystem::path& library, const std::string& section);

// Replace every {{NAME}}; throws on a placeholder without a value or a value never used.
std::string expand(const std::string& text, const std::map<std::string, std::string>& values);

struct Levels {
    double lower = 0;  // V
    double upper = 0;
};

// One cell instance; k-th instance measured as ck_*
struct Instance {
    std::size_t condition = 0;
    bool rise = false;
    bool fall = false;
    double rise_start = 0;  // s, where the measured ramp begins
    double fall_start = 0;
};

// Output level read by ngspice as a measured edge begins
struct Probe {
    std::size_t instance = 0;
    std::string output;
    bool rising = false;  // edge
    bool high = false;    // expected rail
};

struct DirectDeck {
    std::string body;
    std::vector<Condition> conditions;
    std::vector<Instance> instances;
    std::vector<Probe> probes;
    double supply = 0;  // V, swing of every driven pin
    Levels rise_levels;
    Levels fall_levels;
};

std::string measure_name(std::size_t instance, const std::string& edge, const std::string& what);

// A condition without a stored state gets two instances, each edge from its own DC operating
// point: the rising source starts at 0 V and the falling one at VDD. A condition that sets a
// state gets one instance whose edges follow its side waveforms.
DirectDeck build_direct_deck(const std::string& template_text, const CellNetlist& netlist,
                             const std::string& cell_name, const CellConditions& conditions, const KitHeader& header,
                             const ModelSection& models);

}  // namespace probecap::check
