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
    cell ("case_outside") {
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
                    values ("4.5, 8.25, 12", \
                            "13.25, 17.125, 21", \
                            "22, 26, 30");
                }
                fall_power ("power_3_3") {
                    index_1 ("10, 40, 100");
                    index_2 ("1, 4, 10");
                    values ("6.5, 5.25, 4", \
                            "18.25, 12.625, 7", \
                            "30, 20, 10");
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
