/* Aged findings test library in fF against tests/cases/findings/lib: every value 0.05 fF below fresh, within the bound */
library ("sky130_fd_sc_hdll__tt_025C_1v80__aged_case") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "ff");
    cell ("sky130_fd_sc_hdll__nand3_2") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 4.25;
            rise_capacitance : 4.5;
            fall_capacitance : 4.0;
        }
        pin ("B") {
            direction : "input";
            capacitance : 4.05;
            rise_capacitance : 4.25;
            fall_capacitance : 3.85;
        }
        pin ("C") {
            direction : "input";
            capacitance : 4.15;
            rise_capacitance : 4.55;
            fall_capacitance : 3.75;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
        }
    }
}
