/* Written library without capacitive_load_unit, for the direct-check tests */
library ("probecap_cases__tt_025C_1v80__probecap") {
    time_unit : "1ns";
    cell ("probecap_cases__inv_1") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
    }
}
