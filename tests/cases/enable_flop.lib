/* Test input: made-up tables of an enable flip-flop, each curved and with four unequal corners. Drive 2 has no constraint tables. */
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
    cell ("bistable__edff_1") {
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
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0017;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : input;
            nextstate_type : data;
            capacitance : 0.0018;
            rise_capacitance : 0.0019;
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
                    values ("0.1216, 0.1197, 0.1153, 0.1052, 0.0819", \
                        "0.126, 0.1241, 0.1199, 0.1102, 0.0876", \
                        "0.1372, 0.1355, 0.1316, 0.1227, 0.1021", \
                        "0.1692, 0.1679, 0.1649, 0.1579, 0.1417", \
                        "0.2761, 0.2756, 0.2745, 0.2719, 0.266");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.1515, 0.1504, 0.1487, 0.1489, 0.1712", \
                        "0.1548, 0.1536, 0.1518, 0.1517, 0.1734", \
                        "0.1622, 0.1609, 0.1588, 0.1581, 0.1784", \
                        "0.1793, 0.1778, 0.175, 0.1729, 0.1898", \
                        "0.2188, 0.2166, 0.2125, 0.207, 0.2163");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.0292, -0.031, -0.0361, -0.0526, -0.1163", \
                        "-0.0265, -0.0283, -0.0331, -0.0492, -0.1118", \
                        "-0.0204, -0.0219, -0.0263, -0.0413, -0.1015", \
                        "-0.0062, -0.0072, -0.0106, -0.0232, -0.0779", \
                        "0.0266, 0.0266, 0.0256, 0.0186, -0.0234");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.048, -0.0491, -0.0516, -0.0574, -0.0708", \
                        "-0.044, -0.0452, -0.0479, -0.054, -0.0683", \
                        "-0.0339, -0.0352, -0.0382, -0.0453, -0.0614", \
                        "-0.005, -0.0067, -0.0106, -0.0195, -0.0401", \
                        "0.0909, 0.0884, 0.0826, 0.0692, 0.0383");
                }
            }
        }
        pin ("DE") {
            direction : input;
            capacitance : 0.0018;
            rise_capacitance : 0.0019;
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
                    values ("0.2124, 0.211, 0.2079, 0.2007, 0.184", \
                        "0.2172, 0.216, 0.2131, 0.2064, 0.191", \
                        "0.2299, 0.2288, 0.2265, 0.2211, 0.2086", \
                        "0.2666, 0.2661, 0.265, 0.2624, 0.2566", \
                        "0.3914, 0.3922, 0.394, 0.3981, 0.4076");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.1811, 0.1794, 0.1765, 0.176, 0.2078", \
                        "0.1846, 0.1827, 0.1797, 0.1787, 0.2095", \
                        "0.1926, 0.1905, 0.187, 0.185, 0.2134", \
                        "0.2109, 0.2084, 0.2039, 0.1995, 0.2223", \
                        "0.2533, 0.2498, 0.2428, 0.2328, 0.2429");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.039, -0.0411, -0.0472, -0.0674, -0.1469", \
                        "-0.0358, -0.0378, -0.0436, -0.0631, -0.1412", \
                        "-0.0284, -0.0301, -0.0353, -0.0533, -0.128", \
                        "-0.0112, -0.0123, -0.016, -0.0308, -0.0977", \
                        "0.0282, 0.0286, 0.0283, 0.0213, -0.0277");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.0778, -0.079, -0.0819, -0.0886, -0.1039", \
                        "-0.0734, -0.0747, -0.0778, -0.085, -0.1016", \
                        "-0.0619, -0.0635, -0.0672, -0.0756, -0.0951", \
                        "-0.0287, -0.0308, -0.0357, -0.0471, -0.0732", \
                        "0.0846, 0.0812, 0.0734, 0.0554, 0.014");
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
                    values ("0.2946, 0.298, 0.3069, 0.3303, 0.3916", \
                        "0.2979, 0.3013, 0.3102, 0.3336, 0.3949", \
                        "0.3054, 0.3088, 0.3177, 0.3411, 0.4024", \
                        "0.3227, 0.3261, 0.335, 0.3584, 0.4197", \
                        "0.3627, 0.3661, 0.375, 0.3984, 0.4597");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.2634, 0.2659, 0.2724, 0.2897, 0.3349", \
                        "0.2657, 0.2682, 0.2748, 0.2921, 0.3373", \
                        "0.2711, 0.2736, 0.2802, 0.2975, 0.3427", \
                        "0.2836, 0.2861, 0.2927, 0.31, 0.3552", \
                        "0.3124, 0.3149, 0.3215, 0.3387, 0.384");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.0349, 0.0426, 0.0628, 0.1157, 0.2543", \
                        "0.0352, 0.0429, 0.0631, 0.116, 0.2546", \
                        "0.0358, 0.0435, 0.0637, 0.1166, 0.2552", \
                        "0.0372, 0.0449, 0.0651, 0.118, 0.2566", \
                        "0.0404, 0.0481, 0.0683, 0.1212, 0.2598");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.0286, 0.0341, 0.0485, 0.0864, 0.1856", \
                        "0.0287, 0.0343, 0.0487, 0.0866, 0.1858", \
                        "0.0292, 0.0347, 0.0492, 0.087, 0.1862", \
                        "0.0302, 0.0357, 0.0502, 0.088, 0.1873", \
                        "0.0326, 0.0381, 0.0526, 0.0904, 0.1897");
                }
            }
        }
    }
    cell ("bistable__edff_2") {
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
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0017;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : input;
            nextstate_type : data;
            capacitance : 0.0018;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0017;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("DE") {
            direction : input;
            capacitance : 0.0018;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0017;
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
                    values ("0.3346, 0.338, 0.3469, 0.3703, 0.4316", \
                        "0.3379, 0.3413, 0.3502, 0.3736, 0.4349", \
                        "0.3454, 0.3488, 0.3577, 0.3811, 0.4424", \
                        "0.3627, 0.3661, 0.375, 0.3984, 0.4597", \
                        "0.4027, 0.4061, 0.415, 0.4384, 0.4997");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.3034, 0.3059, 0.3124, 0.3297, 0.3749", \
                        "0.3057, 0.3082, 0.3148, 0.3321, 0.3773", \
                        "0.3111, 0.3136, 0.3202, 0.3375, 0.3827", \
                        "0.3236, 0.3261, 0.3327, 0.35, 0.3952", \
                        "0.3524, 0.3549, 0.3615, 0.3787, 0.424");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.0349, 0.0426, 0.0628, 0.1157, 0.2543", \
                        "0.0352, 0.0429, 0.0631, 0.116, 0.2546", \
                        "0.0358, 0.0435, 0.0637, 0.1166, 0.2552", \
                        "0.0372, 0.0449, 0.0651, 0.118, 0.2566", \
                        "0.0404, 0.0481, 0.0683, 0.1212, 0.2598");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.0286, 0.0341, 0.0485, 0.0864, 0.1856", \
                        "0.0287, 0.0343, 0.0487, 0.0866, 0.1858", \
                        "0.0292, 0.0347, 0.0492, 0.087, 0.1862", \
                        "0.0302, 0.0357, 0.0502, 0.088, 0.1873", \
                        "0.0326, 0.0381, 0.0526, 0.0904, 0.1897");
                }
            }
        }
    }
}
