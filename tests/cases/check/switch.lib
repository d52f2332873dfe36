/* katrace test case: the linear switch cell, whose rising output draws 3 fF x 1.8 V x 1.8 V = 9.72 fJ */
library ("case_switch") {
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
    power_lut_template ("katrace_power") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    cell ("linear_switch") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("katrace_power") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("{rise}, {rise}", "{rise}, {rise}");
                }
                fall_power ("katrace_power") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("{fall}, {fall}", "{fall}, {fall}");
                }
            }
        }
    }
}
