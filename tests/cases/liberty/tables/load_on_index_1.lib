library ("ufcellpower_own1v8_nominal_bench") {
    lu_table_template ("load_by_slew_3_3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("ufc_inv_svt_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("load_by_slew_3_3") {
                    index_1 ("0.0005, 0.00956855266, 0.1831144");
                    index_2 ("0.01, 0.122474, 1.5");
                    values ("0.01310739, 0.03374559, 0.1054843", \
                            "0.06514265, 0.1089346, 0.3358317", \
                            "1.020475, 1.064563, 1.616648");
                }
                cell_fall ("load_by_slew_3_3") {
                    index_1 ("0.0005, 0.00956855266, 0.1831144");
                    index_2 ("0.01, 0.122474, 1.5");
                    values ("0.01014622, 0.0217586, -0.00550839", \
                            "0.04030359, 0.08040319, 0.1951218", \
                            "0.597743, 0.6405038, 1.17012");
                }
                rise_transition ("load_by_slew_3_3") {
                    index_1 ("0.0005, 0.00956855266, 0.1831144");
                    index_2 ("0.01, 0.122474, 1.5");
                    values ("0.008755561, 0.03019026, 0.1499736", \
                            "0.08276879, 0.09086848, 0.3277798", \
                            "1.499998, 1.500011, 1.541996");
                }
                fall_transition ("load_by_slew_3_3") {
                    index_1 ("0.0005, 0.00956855266, 0.1831144");
                    index_2 ("0.01, 0.122474, 1.5");
                    values ("0.004671339, 0.02101885, 0.1358017", \
                            "0.04269588, 0.0576467, 0.2527901", \
                            "0.7757342, 0.7757669, 0.9019798");
                }
            }
        }
    }
}
