/* Test input written by hand: made-up tables of a scan flip-flop, each curved and with four unequal corners. */
library ("bistable__tt_025C_1v80") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 0.2823108;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    voltage_map (VPWR, 1.8);
    voltage_map (VPB, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }
    lu_table_template ("constraint_5x5") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }
    cell ("bistable__sdff_1") {
        area : 25.024;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : VGND;
            related_bias_pin : VNB;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : VNB;
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : VPB;
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : VPWR;
            related_bias_pin : VPB;
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0017;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0017;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : input;
            nextstate_type : data;
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.0975, 0.1016, 0.1103, 0.1263, 0.1412", \
                        "0.1006, 0.1046, 0.1132, 0.1288, 0.1429", \
                        "0.1088, 0.1127, 0.1209, 0.1357, 0.1479", \
                        "0.1341, 0.1376, 0.145, 0.1579, 0.1656", \
                        "0.2252, 0.2279, 0.2334, 0.2418, 0.2393");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.1239, 0.1296, 0.1439, 0.1825, 0.3005", \
                        "0.1258, 0.1317, 0.1462, 0.1852, 0.3043", \
                        "0.1295, 0.1355, 0.1505, 0.1905, 0.3121", \
                        "0.1331, 0.1396, 0.1556, 0.198, 0.3251", \
                        "0.1158, 0.1233, 0.1417, 0.1897, 0.3296");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.0392, -0.0412, -0.0449, -0.0486, -0.0316", \
                        "-0.0359, -0.0379, -0.0415, -0.045, -0.0273", \
                        "-0.0292, -0.031, -0.0343, -0.0372, -0.0181", \
                        "-0.017, -0.0186, -0.0213, -0.0227, -0.0003", \
                        "-0.0073, -0.0083, -0.0095, -0.0076, 0.0224");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.0313, -0.0342, -0.0404, -0.0519, -0.0638", \
                        "-0.0286, -0.0316, -0.038, -0.0501, -0.0632", \
                        "-0.0212, -0.0245, -0.0314, -0.0447, -0.0607", \
                        "0.0013, -0.0025, -0.0107, -0.0269, -0.0495", \
                        "0.0824, 0.0774, 0.0663, 0.0435, 0.0055");
                }
            }
        }
        pin ("SCD") {
            direction : input;
            nextstate_type : scan_in;
            capacitance : 0.0017;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0017;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.1425, 0.1469, 0.1575, 0.1855, 0.2684", \
                        "0.1454, 0.1498, 0.1607, 0.1893, 0.2734", \
                        "0.151, 0.1556, 0.1671, 0.1969, 0.2839", \
                        "0.1583, 0.1635, 0.1762, 0.2089, 0.3025", \
                        "0.1458, 0.1523, 0.1679, 0.2072, 0.3162");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.1542, 0.1587, 0.168, 0.183, 0.1847", \
                        "0.1564, 0.1608, 0.1699, 0.1845, 0.1851", \
                        "0.1624, 0.1666, 0.1752, 0.1887, 0.187", \
                        "0.181, 0.1847, 0.1923, 0.2034, 0.1961", \
                        "0.2494, 0.2522, 0.2573, 0.2629, 0.2428");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.0617, -0.0641, -0.0702, -0.0876, -0.1462", \
                        "-0.0577, -0.0602, -0.0664, -0.0842, -0.1436", \
                        "-0.0478, -0.0503, -0.0569, -0.0756, -0.1369", \
                        "-0.0206, -0.0236, -0.031, -0.0516, -0.1173", \
                        "0.0639, 0.0601, 0.0508, 0.0258, -0.0502");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.0524, -0.0556, -0.0621, -0.0731, -0.0763", \
                        "-0.0497, -0.0528, -0.059, -0.0693, -0.0711", \
                        "-0.0443, -0.0471, -0.0527, -0.0615, -0.0599", \
                        "-0.0358, -0.038, -0.0422, -0.0476, -0.0383", \
                        "-0.0384, -0.0391, -0.0399, -0.0376, -0.0103");
                }
            }
        }
        pin ("SCE") {
            direction : input;
            nextstate_type : scan_enable;
            capacitance : 0.0034;
            rise_capacitance : 0.0034;
            fall_capacitance : 0.0034;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.1882, 0.1937, 0.2055, 0.2277, 0.2534", \
                        "0.1922, 0.1978, 0.2097, 0.2323, 0.2588", \
                        "0.2021, 0.2078, 0.2201, 0.2436, 0.272", \
                        "0.2291, 0.2352, 0.2483, 0.2737, 0.3066", \
                        "0.3133, 0.3202, 0.3353, 0.3651, 0.4082");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.2019, 0.2069, 0.2195, 0.255, 0.3696", \
                        "0.2046, 0.2094, 0.2218, 0.2567, 0.3698", \
                        "0.2101, 0.2147, 0.2265, 0.2598, 0.3697", \
                        "0.2195, 0.2235, 0.2338, 0.2638, 0.3658", \
                        "0.2228, 0.2253, 0.2323, 0.2545, 0.3387");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.0828, -0.0853, -0.0903, -0.0984, -0.0989", \
                        "-0.0784, -0.0808, -0.0856, -0.0933, -0.0927", \
                        "-0.0673, -0.0695, -0.0739, -0.0805, -0.0775", \
                        "-0.037, -0.0387, -0.042, -0.0463, -0.0377", \
                        "0.0587, 0.058, 0.0571, 0.0584, 0.0797");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.0706, -0.0733, -0.0805, -0.1012, -0.1709", \
                        "-0.0677, -0.0705, -0.0778, -0.0988, -0.1691", \
                        "-0.0621, -0.065, -0.0726, -0.0942, -0.1659", \
                        "-0.0547, -0.0579, -0.0661, -0.0892, -0.1642", \
                        "-0.067, -0.0708, -0.0805, -0.1068, -0.1896");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.0235923;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.2667, 0.2708, 0.2817, 0.31, 0.3845", \
                        "0.2696, 0.2737, 0.2846, 0.313, 0.3874", \
                        "0.2768, 0.281, 0.2918, 0.3202, 0.3946", \
                        "0.2963, 0.3004, 0.3112, 0.3396, 0.414", \
                        "0.3557, 0.3598, 0.3707, 0.3991, 0.4735");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.2447, 0.2479, 0.2562, 0.2779, 0.3348", \
                        "0.2469, 0.2501, 0.2584, 0.2801, 0.337", \
                        "0.2517, 0.2548, 0.2631, 0.2848, 0.3417", \
                        "0.2605, 0.2637, 0.2719, 0.2937, 0.3506", \
                        "0.2699, 0.273, 0.2813, 0.303, 0.3599");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.0359, 0.0435, 0.0635, 0.1158, 0.253", \
                        "0.0362, 0.0438, 0.0637, 0.1161, 0.2532", \
                        "0.0368, 0.0444, 0.0643, 0.1167, 0.2538", \
                        "0.0381, 0.0458, 0.0657, 0.1181, 0.2552", \
                        "0.0413, 0.049, 0.0689, 0.1213, 0.2584");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.0295, 0.0351, 0.0495, 0.0874, 0.1866", \
                        "0.0297, 0.0353, 0.0497, 0.0876, 0.1868", \
                        "0.0302, 0.0357, 0.0502, 0.088, 0.1872", \
                        "0.0312, 0.0367, 0.0512, 0.089, 0.1883", \
                        "0.0336, 0.0391, 0.0536, 0.0914, 0.1907");
                }
            }
        }
    }
}
