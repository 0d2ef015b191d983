/* Operator grouping cases for OpenSTA's function reader, read by
   boolean_mix.tcl. The cells are made up and have no timing. */
library ("nokit__boolean_mix") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");

    cell ("nokit__mix_01") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A|B&C"; }
    }

    cell ("nokit__mix_02") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A&B|C"; }
    }

    cell ("nokit__mix_03") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A|B^C"; }
    }

    cell ("nokit__mix_04") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A^B|C"; }
    }

    cell ("nokit__mix_05") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A^B&C"; }
    }

    cell ("nokit__mix_06") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A&B^C"; }
    }

    cell ("nokit__mix_07") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A^B*C"; }
    }

    cell ("nokit__mix_08") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A*B^C"; }
    }

    cell ("nokit__mix_09") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A B^C"; }
    }

    cell ("nokit__mix_10") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A^B C"; }
    }

    cell ("nokit__mix_11") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A B|C"; }
    }

    cell ("nokit__mix_12") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A|B C"; }
    }

    cell ("nokit__mix_13") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A&B C"; }
    }

    cell ("nokit__mix_14") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A!B^C"; }
    }

    cell ("nokit__mix_15") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A|B&C^D"; }
    }

    cell ("nokit__mix_16") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A^B&C|D"; }
    }

    cell ("nokit__mix_17") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A^B C|D"; }
    }

    cell ("nokit__mix_18") {
        area : 1.0;
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("B") { direction : "input"; capacitance : 0.001; }
        pin ("C") { direction : "input"; capacitance : 0.001; }
        pin ("D") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output"; function : "A B^C&D"; }
    }
}
