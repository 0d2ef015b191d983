/* Written library for the direct-check tests. The values are made up. */
library ("nokit__tt_025C_1v80__probecap") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("nokit__nand2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025;
            rise_capacitance : 0.0026;
            fall_capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    /* B was dropped */
    cell ("nokit__missing_pin") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("nokit__garbled") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.00x21;
            fall_capacitance : 0.0019;
        }
    }
    cell ("nokit__no_fall") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0021;
        }
    }
    cell ("nokit__no_direction") {
        pin ("A") {
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
    }
    cell ("nokit__ebufn_1") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0016;
        }
        pin ("TE_B") {
            direction : "input";
            rise_capacitance : 0.0032;
            fall_capacitance : 0.003;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            rise_capacitance : 0.0041;
            fall_capacitance : 0.0044;
        }
    }
    cell ("nokit__three_state_no_rise") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0016;
        }
        pin ("Z") {
            direction : "output";
            three_state : "(TE_B)";
            fall_capacitance : 0.0044;
        }
    }
}
