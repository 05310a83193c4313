library ("sky130_fd_sc_hd__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1 furlong";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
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
    voltage_map("VPWR", 1.6000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 28.777600000;
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.3000000000;
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.2000000000, 0.3000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.7000000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000, 0.2000000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000", \
                        "0.2000000000, 0.3000000000, 0.4000000000", \
                        "0.3000000000, 0.4000000000, 0.5000000000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                when : "CLK";
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 20.0000000000;
        pin ("Q") {
            direction : "output";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
