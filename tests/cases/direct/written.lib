/* Written library for the direct-check tests. The values are made up. */
library ("probecap_cases__tt_025C_1v80__probecap") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("probecap_cases__nand2_1") {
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
    cell ("probecap_cases__missing_pin") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("probecap_cases__garbled") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.00x21;
            fall_capacitance : 0.0019;
        }
    }
    cell ("probecap_cases__no_fall") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0021;
        }
    }
    cell ("probecap_cases__no_direction") {
        pin ("A") {
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
    }
}
