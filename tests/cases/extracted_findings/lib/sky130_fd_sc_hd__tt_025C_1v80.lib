/* Extracted findings test library in pF against the kit values of tests/cases/findings/corners.
 * Errors A +20 and -9.98 %, B +1 and +10 %, C -5 and +15 %, so the median |error| is 9.99 %,
 * just inside 10 %. Against the plain library of tests/cases/findings/lib the values move by
 * +0.4, +0.401, +0.648, +0.6, +0.45 and +0.9 fF. */
library ("sky130_fd_sc_hd__tt_025C_1v80__fresh_extracted") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__nand3_2") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 0.0046505;
            rise_capacitance : 0.0048;
            fall_capacitance : 0.004501;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004624;
            rise_capacitance : 0.004848;
            fall_capacitance : 0.0044;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.004675;
            rise_capacitance : 0.00475;
            fall_capacitance : 0.0046;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
        }
    }
}
