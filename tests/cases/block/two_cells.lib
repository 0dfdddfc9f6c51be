/* two_cells.lib    test case written for block.test: input pins of two cells */

library ("two_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");

    cell ("t_and2_1") {
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("A_N") {
            capacitance : 0.0022000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("B_N") {
            capacitance : 0.0031000000;
            direction : "input";
        }
        pin ("CLK") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
        pin ("Y_N") {
            direction : "output";
        }
    }

    cell ("t_enc_1") {
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("CLK") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
        pin ("Y_N") {
            direction : "output";
        }
    }
}
