/* katrace test case: inv_1, inv_4, nand2_1, nor2_1, fa_1 and dfxtp_1 with hand-written tables, not measured */
/* ABC stops on a template whose index is missing or differs in size from its tables, and takes a
   cell's load slope from the first and next-to-last load points. Every table therefore has three
   points, and the template carries the same index. */
library ("case_mapping") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("katrace_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.0005, 0.01, 0.1");
    }
    lu_table_template ("katrace_constraint") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.01, 0.1, 1.5");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0245, 0.091, 0.721", \
                            "0.0335, 0.1, 0.73", \
                            "0.1735, 0.24, 0.87");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0175, 0.0555, 0.4155", \
                            "0.022, 0.06, 0.42", \
                            "0.092, 0.13, 0.49");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.021, 0.116, 1.016", \
                            "0.03, 0.125, 1.025", \
                            "0.17, 0.265, 1.165");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.013, 0.0605, 0.5105", \
                            "0.0175, 0.065, 0.515", \
                            "0.0875, 0.135, 0.585");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        pin ("A") {
            direction : input;
            capacitance : 0.0082;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.4;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0245, 0.091, 0.721", \
                            "0.0335, 0.1, 0.73", \
                            "0.1735, 0.24, 0.87");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0175, 0.0555, 0.4155", \
                            "0.022, 0.06, 0.42", \
                            "0.092, 0.13, 0.49");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.021, 0.116, 1.016", \
                            "0.03, 0.125, 1.025", \
                            "0.17, 0.265, 1.165");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.013, 0.0605, 0.5105", \
                            "0.0175, 0.065, 0.515", \
                            "0.0875, 0.135, 0.585");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0023;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            function : "(!(A&B))";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0252, 0.105, 0.861", \
                            "0.0342, 0.114, 0.87", \
                            "0.1742, 0.254, 1.01");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0179, 0.0635, 0.4955", \
                            "0.0224, 0.068, 0.5", \
                            "0.0924, 0.138, 0.57");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.022, 0.136, 1.216", \
                            "0.031, 0.145, 1.225", \
                            "0.171, 0.285, 1.365");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0135, 0.0705, 0.6105", \
                            "0.018, 0.075, 0.615", \
                            "0.088, 0.145, 0.685");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0252, 0.105, 0.861", \
                            "0.0342, 0.114, 0.87", \
                            "0.1742, 0.254, 1.01");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0179, 0.0635, 0.4955", \
                            "0.0224, 0.068, 0.5", \
                            "0.0924, 0.138, 0.57");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.022, 0.136, 1.216", \
                            "0.031, 0.145, 1.225", \
                            "0.171, 0.285, 1.365");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0135, 0.0705, 0.6105", \
                            "0.018, 0.075, 0.615", \
                            "0.088, 0.145, 0.685");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0023;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            function : "(!(A|B))";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.028, 0.161, 1.421", \
                            "0.037, 0.17, 1.43", \
                            "0.177, 0.31, 1.57");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0195, 0.0955, 0.8155", \
                            "0.024, 0.1, 0.82", \
                            "0.094, 0.17, 0.89");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.026, 0.216, 2.016", \
                            "0.035, 0.225, 2.025", \
                            "0.175, 0.365, 2.165");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0155, 0.1105, 1.01", \
                            "0.02, 0.115, 1.015", \
                            "0.09, 0.185, 1.085");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.028, 0.161, 1.421", \
                            "0.037, 0.17, 1.43", \
                            "0.177, 0.31, 1.57");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0195, 0.0955, 0.8155", \
                            "0.024, 0.1, 0.82", \
                            "0.094, 0.17, 0.89");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.026, 0.216, 2.016", \
                            "0.035, 0.225, 2.025", \
                            "0.175, 0.365, 2.165");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0155, 0.1105, 1.01", \
                            "0.02, 0.115, 1.015", \
                            "0.09, 0.185, 1.085");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192;
        pin ("A") {
            direction : input;
            capacitance : 0.0035;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0035;
            max_transition : 1.5;
        }
        pin ("CIN") {
            direction : input;
            capacitance : 0.0035;
            max_transition : 1.5;
        }
        pin ("COUT") {
            direction : output;
            function : "(A&B)|(A&CIN)|(B&CIN)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0252, 0.105, 0.861", \
                            "0.0342, 0.114, 0.87", \
                            "0.1742, 0.254, 1.01");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0179, 0.0635, 0.4955", \
                            "0.0224, 0.068, 0.5", \
                            "0.0924, 0.138, 0.57");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.022, 0.136, 1.216", \
                            "0.031, 0.145, 1.225", \
                            "0.171, 0.285, 1.365");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0135, 0.0705, 0.6105", \
                            "0.018, 0.075, 0.615", \
                            "0.088, 0.145, 0.685");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0252, 0.105, 0.861", \
                            "0.0342, 0.114, 0.87", \
                            "0.1742, 0.254, 1.01");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0179, 0.0635, 0.4955", \
                            "0.0224, 0.068, 0.5", \
                            "0.0924, 0.138, 0.57");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.022, 0.136, 1.216", \
                            "0.031, 0.145, 1.225", \
                            "0.171, 0.285, 1.365");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0135, 0.0705, 0.6105", \
                            "0.018, 0.075, 0.615", \
                            "0.088, 0.145, 0.685");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0252, 0.105, 0.861", \
                            "0.0342, 0.114, 0.87", \
                            "0.1742, 0.254, 1.01");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0179, 0.0635, 0.4955", \
                            "0.0224, 0.068, 0.5", \
                            "0.0924, 0.138, 0.57");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.022, 0.136, 1.216", \
                            "0.031, 0.145, 1.225", \
                            "0.171, 0.285, 1.365");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0135, 0.0705, 0.6105", \
                            "0.018, 0.075, 0.615", \
                            "0.088, 0.145, 0.685");
                }
            }
        }
        pin ("SUM") {
            direction : output;
            function : "(A^B)^CIN";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0252, 0.105, 0.861", \
                            "0.0342, 0.114, 0.87", \
                            "0.1742, 0.254, 1.01");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0179, 0.0635, 0.4955", \
                            "0.0224, 0.068, 0.5", \
                            "0.0924, 0.138, 0.57");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.022, 0.136, 1.216", \
                            "0.031, 0.145, 1.225", \
                            "0.171, 0.285, 1.365");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0135, 0.0705, 0.6105", \
                            "0.018, 0.075, 0.615", \
                            "0.088, 0.145, 0.685");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0252, 0.105, 0.861", \
                            "0.0342, 0.114, 0.87", \
                            "0.1742, 0.254, 1.01");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0179, 0.0635, 0.4955", \
                            "0.0224, 0.068, 0.5", \
                            "0.0924, 0.138, 0.57");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.022, 0.136, 1.216", \
                            "0.031, 0.145, 1.225", \
                            "0.171, 0.285, 1.365");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0135, 0.0705, 0.6105", \
                            "0.018, 0.075, 0.615", \
                            "0.088, 0.145, 0.685");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0252, 0.105, 0.861", \
                            "0.0342, 0.114, 0.87", \
                            "0.1742, 0.254, 1.01");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0179, 0.0635, 0.4955", \
                            "0.0224, 0.068, 0.5", \
                            "0.0924, 0.138, 0.57");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.022, 0.136, 1.216", \
                            "0.031, 0.145, 1.225", \
                            "0.171, 0.285, 1.365");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.0135, 0.0705, 0.6105", \
                            "0.018, 0.075, 0.615", \
                            "0.088, 0.145, 0.685");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            next_state : "D";
            clocked_on : "CLK";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0018;
            max_transition : 1.5;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0017;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("katrace_constraint") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.01, 0.1, 1.5");
                    values ("0.06, 0.05, 0.02", \
                            "0.07, 0.06, 0.03", \
                            "0.16, 0.15, 0.12");
                }
                fall_constraint ("katrace_constraint") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.01, 0.1, 1.5");
                    values ("0.11, 0.1, 0.07", \
                            "0.12, 0.11, 0.08", \
                            "0.24, 0.23, 0.2");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("katrace_constraint") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.01, 0.1, 1.5");
                    values ("-0.03, -0.02, 0.01", \
                            "-0.04, -0.03, 0", \
                            "-0.12, -0.11, -0.08");
                }
                fall_constraint ("katrace_constraint") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.01, 0.1, 1.5");
                    values ("-0.05, -0.04, -0.01", \
                            "-0.06, -0.05, -0.02", \
                            "-0.17, -0.16, -0.13");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.26, 0.31, 0.74", \
                            "0.27, 0.32, 0.75", \
                            "0.36, 0.41, 0.84");
                }
                cell_fall ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.28, 0.32, 0.6", \
                            "0.29, 0.33, 0.61", \
                            "0.38, 0.42, 0.7");
                }
                rise_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.03, 0.1, 0.98", \
                            "0.03, 0.1, 0.98", \
                            "0.04, 0.11, 0.99");
                }
                fall_transition ("katrace_delay") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.02, 0.07, 0.6", \
                            "0.02, 0.07, 0.6", \
                            "0.03, 0.08, 0.61");
                }
            }
        }
    }
}
