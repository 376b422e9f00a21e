/*
 * Hand-made per-cell library for the kit comparison tests, in ps, fF and fJ.
 */
library ("ufcellpower_hd_plain_nominal_bench") {
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "ff");
    nom_voltage : 1.8;
    cell ("case_inside") {
        leakage_power () {
            when : "A";
            value : 0.5;
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            max_capacitance : 10;
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("delay_3_3") {
                    index_1 ("10, 40, 100");
                    index_2 ("1, 4, 10");
                    values ("20, 30, 45", \
                            "35, 45, 60", \
                            "70, 80, 95");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("10, 40, 100");
                    index_2 ("1, 4, 10");
                    values ("20, 30, 45", \
                            "35, 45, 60", \
                            "70, 80, 95");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("10, 40, 100");
                    index_2 ("1, 4, 10");
                    values ("20, 30, 45", \
                            "35, 45, 60", \
                            "70, 80, 95");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("10, 40, 100");
                    index_2 ("1, 4, 10");
                    values ("20, 30, 45", \
                            "35, 45, 60", \
                            "70, 80, 95");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1 ("10, 40, 100");
                    index_2 ("1, 4, 10");
                    values ("6, 8, 10", \
                            "15.5, 20.25, 25", \
                            "25, 32.5, 40");
                }
                fall_power ("power_3_3") {
                    index_1 ("10, 40, 100");
                    index_2 ("1, 4, 10");
                    values ("7.99, 5.005, 2.02", \
                            "19.475, 12.2625, 5.05", \
                            "30.96, 19.52, 8.08");
                }
                short_circuit_power () {
                    rise_power ("power_3_3") {
                        index_1 ("10, 40, 100");
                        index_2 ("1, 4, 10");
                        values ("0.5, 0.4, 0.3", \
                                "1, 0.8, 0.6", \
                                "2, 1.6, 1.2");
                    }
                    fall_power ("power_3_3") {
                        index_1 ("10, 40, 100");
                        index_2 ("1, 4, 10");
                        values ("0.6, 0.5, 0.4", \
                                "1.1, 0.9, 0.7", \
                                "2.2, 1.8, 1.4");
                    }
                }
            }
        }
    }
}
