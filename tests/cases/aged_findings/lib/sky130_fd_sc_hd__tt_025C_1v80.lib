/* Aged findings test library in pF against tests/cases/findings/lib. Fresh A 4.4/4.1, B 4.2/3.8, C 4.3/3.7 fF.
 * A rise +0.219 fF (bound 0.220) and B fall -0.189 fF (bound 0.190) lie just inside the bound,
 * A fall -0.206 fF (bound 0.205) and B rise +0.212 fF (bound 0.210) just past it. */
library ("sky130_fd_sc_hd__tt_025C_1v80__aged_case") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__nand3_2") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 0.0042565;
            rise_capacitance : 0.004619;
            fall_capacitance : 0.003894;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0040115;
            rise_capacitance : 0.004412;
            fall_capacitance : 0.003611;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.003975;
            rise_capacitance : 0.0043;
            fall_capacitance : 0.00365;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
        }
    }
}
