/* Made-up kit corner file for the direct-check tests, in the layout of a sky130 corner file */
library ("nokit__tt_025C_1v80") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    wire_load("Small") {
      capacitance : 1.42e-05;
      fanout_length( 1, 23.2746);
    }
    default_wire_load : "Small" ;
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    voltage_map("VSS", 0.0000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("nokit__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_4_2") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000", \
                        "0.5000000000, 0.6000000000", \
                        "0.7000000000, 0.8000000000");
                }
            }
        }
    }
    cell ("nokit__buf_1") {
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_4_2") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6", "0.7, 0.8");
                }
            }
        }
    }
    /* a delay table on another slew index */
    cell ("nokit__odd_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_1_2_1") {
                    index_1("0.0100000000, 0.0200000000");
                    index_2("0.0005000000");
                    values("0.1", "0.2");
                }
            }
        }
    }
}
