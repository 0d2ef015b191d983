/* Written library without capacitive_load_unit, for the direct-check tests */
library ("nokit__tt_025C_1v80__probecap") {
    time_unit : "1ns";
    cell ("nokit__inv_1") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
    }
}
