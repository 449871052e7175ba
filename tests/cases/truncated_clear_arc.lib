/* Cut short inside the clear arc of bistable__dffr_1. */
library ("bistable__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("bistable__dffr_1") {
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_5x5") {
                    index_1 ("0.01, 0.0230506, 0.05
