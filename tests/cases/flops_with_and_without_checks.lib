/* Entries are base + 0.01 row + 0.001 column, so each index shows. */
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
    cell ("bistable__dff_1") {
        area : 20.0192;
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
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0014;
            rise_capacitance : 0.0014;
            fall_capacitance : 0.0014;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0015;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.06, 0.061, 0.062, 0.063, 0.064", \
                        "0.07, 0.071, 0.072, 0.073, 0.074", \
                        "0.08, 0.081, 0.082, 0.083, 0.084", \
                        "0.09, 0.091, 0.092, 0.093, 0.094", \
                        "0.1, 0.101, 0.102, 0.103, 0.104");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.04, 0.041, 0.042, 0.043, 0.044", \
                        "0.05, 0.051, 0.052, 0.053, 0.054", \
                        "0.06, 0.061, 0.062, 0.063, 0.064", \
                        "0.07, 0.071, 0.072, 0.073, 0.074", \
                        "0.08, 0.081, 0.082, 0.083, 0.084");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.05, -0.049, -0.048, -0.047, -0.046", \
                        "-0.04, -0.039, -0.038, -0.037, -0.036", \
                        "-0.03, -0.029, -0.028, -0.027, -0.026", \
                        "-0.02, -0.019, -0.018, -0.017, -0.016", \
                        "-0.01, -0.009, -0.008, -0.007, -0.006");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.02, -0.019, -0.018, -0.017, -0.016", \
                        "-0.01, -0.009, -0.008, -0.007, -0.006", \
                        "0, 0.001, 0.002, 0.003, 0.004", \
                        "0.01, 0.011, 0.012, 0.013, 0.014", \
                        "0.02, 0.021, 0.022, 0.023, 0.024");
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
                    values ("0.2, 0.201, 0.202, 0.203, 0.204", \
                        "0.21, 0.211, 0.212, 0.213, 0.214", \
                        "0.22, 0.221, 0.222, 0.223, 0.224", \
                        "0.23, 0.231, 0.232, 0.233, 0.234", \
                        "0.24, 0.241, 0.242, 0.243, 0.244");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.18, 0.181, 0.182, 0.183, 0.184", \
                        "0.19, 0.191, 0.192, 0.193, 0.194", \
                        "0.2, 0.201, 0.202, 0.203, 0.204", \
                        "0.21, 0.211, 0.212, 0.213, 0.214", \
                        "0.22, 0.221, 0.222, 0.223, 0.224");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.02, 0.021, 0.022, 0.023, 0.024", \
                        "0.03, 0.031, 0.032, 0.033, 0.034", \
                        "0.04, 0.041, 0.042, 0.043, 0.044", \
                        "0.05, 0.051, 0.052, 0.053, 0.054", \
                        "0.06, 0.061, 0.062, 0.063, 0.064");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.015, 0.016, 0.017, 0.018, 0.019", \
                        "0.025, 0.026, 0.027, 0.028, 0.029", \
                        "0.035, 0.036, 0.037, 0.038, 0.039", \
                        "0.045, 0.046, 0.047, 0.048, 0.049", \
                        "0.055, 0.056, 0.057, 0.058, 0.059");
                }
            }
        }
    }
    cell ("bistable__dffr_1") {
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
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0014;
            rise_capacitance : 0.0014;
            fall_capacitance : 0.0014;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0015;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.05, 0.051, 0.052, 0.053, 0.054", \
                        "0.06, 0.061, 0.062, 0.063, 0.064", \
                        "0.07, 0.071, 0.072, 0.073, 0.074", \
                        "0.08, 0.081, 0.082, 0.083, 0.084", \
                        "0.09, 0.091, 0.092, 0.093, 0.094");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.07, 0.071, 0.072, 0.073, 0.074", \
                        "0.08, 0.081, 0.082, 0.083, 0.084", \
                        "0.09, 0.091, 0.092, 0.093, 0.094", \
                        "0.1, 0.101, 0.102, 0.103, 0.104", \
                        "0.11, 0.111, 0.112, 0.113, 0.114");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("0.01, 0.011, 0.012, 0.013, 0.014", \
                        "0.02, 0.021, 0.022, 0.023, 0.024", \
                        "0.03, 0.031, 0.032, 0.033, 0.034", \
                        "0.04, 0.041, 0.042, 0.043, 0.044", \
                        "0.05, 0.051, 0.052, 0.053, 0.054");
                }
                fall_constraint ("constraint_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108");
                    values ("-0.03, -0.029, -0.028, -0.027, -0.026", \
                        "-0.02, -0.019, -0.018, -0.017, -0.016", \
                        "-0.01, -0.009, -0.008, -0.007, -0.006", \
                        "0, 0.001, 0.002, 0.003, 0.004", \
                        "0.01, 0.011, 0.012, 0.013, 0.014");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            capacitance : 0.0035;
            rise_capacitance : 0.0035;
            fall_capacitance : 0.0035;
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
                    values ("0.25, 0.251, 0.252, 0.253, 0.254", \
                        "0.26, 0.261, 0.262, 0.263, 0.264", \
                        "0.27, 0.271, 0.272, 0.273, 0.274", \
                        "0.28, 0.281, 0.282, 0.283, 0.284", \
                        "0.29, 0.291, 0.292, 0.293, 0.294");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.23, 0.231, 0.232, 0.233, 0.234", \
                        "0.24, 0.241, 0.242, 0.243, 0.244", \
                        "0.25, 0.251, 0.252, 0.253, 0.254", \
                        "0.26, 0.261, 0.262, 0.263, 0.264", \
                        "0.27, 0.271, 0.272, 0.273, 0.274");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.02, 0.021, 0.022, 0.023, 0.024", \
                        "0.03, 0.031, 0.032, 0.033, 0.034", \
                        "0.04, 0.041, 0.042, 0.043, 0.044", \
                        "0.05, 0.051, 0.052, 0.053, 0.054", \
                        "0.06, 0.061, 0.062, 0.063, 0.064");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.015, 0.016, 0.017, 0.018, 0.019", \
                        "0.025, 0.026, 0.027, 0.028, 0.029", \
                        "0.035, 0.036, 0.037, 0.038, 0.039", \
                        "0.045, 0.046, 0.047, 0.048, 0.049", \
                        "0.055, 0.056, 0.057, 0.058, 0.059");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.2, 0.201, 0.202, 0.203, 0.204", \
                        "0.21, 0.211, 0.212, 0.213, 0.214", \
                        "0.22, 0.221, 0.222, 0.223, 0.224", \
                        "0.23, 0.231, 0.232, 0.233, 0.234", \
                        "0.24, 0.241, 0.242, 0.243, 0.244");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.012, 0.013, 0.014, 0.015, 0.016", \
                        "0.022, 0.023, 0.024, 0.025, 0.026", \
                        "0.032, 0.033, 0.034, 0.035, 0.036", \
                        "0.042, 0.043, 0.044, 0.045, 0.046", \
                        "0.052, 0.053, 0.054, 0.055, 0.056");
                }
            }
        }
    }
    cell ("bistable__dffr_2") {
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
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0014;
            rise_capacitance : 0.0014;
            fall_capacitance : 0.0014;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0015;
            max_transition : 0.2823108;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : input;
            capacitance : 0.0035;
            rise_capacitance : 0.0035;
            fall_capacitance : 0.0035;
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
                    values ("0.3, 0.301, 0.302, 0.303, 0.304", \
                        "0.31, 0.311, 0.312, 0.313, 0.314", \
                        "0.32, 0.321, 0.322, 0.323, 0.324", \
                        "0.33, 0.331, 0.332, 0.333, 0.334", \
                        "0.34, 0.341, 0.342, 0.343, 0.344");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.28, 0.281, 0.282, 0.283, 0.284", \
                        "0.29, 0.291, 0.292, 0.293, 0.294", \
                        "0.3, 0.301, 0.302, 0.303, 0.304", \
                        "0.31, 0.311, 0.312, 0.313, 0.314", \
                        "0.32, 0.321, 0.322, 0.323, 0.324");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.02, 0.021, 0.022, 0.023, 0.024", \
                        "0.03, 0.031, 0.032, 0.033, 0.034", \
                        "0.04, 0.041, 0.042, 0.043, 0.044", \
                        "0.05, 0.051, 0.052, 0.053, 0.054", \
                        "0.06, 0.061, 0.062, 0.063, 0.064");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.015, 0.016, 0.017, 0.018, 0.019", \
                        "0.025, 0.026, 0.027, 0.028, 0.029", \
                        "0.035, 0.036, 0.037, 0.038, 0.039", \
                        "0.045, 0.046, 0.047, 0.048, 0.049", \
                        "0.055, 0.056, 0.057, 0.058, 0.059");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.25, 0.251, 0.252, 0.253, 0.254", \
                        "0.26, 0.261, 0.262, 0.263, 0.264", \
                        "0.27, 0.271, 0.272, 0.273, 0.274", \
                        "0.28, 0.281, 0.282, 0.283, 0.284", \
                        "0.29, 0.291, 0.292, 0.293, 0.294");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923");
                    values ("0.012, 0.013, 0.014, 0.015, 0.016", \
                        "0.022, 0.023, 0.024, 0.025, 0.026", \
                        "0.032, 0.033, 0.034, 0.035, 0.036", \
                        "0.042, 0.043, 0.044, 0.045, 0.046", \
                        "0.052, 0.053, 0.054, 0.055, 0.056");
                }
            }
        }
    }
}
