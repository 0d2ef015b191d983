/* Findings test library in pF: nand3_2 values for the hand calculations, rise and fall swapped against the results files */
library ("sky130_fd_sc_hd__tt_025C_1v80__probecap") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__nand3_2") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 0.00425;
            rise_capacitance : 0.0044;
            fall_capacitance : 0.0041;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004;
            rise_capacitance : 0.0042;
            fall_capacitance : 0.0038;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.004;
            rise_capacitance : 0.0043;
            fall_capacitance : 0.0037;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
        }
    }
}
