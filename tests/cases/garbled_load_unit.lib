library ("small_header") {
    /* units */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000);
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0200000000, 0.2000000000, 0.4000000000, 2.0000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("not, numbers", \
            "are, never, read");
    }
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    output_threshold_pct_fall : 48.000000000;
    output_threshold_pct_rise : 52.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  70.00000000;
    cell ("small__inv_1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
    }
    cell ("small__dff_1") {
        area : 2.0;
        pin ("Q") {
            direction : "output";
            timing () {
                cell_rise ("delay_3_3") {
                    index_1("0.0200000000, 0.2000000000, 2.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("these, are", \
                        "never, read");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 20.000000000;
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 20.000000000;
            }
        }
    }
    cell ("small__after_1") {
        this group is broken on purpose { and never closed
