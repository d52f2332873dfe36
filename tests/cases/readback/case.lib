/* katrace test case: a library in ps, fF and pW with a three-state inverter and a two-sense arc */
library ("katrace__tt_025C_1v80") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, ff);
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
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VNB, 0);
    lu_table_template ("katrace_delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 100");
        index_2 ("1, 10");
    }
    power_lut_template ("katrace_power_2x2") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 100");
        index_2 ("1, 10");
    }
    power_lut_template ("katrace_power_input_2") {
        variable_1 : input_transition_time;
        index_1 ("10, 100");
    }
    cell ("case_einvp") {
        area : 11.2608;
        cell_leakage_power : 1500;
        leakage_power () {
            when : "!A&!TE";
            value : 1000;
        }
        leakage_power () {
            when : "!A&TE";
            value : 2000;
        }
        leakage_power () {
            when : "A&!TE";
            value : 1200;
        }
        leakage_power () {
            when : "A&TE";
            value : 1800;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 1.7;
            rise_capacitance : 1.7;
            fall_capacitance : 1.6;
            max_transition : 100;
            internal_power () {
                when : "!TE";
                rise_power ("katrace_power_input_2") {
                    index_1 ("10, 100");
                    values ("-1.5, -1.25");
                }
                fall_power ("katrace_power_input_2") {
                    index_1 ("10, 100");
                    values ("1.5, 1.25");
                }
            }
        }
        pin ("TE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 2.4;
            rise_capacitance : 2.4;
            fall_capacitance : 2.3;
            max_transition : 100;
        }
        pin ("Z") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            three_state : "!TE";
            capacitance : 1.5;
            rise_capacitance : 1.5;
            fall_capacitance : 1.4;
            max_capacitance : 130;
            internal_power () {
                related_pin : "A";
                rise_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("6, 7", \
                            "8, 9.5");
                }
                fall_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("-1, -0.5", \
                            "1.25, 2");
                }
            }
            internal_power () {
                related_pin : "TE";
                when : "!A";
                rise_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("11, 12", \
                            "13, 14");
                }
                fall_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("0.5, 0.75", \
                            "1, 1.5");
                }
            }
            internal_power () {
                related_pin : "TE";
                when : "A";
                rise_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("3, 3.5", \
                            "4, 4.5");
                }
                fall_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("9, 9.5", \
                            "10, 11");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("30, 40", \
                            "50, 70");
                }
                cell_fall ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("20, 30", \
                            "40, 60");
                }
                rise_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("40, 50", \
                            "60, 80");
                }
                fall_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("25, 35", \
                            "45, 65");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : positive_unate;
                timing_type : three_state_enable;
                cell_rise ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("35, 45", \
                            "55, 75");
                }
                cell_fall ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("22, 32", \
                            "42, 62");
                }
                rise_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("41, 51", \
                            "61, 81");
                }
                fall_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("26, 36", \
                            "46, 66");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : negative_unate;
                timing_type : three_state_disable;
                cell_rise ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("15, 16", \
                            "25, 26");
                }
                cell_fall ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("12, 13", \
                            "22, 23");
                }
                rise_transition ("scalar") { values ("0"); }
                fall_transition ("scalar") { values ("0"); }
            }
        }
    }
    cell ("case_xor2") {
        area : 8.7584;
        cell_leakage_power : 2500;
        leakage_power () {
            when : "!A&!B";
            value : 2000;
        }
        leakage_power () {
            when : "!A&B";
            value : 3000;
        }
        leakage_power () {
            when : "A&!B";
            value : 2500;
        }
        leakage_power () {
            when : "A&B";
            value : 2500;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 4.4;
            rise_capacitance : 4.4;
            fall_capacitance : 4.2;
            max_transition : 100;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 4.6;
            rise_capacitance : 4.6;
            fall_capacitance : 4.5;
            max_transition : 100;
        }
        pin ("X") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 150;
            internal_power () {
                related_pin : "A";
                when : "(!B)";
                rise_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("21, 22", \
                            "23, 24");
                }
                fall_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("5, 6", \
                            "7, 8");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "(B)";
                rise_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("31, 32", \
                            "33, 34");
                }
                fall_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("15, 16", \
                            "17, 18");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "(!A)";
                rise_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("41, 42", \
                            "43, 44");
                }
                fall_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("25, 26", \
                            "27, 28");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "(A)";
                rise_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("51, 52", \
                            "53, 54");
                }
                fall_power ("katrace_power_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("35, 36", \
                            "37, 38");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "(!B)";
                sdf_cond : "(!B)";
                cell_rise ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("60, 70", \
                            "80, 90");
                }
                cell_fall ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("50, 60", \
                            "70, 80");
                }
                rise_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("45, 55", \
                            "65, 75");
                }
                fall_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("35, 45", \
                            "55, 65");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "(B)";
                sdf_cond : "(B)";
                cell_rise ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("65, 75", \
                            "85, 95");
                }
                cell_fall ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("55, 65", \
                            "75, 85");
                }
                rise_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("46, 56", \
                            "66, 76");
                }
                fall_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("36, 46", \
                            "56, 66");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "(!A)";
                sdf_cond : "(!A)";
                cell_rise ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("60, 70", \
                            "80, 90");
                }
                cell_fall ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("50, 60", \
                            "70, 80");
                }
                rise_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("45, 55", \
                            "65, 75");
                }
                fall_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("35, 45", \
                            "55, 65");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "(A)";
                sdf_cond : "(A)";
                cell_rise ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("65, 75", \
                            "85, 95");
                }
                cell_fall ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("55, 65", \
                            "75, 85");
                }
                rise_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("46, 56", \
                            "66, 76");
                }
                fall_transition ("katrace_delay_2x2") {
                    index_1 ("10, 100");
                    index_2 ("1, 10");
                    values ("36, 46", \
                            "56, 66");
                }
            }
        }
    }
}
