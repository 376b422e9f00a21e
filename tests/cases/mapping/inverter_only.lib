library ("case_mapping") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_voltage : 1.8;
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("case_inverter") {
        area : 3;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.05, 0.3", \
                            "0.04, 0.07, 0.32", \
                            "0.2, 0.25, 0.5");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.05, 0.3", \
                            "0.04, 0.07, 0.32", \
                            "0.2, 0.25, 0.5");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.08, 0.6", \
                            "0.05, 0.1, 0.62", \
                            "0.4, 0.45, 0.8");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.08, 0.6", \
                            "0.05, 0.1, 0.62", \
                            "0.4, 0.45, 0.8");
                }
            }
        }
    }
}
