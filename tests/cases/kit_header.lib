/* katrace test case: a kit Liberty header cut down to what the kit reader needs */
library ("case_tt_025C_1v80") {
    define(def_sim_opt,library,string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("case_inv") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    values("0.0010000000, 0.0020000000");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("-0.0020000000, -0.0160000000", "-0.0010000000, -0.0150000000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0080000000, 0.0230000000", "0.0090000000, 0.0250000000");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("case_other") {
        area : 2.0;
    }
}
