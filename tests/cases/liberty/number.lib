/* ----------------------------------------------------------------------------
 * number.lib    test case: a letter in a constraint table
 * ---------------------------------------------------------------------------- */

library ("jidra__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");

    cell ("dr_and2_1") {
        pin ("A") {
            capacitance : 0.0017100000;
            direction : "input";
            timing () {
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.0430000000, 0.0502000000, 0.0822000000", \
                        "0.0538000000, 0.06l0000000, 0.0930000000", \
                        "0.1018000000, 0.1090000000, 0.1410000000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
        }
    }
}
