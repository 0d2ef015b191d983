/* Written library with a garbled capacitive_load_unit, for the direct-check tests */
library ("nokit__tt_025C_1v80__probecap") {
    capacitive_load_unit (1x, "pf");
}
