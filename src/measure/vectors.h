// Side-input vectors of combinational cells
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/cell_info.h"

namespace probecap::measure {

// switching and held come from the function; state cases from config/cells.toml
enum class CaseMode { switching, held, state };

struct BenchCase {
    std::string pin;                    // driven pin
    std::map<std::string, bool> side;   // other inputs, tied
    std::map<std::string, std::string> side_waves;  // other inputs driven by a named waveform
    CaseMode mode = CaseMode::switching;
    bool written = true;                // counts toward the written value
    std::string label;                  // "A B=1 C=1 switching"
    // outputs that must hold these levels as the measured rise and fall begin
    std::map<std::string, bool> expect_at_rise;
    std::map<std::string, bool> expect_at_fall;
};

// Every side vector of every input: switching where some output function differs
// between the pin at 0 and at 1, held otherwise. Side vectors count up in binary
// with the first side pin in Liberty order as the most significant bit.
std::vector<BenchCase> combinational_cases(const kit::KitCell& cell);

}  // namespace probecap::measure
