/* Invented test library for lagwear.kit; every number in it is made up. */
library ("tiny_lib") {
    define(driver_model,library,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.2000000000;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.7000000000;
        process : 1.0000000000;
        temperature : 30.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("setup_template") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("pulse_template") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    power_lut_template ("power_template") {
        variable_1 : "input_transition_time";
        index_1("0.0500000000, 0.2500000000, 0.9000000000");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0200000000, 0.1000000000, 0.4000000000, 1.2000000000");
        index_2("0.0000000000, 0.2500000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666667, 0.0333333333", \
            "0.0000000000, 0.0416666667, 0.0833333333, 0.1666666667", \
            "0.0000000000, 0.1666666667, 0.3333333333, 0.6666666667", \
            "0.0000000000, 0.5000000000, 1.0000000000, 2.0000000000");
    }
    voltage_map("VPWR", 1.7000000000);
    voltage_map("VGND", 0.0000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 52.000000000;
    input_threshold_pct_rise : 48.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 30.000000000;
    nom_voltage : 1.7000000000;
    output_threshold_pct_fall : 53.000000000;
    output_threshold_pct_rise : 47.000000000;
    slew_derate_from_library : 0.9000000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 70.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;

    cell ("tiny_dff") {
        area : 19.500000000;
        ff ("IQ","IQ_N") {
            clear : "!RN";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0021000000;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_template") {
                    values("0.0031000000, 0.0032000000, 0.0034000000");
                }
                rise_power ("power_template") {
                    values("0.0041000000, 0.0043000000, 0.0046000000");
                }
            }
            max_transition : 1.2000000000;
            timing () {
                fall_constraint ("pulse_template") {
                    index_1("0.0200000000, 0.6000000000");
                    values("0.2100000000, 0.2600000000");
                }
                related_pin : "CLK";
                rise_constraint ("pulse_template") {
                    index_1("0.0200000000, 0.6000000000");
                    values("0.1900000000, 0.2400000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 12.500000000;
            }
        }
        pin ("D") {
            capacitance : 0.0017000000;
            direction : "input";
            max_transition : 1.2000000000;
            timing () {
                fall_constraint ("setup_template") {
                    index_1("0.0200000000, 0.6000000000");
                    index_2("0.0300000000, 0.7000000000");
                    values("0.1100000000, 0.1700000000", \
                        "0.0900000000, 0.1500000000");
                }
                related_pin : "CLK";
                rise_constraint ("setup_template") {
                    index_1("0.0200000000, 0.6000000000");
                    index_2("0.0300000000, 0.7000000000");
                    values("0.0800000000, 0.1300000000", \
                        "0.0600000000, 0.1200000000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 12.500000000;
            }
            timing () {
                fall_constraint ("setup_template") {
                    index_1("0.0200000000, 0.6000000000");
                    index_2("0.0300000000, 0.7000000000");
                    values("-0.0500000000, -0.0900000000", \
                        "-0.0200000000, -0.0700000000");
                }
                related_pin : "CLK";
                rise_constraint ("setup_template") {
                    index_1("0.0200000000, 0.6000000000");
                    index_2("0.0300000000, 0.7000000000");
                    values("-0.0400000000, -0.0800000000", \
                        "-0.0100000000, -0.0600000000");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 12.500000000;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("delay_template") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0200000000, 0.2500000000");
                    values("0.0100000000, 0.0110000000, 0.0130000000", \
                        "0.0120000000, 0.0140000000, 0.0150000000", \
                        "0.0160000000, 0.0170000000, 0.0190000000");
                }
                related_pin : "CLK";
                rise_power ("delay_template") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0200000000, 0.2500000000");
                    values("0.0200000000, 0.0210000000, 0.0230000000", \
                        "0.0220000000, 0.0240000000, 0.0250000000", \
                        "0.0260000000, 0.0270000000, 0.0290000000");
                }
            }
            internal_power () {
                fall_power ("delay_template") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0200000000, 0.2500000000");
                    values("0.0050000000, 0.0060000000, 0.0080000000", \
                        "0.0070000000, 0.0090000000, 0.0100000000", \
                        "0.0110000000, 0.0120000000, 0.0140000000");
                }
                related_pin : "RN";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.2500000000;
            max_transition : 1.3000000000;
            timing () {
                cell_fall ("delay_template") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0200000000, 0.2500000000");
                    values("0.3100000000, 0.3900000000, 0.9800000000", \
                        "0.3600000000, 0.4400000000, 1.0300000000", \
                        "0.4700000000, 0.5500000000, 1.1400000000");
                }
                cell_rise ("delay_template") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0200000000, 0.2500000000");
                    values("0.2700000000, 0.3500000000, 0.9100000000", \
                        "0.3200000000, 0.4000000000, 0.9600000000", \
                        "0.4300000000, 0.5100000000, 1.0700000000");
                }
                fall_transition ("delay_template") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0200000000, 0.2500000000");
                    values("0.0300000000, 0.1100000000, 0.8700000000", \
                        "0.0300000000, 0.1100000000, 0.8700000000", \
                        "0.0400000000, 0.1200000000, 0.8800000000");
                }
                related_pin : "CLK";
                rise_transition ("delay_template") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0200000000, 0.2500000000");
                    values("0.0400000000, 0.1300000000, 1.0100000000", \
                        "0.0400000000, 0.1300000000, 1.0100000000", \
                        "0.0500000000, 0.1400000000, 1.0200000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("delay_template") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0200000000, 0.2500000000");
                    values("0.2200000000, 0.3000000000, 0.8900000000", \
                        "0.2900000000, 0.3700000000, 0.9600000000", \
                        "0.4100000000, 0.4900000000, 1.0800000000");
                }
                fall_transition ("delay_template") {
                    index_1("0.0200000000, 0.3000000000, 1.2000000000");
                    index_2("0.0010000000, 0.0200000000, 0.2500000000");
                    values("0.0300000000, 0.1100000000, 0.8700000000", \
                        "0.0300000000, 0.1100000000, 0.8700000000", \
                        "0.0400000000, 0.1200000000, 0.8800000000");
                }
                related_pin : "RN";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RN") {
            capacitance : 0.0025000000;
            direction : "input";
            max_transition : 1.2000000000;
            timing () {
                related_pin : "CLK";
                rise_constraint ("setup_template") {
                    index_1("0.0200000000, 0.6000000000");
                    index_2("0.0300000000, 0.7000000000");
                    values("0.1500000000, 0.2200000000", \
                        "0.1300000000, 0.2000000000");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 12.500000000;
            }
        }
    }

    cell ("tiny_xor2") {
        area : 7.2500000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.1800000000;
            timing () {
                cell_fall ("delay_template") {
                    index_1("0.0200000000, 0.4000000000");
                    index_2("0.0010000000, 0.1800000000");
                    values("0.1200000000, 0.5100000000", \
                        "0.1900000000, 0.5800000000");
                }
                cell_rise ("delay_template") {
                    index_1("0.0200000000, 0.4000000000");
                    index_2("0.0010000000, 0.1800000000");
                    values("0.1400000000, 0.6100000000", \
                        "0.2100000000, 0.6900000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
            }
            timing () {
                cell_fall ("delay_template") {
                    index_1("0.0200000000, 0.4000000000");
                    index_2("0.0010000000, 0.1800000000");
                    values("0.1300000000, 0.5200000000", \
                        "0.2000000000, 0.5900000000");
                }
                cell_rise ("delay_template") {
                    index_1("0.0200000000, 0.4000000000");
                    index_2("0.0010000000, 0.1800000000");
                    values("0.1500000000, 0.6200000000", \
                        "0.2200000000, 0.7000000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
            }
        }
    }
}
