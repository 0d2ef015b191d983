// Direct-run capacitance check
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "app/commands.h"
#include "kit/corner.h"
#include "kit/liberty_reader.h"

namespace probecap::check {

struct CheckError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Side pin driven by its own source rather than tied
enum class SideWave {
    release,  // low at the start, high from well before the measured rising edge
    pulse,    // low, with one high pulse between the measured rising and falling edges
};

// Side inputs under which the output follows the driven pin
struct Condition {
    std::string pin;
    std::map<std::string, bool> side;       // true for VPWR, false for VGND
    std::map<std::string, SideWave> waves;  // side pins that are not tied

    std::string label() const;              // "A B=1 C=1", "RESET_B CLK=pulse D=1"
};

struct CellConditions {
    std::vector<std::string> inputs;       // every input pin of the cell, sorted
    std::vector<Condition> conditions;     // inputs first, then three-state outputs
    std::vector<std::string> three_state;  // outputs driven by the source while off, sorted
};

// Conditions by short cell name (inv_2). Every entry must give each input of the cell
// other than its own pin exactly once, as 0, 1, "release" or "pulse". Three-state outputs
// are listed in the cell's three_state table. Throws CheckError on anything else.
std::map<std::string, CellConditions> parse_conditions(const std::string& text, const std::string& source);
std::map<std::string, CellConditions> read_conditions(const std::filesystem::path& path);

// A value passes when |written - direct| <= max(percent/100 x |direct|, femtofarads)
struct Bound {
    double percent = 0;
    double femtofarads = 0;
};

// direct_bound_pct and direct_bound_ff of [capacitance]; throws CheckError when absent.
Bound parse_bound(const std::string& text, const std::string& source);
Bound read_bound(const std::filesystem::path& path);

// All capacitances in fF
struct Comparison {
    double written = 0;
    double direct = 0;
    double error = 0;          // written - direct
    double error_percent = 0;  // of |direct|
    double bound = 0;
    double margin = 0;         // bound - |error|
    bool pass = false;
};

Comparison compare_value(double written, double direct, const Bound& bound);

// Index of the comparison with the largest |error| / bound; the first on a tie.
// Throws CheckError on an empty list.
std::size_t worst_comparison(const std::vector<Comparison>& comparisons);

struct EdgeValues {
    double rise = 0;  // fF
    double fall = 0;
};

// One capacitive_load_unit of a written library in fF (ff or pf); throws when absent or garbled.
double load_unit_femtofarads(const kit::LibertyGroup& library);

// Input pins and three-state outputs of a written cell group with rise_capacitance and
// fall_capacitance in fF. Throws when such a pin lacks either value or holds a garbled number.
std::map<std::string, EdgeValues> written_inputs(const kit::LibertyGroup& cell, double unit_femtofarads);

// Throws when a written pin has no condition, or a pin of the conditions is not written.
void match_pins(const std::string& cell, const std::map<std::string, EdgeValues>& written,
                const CellConditions& conditions);

// Full-swing ramp of the reference slew in seconds, from the record's own unit string.
double full_swing_ramp(const kit::CornerRecord& record, bool rising);

struct CellNetlist {
    std::string text;                // lines placed in the deck
    std::vector<std::string> ports;  // order of the .subckt line
};

// hd: an .include of the kit SPICE file, with the ports read from its .subckt line.
CellNetlist spice_netlist(const std::filesystem::path& spice_file, const std::string& cell_name);

// hdll: the awk rewrite of the kit CDL, inlined. Throws when awk fails or prints no subcircuit.
CellNetlist cdl_netlist(const std::filesystem::path& awk_script, const std::filesystem::path& cdl_file,
                        const std::string& cell_name);

struct DirectDeck {
    std::string body;
    std::vector<Condition> conditions;  // in instance order, instance k measured as ck_*
    double supply = 0;                  // V, swing of every driven pin
};

// One instance per condition, each driven pin and side waveform by its own PWL source,
// with the crossing times and the charge of both edges measured by ngspice. A deck with
// side waveforms starts its measured rise later and holds the pin high longer.
DirectDeck build_direct_deck(const std::string& template_text, const CellNetlist& netlist,
                             const std::string& cell_name, const CellConditions& conditions,
                             const kit::CornerRecord& record, const std::string& models);

// Value of one "name = value" line of an ngspice log; throws when the line is absent,
// repeated or garbled.
double measure_value(const std::string& log, const std::string& name);

// Rise and fall capacitance of each instance of a deck, from its log.
std::vector<EdgeValues> direct_values(const std::string& log, std::size_t instances,
                                      const kit::CornerRecord& record);

// Largest rise and largest fall of each pin over its conditions.
std::map<std::string, EdgeValues> largest_per_pin(const std::vector<Condition>& conditions,
                                                  const std::vector<EdgeValues>& values);

// Compare every written pin capacitance of the scenario with a direct ngspice run.
// Returns 0 when every value passes, 1 otherwise.
int run_check_direct(const app::CommonOptions& options, const std::string& scenario);

}  // namespace probecap::check
