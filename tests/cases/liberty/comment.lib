/* ----------------------------------------------------------------------------
 * comment.lib    test case: a comment never closed
 * ---------------------------------------------------------------------------- */

library ("jidra__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");

    /* rail pins of dr_and2_1
    cell ("dr_and2_1") {
        pin ("A") {
            capacitance : 0.0017100000;
            direction : "input";
        }
    }
}
