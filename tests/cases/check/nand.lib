/* katrace test case: the linear switch NAND, whose input A moves 10 fF x 1.8 V against VPWR while B is low,
   -32.4 fJ as A rises and +32.4 fJ as it falls */
library ("case_nand") {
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
    power_lut_template ("katrace_power_input_2") {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.5");
    }
    cell ("linear_nand") {
        pin ("A") {
            direction : input;
            internal_power () {
                when : "{when}";
                rise_power ("katrace_power_input_2") {
                    index_1 ("0.01, 0.5");
                    values ("{rise}, {rise}");
                }
                fall_power ("katrace_power_input_2") {
                    index_1 ("0.01, 0.5");
                    values ("{fall}, {fall}");
                }
            }
        }
        pin ("B") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
        }
    }
}
