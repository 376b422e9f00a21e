/* Hand-made kit Liberty for the kit comparison tests, in ns, pF and pJ. */
library ("nokit_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("case_known") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
        }
    }
    cell ("case_mirror") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("B") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
        }
    }
    cell ("case_inside") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
        }
    }
    cell ("case_past") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
        }
    }
    cell ("case_states") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("B") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
        }
    }
    cell ("case_when") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("B") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
        }
    }
    cell ("case_twice") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
        }
    }
    cell ("case_zero") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "-0.02, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.02, 0.07");
                }
            }
        }
    }
    cell ("case_outside") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
        }
    }
    cell ("case_garbled") {
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.001, 0.002");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.004");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.006, -0.005", \
                            "0.025, 0.01");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.004, 0.025", \
                            "0.015, 0.07");
                }
            }
        }
    }
}
