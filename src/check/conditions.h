// Conditions of the direct check
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace probecap::check {

// Side pin driven by its own source rather than tied
enum class SideWave {
    release,  // low at the start, high from well before the measured rising edge
    pulse,    // low, with one high pulse between the measured rising and falling edges
};

// Level of an output as each measured edge begins, true for VPWR
struct StoredLevel {
    bool at_rise = false;
    bool at_fall = false;
};

// Side inputs under which the output follows the driven pin
struct Condition {
    std::string pin;
    std::map<std::string, bool> side;              // true for VPWR, false for VGND
    std::map<std::string, SideWave> waves;         // side pins that are not tied
    std::map<std::string, StoredLevel> outputs;    // stored levels that the deck probes

    std::string label() const;  // "A B=1 C=1", "RESET_B CLK=pulse D=1"

    // A state set by a sequence holds only within one transient, so both edges share an instance
    bool sets_state() const { return !waves.empty() || !outputs.empty(); }
};

struct CellConditions {
    std::vector<std::string> inputs;       // every input pin of the cell, sorted
    std::vector<Condition> conditions;     // inputs first, then three-state outputs
    std::vector<std::string> three_state;  // outputs driven by the source while off, sorted
};

// Conditions by short cell name (inv_2). Throws CheckError on anything it can't read.
std::map<std::string, CellConditions> parse_conditions(const std::string& text, const std::string& source);
std::map<std::string, CellConditions> read_conditions(const std::filesystem::path& path);

}  // namespace probecap::check
