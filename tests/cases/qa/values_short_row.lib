library ("ufcellpower_own1v8_nominal_bench") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    power_lut_template ("power_3_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("ufc_inv_svt_1") {
        leakage_power () {
            when : "!A";
            value : 0.0002217133;
        }
        leakage_power () {
            when : "A";
            value : 0.5047499;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00213912;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1830525;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.009566935246, 0.1830525");
                    values ("0.01300616, 0.06486445, 1.019802", \
                            "0.03386005, 0.1089777, 1.064376", \
                            "0.1054531, 0.3358012, 1.616313");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.009566935246, 0.1830525");
                    values ("0.009946124, 0.03998079, 0.5971953", \
                            "0.02191521, 0.08055259", \
                            "-0.00554772, 0.1951111, 1.169916");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.009566935246, 0.1830525");
                    values ("0.008702162, 0.08280392, 1.499495", \
                            "0.0289155, 0.09059407, 1.499496", \
                            "0.1498932, 0.3276346, 1.541514");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.009566935246, 0.1830525");
                    values ("0.005062246, 0.04278499, 0.7754797", \
                            "0.01985739, 0.05724859, 0.7754814", \
                            "0.1357143, 0.2526995, 0.9017277");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.009566935246, 0.1830525");
                    values ("0.004790557925, 0.005516910278, 0.005654586968", \
                            "0.005303682083, 0.005213682237, 0.005698326926", \
                            "0.01586573237, 0.01263113973, 0.007199736923");
                }
                fall_power ("power_3_3") {
                    index_1 ("0.01, 0.122474, 1.5");
                    index_2 ("0.0005, 0.009566935246, 0.1830525");
                    values ("-0.002266743066, -0.001638514277, -0.001558124208", \
                            "-0.002385133684, -0.002088808695, -0.001594179224", \
                            "0.007847834272, 0.002618796461, -0.001264411669");
                }
            }
        }
    }
}
