/* ----------------------------------------------------------------------------
 * under.lib    test case: A_N 1.95% over A
 * ---------------------------------------------------------------------------- */

library ("jidra__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");

    cell ("dr_and2_1") {
        pin ("A") {
            capacitance : 0.0017100000;
            direction : "input";
            fall_capacitance : 0.0016800000;
            rise_capacitance : 0.0017300000;
        }
        pin ("A_N") {
            capacitance : 0.0017433450;
            direction : "input";
            fall_capacitance : 0.0017127600;
            rise_capacitance : 0.0017637350;
        }
        pin ("B") {
            capacitance : 0.0023400000;
            direction : "input";
            fall_capacitance : 0.0023100000;
            rise_capacitance : 0.0023600000;
        }
        pin ("B_N") {
            capacitance : 0.0023400000;
            direction : "input";
            fall_capacitance : 0.0023100000;
            rise_capacitance : 0.0023600000;
        }
        pin ("CLK") {
            capacitance : 0.0041200000;
            direction : "input";
            fall_capacitance : 0.0040800000;
            rise_capacitance : 0.0041600000;
        }
        pin ("Y") {
            direction : "output";
            function : "(CLK&A&B)";
        }
        pin ("Y_N") {
            direction : "output";
            function : "(CLK&((A&B_N)|(A_N&(B|B_N))))";
        }
    }

    cell ("dr_enc_1") {
        ff ("IQ","IQN") {
            clocked_on : "CLK";
            next_state : "A";
        }
        pin ("A") {
            capacitance : 0.0016300000;
            direction : "input";
            fall_capacitance : 0.0016100000;
            rise_capacitance : 0.0016500000;
        }
        pin ("CLK") {
            capacitance : 0.0035800000;
            direction : "input";
            fall_capacitance : 0.0035600000;
            rise_capacitance : 0.0036000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(CLK&IQ)";
        }
        pin ("Y_N") {
            direction : "output";
            function : "(CLK&IQN)";
        }
    }
}
