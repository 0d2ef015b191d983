/* Written library in fF, for the direct-check tests */
library ("nokit__tt_025C_1v80__probecap") {
    capacitive_load_unit (1, "ff");
}
