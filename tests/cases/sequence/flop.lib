/* katrace test case: the linear flop at 1.8 V, its energies those of its capacitors */
library ("case_flop") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_voltage : 1.8;
    power_lut_template ("katrace_power_3x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    power_lut_template ("katrace_power_input_3") {
        variable_1 : input_transition_time;
    }
    cell ("linear_flop") {
        cell_leakage_power : 225;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 180;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 180;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 180;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 180;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 270;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 270;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 270;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 270;
        }
        ff ("IQ", "IQ_N") {
            next_state : "D";
            clocked_on : "CLK";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            internal_power () {
                when : "D&Q";
                rise_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0, 0, 0");
                }
                fall_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00324, 0.00324, 0.00324");
                }
            }
            internal_power () {
                when : "!D&!Q";
                rise_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0, 0, 0");
                }
                fall_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00324, 0.00324, 0.00324");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0, 0, 0");
                }
                fall_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00972, 0.00972, 0.00972");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0, 0, 0");
                }
                fall_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00324, 0.00324, 0.00324");
                }
            }
        }
        pin ("D") {
            direction : input;
            internal_power () {
                when : "!CLK&Q";
                rise_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00648, 0.00648, 0.00648");
                }
                fall_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00486, 0.00486, 0.00486");
                }
            }
            internal_power () {
                when : "!CLK&!Q";
                rise_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00648, 0.00648, 0.00648");
                }
                fall_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00486, 0.00486, 0.00486");
                }
            }
            internal_power () {
                when : "CLK&Q";
                rise_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0, 0, 0");
                }
                fall_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00486, 0.00486, 0.00486");
                }
            }
            internal_power () {
                when : "CLK&!Q";
                rise_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0, 0, 0");
                }
                fall_power ("katrace_power_input_3") {
                    index_1 ("0.01, 0.1, 0.5");
                    values ("0.00486, 0.00486, 0.00486");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            internal_power () {
                related_pin : "CLK";
                rise_power ("katrace_power_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ({q_rise});
                }
                fall_power ("katrace_power_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0, 0, 0", "0, 0, 0", "0, 0, 0");
                }
            }
        }
    }
}
