/* Written for the itwin kit reader tests. Every value is invented. The hold table has no own index. */
library ("casekit_tt") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "ff");
    default_operating_conditions : "casekit_tt";
    operating_conditions ("casekit_tt") {
        process : 1.0;
        voltage : 1.5;
        temperature : 30.0;
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 2.5;
    cell ("casecell_ff") {
        area : 12.5;
        pin ("CLK") { direction : "input"; }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.1, 0.2, 0.3");
                    index_2("0.4, 0.5, 0.6");
                    values("1.1, 1.2, 1.3", "1.4, 1.5, 1.6", "1.7, 1.8, 1.9");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    values("2.1, 2.2, 2.3", "2.4, 2.5, 2.6", "2.7, 2.8, 2.9");
                }
            }
        }
    }
}
