library ("mini_index_disagree") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("del_1_7_7") {
        index_1 ("0.1, 1");
        index_2 ("0, 1");
        driver_waveform_name : "ramp";
        values ("0, 0.2", "0, 2");
    }
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    /* kit cells */
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.2;
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.002, 0.2");
                    values ("0, 0", "0, 0");
                }
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.1, 1");
                    index_2 ("0.002, 0.2");
                    values ("0, 0", "0, 0");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        pin ("Y") {
            direction : "output"; /* "}" and { */
            max_capacitance : 0.5;
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.1, 1");
                    index_2 ("0.004, 0.5");
                    values ("0, 0", "0, 0");
                }
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.1, 1");
                    index_2 ("0.004, 0.5");
                    values ("0, 0", "0, 0");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.1, 1");
                    index_2 ("0.004, 0.6");
                    values ("0, 0", "0, 0");
                }
            }
        }
    }
}
