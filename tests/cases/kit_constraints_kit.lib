library ("kit_constraints_kit") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "typ";
    operating_conditions ("typ") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 25.000000000;
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.170, 0.262, 0.430");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.190, 0.281, 0.466");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.6, 1.5");
                    values ("0.105, 0.160, 0.241", \
                        "0.131, 0.250, 0.276", \
                        "0.192, 0.247, 0.352");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.215, 0.270, 0.351", \
                        "0.241, 0.297, 0.386", \
                        "0.302, 0.357, 0.462");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.047, -0.008, 0.051", \
                        "-0.021, 0.023, 0.072", \
                        "0.043, 0.084, 0.129");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.062, -0.019, 0.034", \
                        "-0.035, 0.0004, 0.057", \
                        "0.026, 0.068, 0.113");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.296, 0.347, 0.429", \
                        "0.321, 0.373, 0.458", \
                        "0.382, 0.431, 0.536");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.016, -0.028, -0.077", \
                        "0.068, 0.025, -0.022", \
                        "0.144, 0.103, 0.052");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.247, 0.329, 0.482");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
