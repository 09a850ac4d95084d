/* Written for the itwin study report tests. Every value is invented. */
library ("casekit_study") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
    lu_table_template ("vio_3_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("vio_2_3_swapped") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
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
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pin ("CLK") { direction : "input"; clock : "true"; capacitance : 0.002; }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("vio_3_2") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 1.5");
                    values("0.100, 0.200", "0.080, 0.125", "0.040, 0.090");
                }
                fall_constraint ("vio_3_2") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 1.5");
                    values("0.150, 0.300", "0.120, 0.250", "0.060, 0.200");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_3_swapped") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.030, 0.010, 0.070", "-0.100, -0.060, -0.020");
                }
                fall_constraint ("vio_3_2") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 1.5");
                    values("-0.020, -0.090", "0.020, -0.050", "0.080, -0.010");
                }
            }
        }
        pin ("RESET_B") { direction : "input"; capacitance : 0.003; }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.002");
                    values("0.300, 0.320", "0.340, 0.360");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.002");
                    values("0.280, 0.300", "0.320, 0.340");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.002");
                    values("0.020, 0.030", "0.025, 0.035");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.002");
                    values("0.018, 0.028", "0.022, 0.032");
                }
            }
        }
    }
}
