/* ----------------------------------------------------------------------------
 * open_brace.lib    test case: pin A of dr_and2_1 never closed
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
