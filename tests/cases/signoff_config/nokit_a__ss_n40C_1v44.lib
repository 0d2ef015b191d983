/* Header of a made-up kit library for the signoff-config tests */
library ("nokit_a__ss_n40C_1v44") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "ss_n40C_1v44";
    operating_conditions ("ss_n40C_1v44") {
        voltage : 1.4400000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    normalized_driver_waveform ("waveform_template") {
        index_1("0.0200000000, 0.1000000000, 0.5000000000");
        index_2("0.0000000000, 1.0000000000");
        values("0.0000000000, 0.0400000000", \
            "0.0000000000, 0.2000000000", \
            "0.0000000000, 1.0000000000");
    }
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.4400000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.4400000000);
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.4400000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
}
