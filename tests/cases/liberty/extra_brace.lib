/* ----------------------------------------------------------------------------
 * extra_brace.lib    test case: one closing brace too many
 * ---------------------------------------------------------------------------- */

library ("jidra__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");

    cell ("dr_and2_1") {
        pin ("A") {
            capacitance : 0.0017100000;
            direction : "input";
        }
    }
}
}
