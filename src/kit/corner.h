// Corner record read from the kit header
#pragma once

#include <string>
#include <string_view>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "kit/liberty_reader.h"

namespace probecap::kit {

enum class SlewIndexSource { driver_waveform, delay_table };

struct SlewThresholds {
    double lower_rise = 0;  // percent of the supply
    double upper_rise = 0;
    double lower_fall = 0;
    double upper_fall = 0;
};

struct CornerRecord {
    std::string library;             // sky130_fd_sc_hd
    std::string corner;              // tt_025C_1v80
    std::string kit_library_name;    // library group name of the kit file
    std::string model_section;       // tt, ff, ss, sf, fs
    std::string operating_conditions;
    double voltage = 0;              // V, from operating_conditions
    double temperature = 0;          // C
    double nom_voltage = 0;
    double nom_temperature = 0;
    double nom_process = 0;
    std::string time_unit;           // "1ns"
    std::string voltage_unit;        // "1V"
    double capacitive_load_scale = 0;  // capacitive_load_unit(1.0, "pf")
    std::string capacitive_load_name;
    SlewThresholds slew;
    double slew_derate = 0;
    std::vector<double> slew_index;  // library time units
    SlewIndexSource slew_index_source = SlewIndexSource::driver_waveform;
    double reference_slew = 0;       // library time units
    std::vector<std::pair<std::string, double>> voltage_map;  // VPWR, VGND, VPB, VNB

    double time_unit_seconds() const;
    double capacitive_load_farads() const;  // one capacitive_load_unit in farads
    // full-swing ramp of the reference slew, in seconds
    double rise_ramp_seconds() const;
    double fall_ramp_seconds() const;
    double supply(const std::string& net) const;  // voltage_map entry; throws when absent
};

// Model section from the corner name's process code; throws on anything else.
std::string model_section_for_corner(std::string_view corner);

// Entry of the slew index nearest the geometric mean of its first and last entries.
double reference_slew(const std::vector<double>& index);

// Unit strings such as "1ns", "1ps", "1V", "1mV" in SI; throws on a garbled unit.
double time_unit_in_seconds(std::string_view unit);
double capacitance_unit_in_farads(double scale, std::string_view unit);

// Header values of one kit library file (the whole library group).
CornerRecord read_corner_record(const LibertyGroup& library, const std::string& library_name,
                                const std::string& corner, SlewIndexSource source);

nlohmann::json to_json(const CornerRecord& record);
CornerRecord corner_from_json(const nlohmann::json& json);

}  // namespace probecap::kit
