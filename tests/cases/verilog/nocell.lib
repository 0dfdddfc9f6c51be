/* ----------------------------------------------------------------------------
 * nocell.lib    test case: a Liberty without dr_enc_1
 * ---------------------------------------------------------------------------- */

library ("jidra__tt_025C_1v80") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("dr_and2_1") {
        area : 8.7584000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0017100000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016800000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017300000;
            timing () {
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.0430000000, 0.0502000000, 0.0822000000", \
                        "0.0538000000, 0.0610000000, 0.0930000000", \
                        "0.1018000000, 0.1090000000, 0.1410000000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
        }
        pin ("A_N") {
            capacitance : 0.0017050000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016750000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017250000;
            timing () {
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.0470000000, 0.0542000000, 0.0862000000", \
                        "0.0578000000, 0.0650000000, 0.0970000000", \
                        "0.1058000000, 0.1130000000, 0.1450000000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
        }
        pin ("B") {
            capacitance : 0.0023400000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0023100000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023600000;
            timing () {
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.0510000000, 0.0582000000, 0.0902000000", \
                        "0.0618000000, 0.0690000000, 0.1010000000", \
                        "0.1098000000, 0.1170000000, 0.1490000000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
        }
        pin ("B_N") {
            capacitance : 0.0023520000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0023220000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023720000;
            timing () {
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.0550000000, 0.0622000000, 0.0942000000", \
                        "0.0658000000, 0.0730000000, 0.1050000000", \
                        "0.1138000000, 0.1210000000, 0.1530000000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
        }
        pin ("CLK") {
            capacitance : 0.0041200000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0040800000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0041600000;
        }
        pin ("Y") {
            direction : "output";
            function : "(CLK&A&B)";
            max_capacitance : 0.0400000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0855062500, 0.0945250000, 0.1125625000, 0.1726875000, 0.3230000000", \
                        "0.0930250000, 0.1021000000, 0.1202500000, 0.1807500000, 0.3320000000", \
                        "0.1080625000, 0.1172500000, 0.1356250000, 0.1968750000, 0.3500000000", \
                        "0.1581875000, 0.1677500000, 0.1868750000, 0.2506250000, 0.4100000000", \
                        "0.2835000000, 0.2940000000, 0.3150000000, 0.3850000000, 0.5600000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0365062500, 0.0500250000, 0.0770625000, 0.1671875000, 0.3925000000", \
                        "0.0425250000, 0.0561000000, 0.0832500000, 0.1737500000, 0.4000000000", \
                        "0.0545625000, 0.0682500000, 0.0956250000, 0.1868750000, 0.4150000000", \
                        "0.0946875000, 0.1087500000, 0.1368750000, 0.2306250000, 0.4650000000", \
                        "0.1950000000, 0.2100000000, 0.2400000000, 0.3400000000, 0.5900000000");
                }
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0640062500, 0.0700250000, 0.0820625000, 0.1221875000, 0.2225000000", \
                        "0.0700250000, 0.0761000000, 0.0882500000, 0.1287500000, 0.2300000000", \
                        "0.0820625000, 0.0882500000, 0.1006250000, 0.1418750000, 0.2450000000", \
                        "0.1221875000, 0.1287500000, 0.1418750000, 0.1856250000, 0.2950000000", \
                        "0.2225000000, 0.2300000000, 0.2450000000, 0.2950000000, 0.4200000000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0250062500, 0.0355250000, 0.0565625000, 0.1266875000, 0.3020000000", \
                        "0.0295250000, 0.0401000000, 0.0612500000, 0.1317500000, 0.3080000000", \
                        "0.0385625000, 0.0492500000, 0.0706250000, 0.1418750000, 0.3200000000", \
                        "0.0686875000, 0.0797500000, 0.1018750000, 0.1756250000, 0.3600000000", \
                        "0.1440000000, 0.1560000000, 0.1800000000, 0.2600000000, 0.4600000000");
                }
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0760062500, 0.0850250000, 0.1030625000, 0.1631875000, 0.3135000000", \
                        "0.0850250000, 0.0941000000, 0.1122500000, 0.1727500000, 0.3240000000", \
                        "0.1030625000, 0.1122500000, 0.1306250000, 0.1918750000, 0.3450000000", \
                        "0.1631875000, 0.1727500000, 0.1918750000, 0.2556250000, 0.4150000000", \
                        "0.3135000000, 0.3240000000, 0.3450000000, 0.4150000000, 0.5900000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0365062500, 0.0500250000, 0.0770625000, 0.1671875000, 0.3925000000", \
                        "0.0425250000, 0.0561000000, 0.0832500000, 0.1737500000, 0.4000000000", \
                        "0.0545625000, 0.0682500000, 0.0956250000, 0.1868750000, 0.4150000000", \
                        "0.0946875000, 0.1087500000, 0.1368750000, 0.2306250000, 0.4650000000", \
                        "0.1950000000, 0.2100000000, 0.2400000000, 0.3400000000, 0.5900000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
            timing () {
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0860062500, 0.0950250000, 0.1130625000, 0.1731875000, 0.3235000000", \
                        "0.0950250000, 0.1041000000, 0.1222500000, 0.1827500000, 0.3340000000", \
                        "0.1130625000, 0.1222500000, 0.1406250000, 0.2018750000, 0.3550000000", \
                        "0.1731875000, 0.1827500000, 0.2018750000, 0.2656250000, 0.4250000000", \
                        "0.3235000000, 0.3340000000, 0.3550000000, 0.4250000000, 0.6000000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0365062500, 0.0500250000, 0.0770625000, 0.1671875000, 0.3925000000", \
                        "0.0425250000, 0.0561000000, 0.0832500000, 0.1737500000, 0.4000000000", \
                        "0.0545625000, 0.0682500000, 0.0956250000, 0.1868750000, 0.4150000000", \
                        "0.0946875000, 0.1087500000, 0.1368750000, 0.2306250000, 0.4650000000", \
                        "0.1950000000, 0.2100000000, 0.2400000000, 0.3400000000, 0.5900000000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
        }
        pin ("Y_N") {
            direction : "output";
            function : "(CLK&((A&B_N)|(A_N&(B|B_N))))";
            max_capacitance : 0.0400000000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0960062500, 0.1065250000, 0.1275625000, 0.1976875000, 0.3730000000", \
                        "0.1035250000, 0.1141000000, 0.1352500000, 0.2057500000, 0.3820000000", \
                        "0.1185625000, 0.1292500000, 0.1506250000, 0.2218750000, 0.4000000000", \
                        "0.1686875000, 0.1797500000, 0.2018750000, 0.2756250000, 0.4600000000", \
                        "0.2940000000, 0.3060000000, 0.3300000000, 0.4100000000, 0.6100000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0390062500, 0.0540250000, 0.0840625000, 0.1841875000, 0.4345000000", \
                        "0.0450250000, 0.0601000000, 0.0902500000, 0.1907500000, 0.4420000000", \
                        "0.0570625000, 0.0722500000, 0.1026250000, 0.2038750000, 0.4570000000", \
                        "0.0971875000, 0.1127500000, 0.1438750000, 0.2476250000, 0.5070000000", \
                        "0.1975000000, 0.2140000000, 0.2470000000, 0.3570000000, 0.6320000000");
                }
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0695062500, 0.0770250000, 0.0920625000, 0.1421875000, 0.2675000000", \
                        "0.0755250000, 0.0831000000, 0.0982500000, 0.1487500000, 0.2750000000", \
                        "0.0875625000, 0.0952500000, 0.1106250000, 0.1618750000, 0.2900000000", \
                        "0.1276875000, 0.1357500000, 0.1518750000, 0.2056250000, 0.3400000000", \
                        "0.2280000000, 0.2370000000, 0.2550000000, 0.3150000000, 0.4650000000");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0275062500, 0.0395250000, 0.0635625000, 0.1436875000, 0.3440000000", \
                        "0.0320250000, 0.0441000000, 0.0682500000, 0.1487500000, 0.3500000000", \
                        "0.0410625000, 0.0532500000, 0.0776250000, 0.1588750000, 0.3620000000", \
                        "0.0711875000, 0.0837500000, 0.1088750000, 0.1926250000, 0.4020000000", \
                        "0.1465000000, 0.1600000000, 0.1870000000, 0.2770000000, 0.5020000000");
                }
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1165062500, 0.1270250000, 0.1480625000, 0.2181875000, 0.3935000000", \
                        "0.1255250000, 0.1361000000, 0.1572500000, 0.2277500000, 0.4040000000", \
                        "0.1435625000, 0.1542500000, 0.1756250000, 0.2468750000, 0.4250000000", \
                        "0.2036875000, 0.2147500000, 0.2368750000, 0.3106250000, 0.4950000000", \
                        "0.3540000000, 0.3660000000, 0.3900000000, 0.4700000000, 0.6700000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0390062500, 0.0540250000, 0.0840625000, 0.1841875000, 0.4345000000", \
                        "0.0450250000, 0.0601000000, 0.0902500000, 0.1907500000, 0.4420000000", \
                        "0.0570625000, 0.0722500000, 0.1026250000, 0.2038750000, 0.4570000000", \
                        "0.0971875000, 0.1127500000, 0.1438750000, 0.2476250000, 0.5070000000", \
                        "0.1975000000, 0.2140000000, 0.2470000000, 0.3570000000, 0.6320000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
            timing () {
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1265062500, 0.1370250000, 0.1580625000, 0.2281875000, 0.4035000000", \
                        "0.1355250000, 0.1461000000, 0.1672500000, 0.2377500000, 0.4140000000", \
                        "0.1535625000, 0.1642500000, 0.1856250000, 0.2568750000, 0.4350000000", \
                        "0.2136875000, 0.2247500000, 0.2468750000, 0.3206250000, 0.5050000000", \
                        "0.3640000000, 0.3760000000, 0.4000000000, 0.4800000000, 0.6800000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0390062500, 0.0540250000, 0.0840625000, 0.1841875000, 0.4345000000", \
                        "0.0450250000, 0.0601000000, 0.0902500000, 0.1907500000, 0.4420000000", \
                        "0.0570625000, 0.0722500000, 0.1026250000, 0.2038750000, 0.4570000000", \
                        "0.0971875000, 0.1127500000, 0.1438750000, 0.2476250000, 0.5070000000", \
                        "0.1975000000, 0.2140000000, 0.2470000000, 0.3570000000, 0.6320000000");
                }
                related_pin : "A_N";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
            timing () {
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1365062500, 0.1470250000, 0.1680625000, 0.2381875000, 0.4135000000", \
                        "0.1455250000, 0.1561000000, 0.1772500000, 0.2477500000, 0.4240000000", \
                        "0.1635625000, 0.1742500000, 0.1956250000, 0.2668750000, 0.4450000000", \
                        "0.2236875000, 0.2347500000, 0.2568750000, 0.3306250000, 0.5150000000", \
                        "0.3740000000, 0.3860000000, 0.4100000000, 0.4900000000, 0.6900000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0390062500, 0.0540250000, 0.0840625000, 0.1841875000, 0.4345000000", \
                        "0.0450250000, 0.0601000000, 0.0902500000, 0.1907500000, 0.4420000000", \
                        "0.0570625000, 0.0722500000, 0.1026250000, 0.2038750000, 0.4570000000", \
                        "0.0971875000, 0.1127500000, 0.1438750000, 0.2476250000, 0.5070000000", \
                        "0.1975000000, 0.2140000000, 0.2470000000, 0.3570000000, 0.6320000000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
            timing () {
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.1465062500, 0.1570250000, 0.1780625000, 0.2481875000, 0.4235000000", \
                        "0.1555250000, 0.1661000000, 0.1872500000, 0.2577500000, 0.4340000000", \
                        "0.1735625000, 0.1842500000, 0.2056250000, 0.2768750000, 0.4550000000", \
                        "0.2336875000, 0.2447500000, 0.2668750000, 0.3406250000, 0.5250000000", \
                        "0.3840000000, 0.3960000000, 0.4200000000, 0.5000000000, 0.7000000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0400000000, 0.1000000000, 0.3000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0050000000, 0.0150000000, 0.0400000000");
                    values("0.0390062500, 0.0540250000, 0.0840625000, 0.1841875000, 0.4345000000", \
                        "0.0450250000, 0.0601000000, 0.0902500000, 0.1907500000, 0.4420000000", \
                        "0.0570625000, 0.0722500000, 0.1026250000, 0.2038750000, 0.4570000000", \
                        "0.0971875000, 0.1127500000, 0.1438750000, 0.2476250000, 0.5070000000", \
                        "0.1975000000, 0.2140000000, 0.2470000000, 0.3570000000, 0.6320000000");
                }
                related_pin : "B_N";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
            }
        }
    }
}
