/* Written for the itwin kit reader tests. Every value is invented. The input and output thresholds are left out. */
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
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    cell ("casecell_ff") {
        area : 12.5;
        pin ("D") { direction : "input"; }
    }
}
