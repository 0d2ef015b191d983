/* Extracted findings test library in fF against the kit values of tests/cases/findings/corners.
 * Errors A +10.02 and -1 %, B -10 and +15 %, C +5 and -19 %, so the median |error| is 10.01 %,
 * just past 10 %. Against the plain library of tests/cases/findings/lib the values move by
 * +0.951, +0.405, -0.7, -0.45, -0.4 and -0.56 fF. */
library ("sky130_fd_sc_hdll__tt_025C_1v80__fresh_extracted") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "ff");
    cell ("sky130_fd_sc_hdll__nand3_2") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 4.978;
            rise_capacitance : 5.501;
            fall_capacitance : 4.455;
        }
        pin ("B") {
            direction : "input";
            capacitance : 3.525;
            rise_capacitance : 3.6;
            fall_capacitance : 3.45;
        }
        pin ("C") {
            direction : "input";
            capacitance : 3.72;
            rise_capacitance : 4.2;
            fall_capacitance : 3.24;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
        }
    }
}
