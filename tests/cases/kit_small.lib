/* Cut-down library for the kit reader tests. The values are made up and
   do not describe any real cell. */
library ("nokit__tt_025C_1v80") {
    define(driver_model,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    // driver waveform with its index split over two lines
    normalized_driver_waveform ("waveform_template") {
        index_1("0.0200000000, 0.0500000000, 0.1500000000, \
                 0.5000000000, 2.0000000000");
        index_2("0.0000000000, 1.0000000000");
        values("0.0000000000, 0.0400000000", \
            "0.0000000000, 0.1000000000", \
            "0.0000000000, 0.3000000000", \
            "0.0000000000, 1.0000000000", \
            "0.0000000000, 4.0000000000");
    }
    voltage_map("VDDIO", 3.3000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 70.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;

    cell ("nokit__tiel_1") {
        area : 2.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }

    cell ("nokit__inv_1") {
        area : 3.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0019000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                cell_rise ("table_3") {
                    index_1("0.0300000000, 0.3000000000, 3.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
            }
        }
    }

    cell ("nokit__dff_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0017000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0016000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("table_4") {
                    index_1("0.0100000000, 0.1000000000, 0.4000000000, 4.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6", "0.7, 0.8");
                }
            }
        }
        test_cell () {
            ff ("IQ_TEST","IQ_N_TEST") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ_TEST";
            }
        }
    }

    cell ("nokit__dlat_1") {
        area : 15.0;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            clock : "true";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    cell ("nokit__ebuf_1") {
        area : 6.0;
        pin ("A", "B") {
            capacitance : 0.0012000000;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("PAD") {
            direction : "inout";
            function : "(A&B)";
            three_state : "TE_B";
        }
        pin ("Z") {
            direction : "output";
            function : "(A|B)";
            three_state : "TE_B";
        }
    }

    cell ("nokit__mux4_1") {
        area : 12.0;
        bus ("S") {
            bus_type : "bus2";
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
}
