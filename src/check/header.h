// Kit header of the direct check
#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/liberty.h"

namespace probecap::check {

enum class SlewIndexSource { driver_waveform, delay_table };

// Header attribute that the written library must repeat
struct HeaderEntry {
    std::string attribute;  // slew_derate_from_library
    std::string shown;      // 1, 1ns, 1 pf
    double value = 0;       // in SI units for the unit attributes
};

struct HeaderMismatch {
    std::string attribute;
    std::string written;  // "absent" when the written library lacks it
    std::string kit;
};

struct KitHeader {
    std::string library;        // sky130_fd_sc_hd
    std::string corner;         // tt_025C_1v80
    std::string model_section;  // tt
    std::vector<HeaderEntry> entries;

    double lower_rise = 0;  // percent of VPWR
    double upper_rise = 0;
    double lower_fall = 0;
    double upper_fall = 0;
    double slew_derate = 0;
    double time_unit = 0;                    // s
    double temperature = 0;                  // C, from operating_conditions
    std::map<std::string, double> supplies;  // V, VPWR VGND VPB VNB
    std::vector<double> slew_index;          // library time units
    double reference_slew = 0;               // library time units

    double supply(const std::string& net) const;  // throws when absent
    double ramp(bool rising) const;                // full swing of the reference slew, s
};

// Attributes compared between the kit and the written header, in report order
const std::vector<std::string>& compared_attributes();

// One compared attribute of a library group; throws when it is absent or garbled
HeaderEntry header_entry(const liberty::Group& library, const std::string& attribute);

// Every compared attribute of the written header that is absent or differs from the kit
std::vector<HeaderMismatch> compare_header(const liberty::Group& written, const std::vector<HeaderEntry>& kit);

// Model section from the process code of a corner name (tt_025C_1v80 gives tt)
std::string model_section(const std::string& corner);

// Entry nearest the geometric mean of the first and last entries, the smaller on a tie
double reference_slew(const std::vector<double>& index);

double time_unit_seconds(const std::string& unit);  // "1ns"
double voltage_unit_volts(const std::string& unit);  // "1V"
double load_unit_femtofarads(const liberty::Group& library);

KitHeader read_kit_header(const liberty::Group& library, const std::string& library_name, const std::string& corner,
                          SlewIndexSource source);

}  // namespace probecap::check
