/* Findings test library in fF: nand3_2 values for the hand calculations, rise and fall swapped against the results files */
library ("sky130_fd_sc_hdll__tt_025C_1v80__probecap") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "ff");
    cell ("sky130_fd_sc_hdll__nand3_2") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 4.3;
            rise_capacitance : 4.55;
            fall_capacitance : 4.05;
        }
        pin ("B") {
            direction : "input";
            capacitance : 4.1;
            rise_capacitance : 4.3;
            fall_capacitance : 3.9;
        }
        pin ("C") {
            direction : "input";
            capacitance : 4.2;
            rise_capacitance : 4.6;
            fall_capacitance : 3.8;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
        }
    }
}
