// Shared test records
#pragma once

#include "check/header.h"
#include "kit/corner.h"

namespace probecap::test {

// Kit header of the direct check for the made-up nokit library. Rise window 20 % to 80 %, fall
// window 70 % to 30 %, ramps of 0.15 ns and 0.225 ns.
inline check::KitHeader nokit_header() {
    check::KitHeader header;
    header.library = "nokit";
    header.corner = "tt_025C_1v80";
    header.model_section = "tt";
    header.lower_rise = 20;
    header.upper_rise = 80;
    header.lower_fall = 30;
    header.upper_fall = 70;
    header.slew_derate = 0.75;
    header.time_unit = 1e-9;
    header.temperature = 25;
    header.supplies = {{"VPWR", 1.8}, {"VGND", 0}, {"VPB", 1.8}, {"VNB", 0}};
    header.reference_slew = 0.12;
    return header;
}

// Corner record of sky130_fd_sc_hd at tt_025C_1v80, with the slew index of its driver waveform
inline kit::CornerRecord hd_tt_record() {
    kit::CornerRecord record;
    record.library = "sky130_fd_sc_hd";
    record.corner = "tt_025C_1v80";
    record.kit_library_name = "sky130_fd_sc_hd__tt_025C_1v80";
    record.model_section = "tt";
    record.operating_conditions = "tt_025C_1v80";
    record.voltage = 1.8;
    record.temperature = 25;
    record.nom_voltage = 1.8;
    record.nom_temperature = 25;
    record.nom_process = 1;
    record.time_unit = "1ns";
    record.voltage_unit = "1V";
    record.capacitive_load_scale = 1.0;
    record.capacitive_load_name = "pf";
    record.slew = {20, 80, 20, 80};
    record.slew_derate = 1.0;
    record.slew_index = {0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5};
    record.reference_slew = 0.1224745;
    record.voltage_map = {{"VPWR", 1.8}, {"VGND", 0.0}, {"VPB", 1.8}, {"VNB", 0.0}};
    return record;
}

}  // namespace probecap::test
