library ("jetlvf_typ") {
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
        area : 28.777600000;
        cell_leakage_power : 0.0231;
        leakage_power () {
            when : "!RESET_B&!CLK&!D&!Q";
            value : 0.0244;
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.017, 0.018, 0.019");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.025, 0.026, 0.027");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.161, 0.243, 0.412");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.182, 0.271, 0.455");
                }
            }
        }
        pin ("D") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.017, 0.018, 0.019");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.025, 0.026, 0.027");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.101, 0.152, 0.233", \
                        "0.124, 0.178, 0.265", \
                        "0.187, 0.239, 0.341");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.211, 0.262, 0.343", \
                        "0.234, 0.288, 0.375", \
                        "0.297, 0.349, 0.451");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.051, -0.012, 0.043", \
                        "-0.024, 0.018, 0.065", \
                        "0.037, 0.079, 0.121");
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
                    values ("0.301, 0.352, 0.433", \
                        "0.324, 0.378, 0.465", \
                        "0.387, 0.439, 0.541");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.011, -0.032, -0.083", \
                        "0.064, 0.021, -0.027", \
                        "0.139, 0.098, 0.046");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.251, 0.333, 0.489");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.3, 0.4", "0.32, 0.42");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
            }
    }
}
