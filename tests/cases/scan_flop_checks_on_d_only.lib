/* Test input written by hand: a scan flip-flop with made-up checks on D and none on SCD or SCE. */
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
    cell ("bistable__sdff_2") {
        area : 26.2752;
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
