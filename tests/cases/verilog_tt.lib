/* =============================================================================
   verilog_tt.lib   hand-made tt Liberty for the Verilog tests
   ============================================================================= */

/* Every delay table has its arc's figure at the middle point of its indices,
   and every other entry differs from it. Pins a and b of g33x1 have two timing
   groups each, and their larger rise and larger fall sit in different groups,
   in both orders. Pin c of g13x1 has four input transitions, of which the
   lower middle one (0.2 ns) is the middle point. */

library ("obthr12_cases_tt_025C_1v80") {
    define(cell_description, cell, string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_4_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("g22x1") {
        area : 16.8912000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("a") {
            capacitance : 0.0012000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("b") {
            capacitance : 0.0013000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
        }
        pin ("O") {
            direction : "output";
            internal_node : "IQ";
            internal_power () {
                related_pin : "a";
                rise_power ("scalar") {
                    values("0.0090000000");
                }
                fall_power ("scalar") {
                    values("0.0080000000");
                }
            }
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            state_function : "IQ";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1100000000, 0.1300000000, 0.4500000000", \
                        "0.1400000000, 0.1500000000, 0.4700000000", \
                        "0.3000000000, 0.3200000000, 0.6500000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1700000000, 0.1900000000, 0.5100000000", \
                        "0.2000000000, 0.2100000000, 0.5300000000", \
                        "0.3600000000, 0.3800000000, 0.7100000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0100000000, 0.0300000000, 0.3500000000", \
                        "0.0400000000, 0.0500000000, 0.3700000000", \
                        "0.2000000000, 0.2200000000, 0.5500000000");
                }
                related_pin : "a";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0650000000, 0.0850000000, 0.4050000000", \
                        "0.0950000000, 0.1050000000, 0.4250000000", \
                        "0.2550000000, 0.2750000000, 0.6050000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1200000000, 0.1400000000, 0.4600000000", \
                        "0.1500000000, 0.1600000000, 0.4800000000", \
                        "0.3100000000, 0.3300000000, 0.6600000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1800000000, 0.2000000000, 0.5200000000", \
                        "0.2100000000, 0.2200000000, 0.5400000000", \
                        "0.3700000000, 0.3900000000, 0.7200000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0133333333, 0.0333333333, 0.3533333333", \
                        "0.0433333333, 0.0533333333, 0.3733333333", \
                        "0.2033333333, 0.2233333333, 0.5533333333");
                }
                related_pin : "b";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0700000000, 0.0900000000, 0.4100000000", \
                        "0.1000000000, 0.1100000000, 0.4300000000", \
                        "0.2600000000, 0.2800000000, 0.6100000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        statetable ("a b", "IQ") {
            table : "H H : - : H, L L : - : L, H L : - : N, L H : - : N";
        }
    }

    cell ("g33x1") {
        area : 20.6448000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("a") {
            capacitance : 0.0012000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("b") {
            capacitance : 0.0013000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("c") {
            capacitance : 0.0014000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
        }
        pin ("O") {
            direction : "output";
            internal_node : "IQ";
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            state_function : "IQ";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2000000000, 0.2200000000, 0.5400000000", \
                        "0.2300000000, 0.2400000000, 0.5600000000", \
                        "0.3900000000, 0.4100000000, 0.7400000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2900000000, 0.3100000000, 0.6300000000", \
                        "0.3200000000, 0.3300000000, 0.6500000000", \
                        "0.4800000000, 0.5000000000, 0.8300000000");
                }
                related_pin : "a";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "b&c";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2200000000, 0.2400000000, 0.5600000000", \
                        "0.2500000000, 0.2600000000, 0.5800000000", \
                        "0.4100000000, 0.4300000000, 0.7600000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2700000000, 0.2900000000, 0.6100000000", \
                        "0.3000000000, 0.3100000000, 0.6300000000", \
                        "0.4600000000, 0.4800000000, 0.8100000000");
                }
                related_pin : "a";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!b&!c";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2300000000, 0.2500000000, 0.5700000000", \
                        "0.2600000000, 0.2700000000, 0.5900000000", \
                        "0.4200000000, 0.4400000000, 0.7700000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2600000000, 0.2800000000, 0.6000000000", \
                        "0.2900000000, 0.3000000000, 0.6200000000", \
                        "0.4500000000, 0.4700000000, 0.8000000000");
                }
                related_pin : "b";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "a&c";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2100000000, 0.2300000000, 0.5500000000", \
                        "0.2400000000, 0.2500000000, 0.5700000000", \
                        "0.4000000000, 0.4200000000, 0.7500000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.3000000000, 0.3200000000, 0.6400000000", \
                        "0.3300000000, 0.3400000000, 0.6600000000", \
                        "0.4900000000, 0.5100000000, 0.8400000000");
                }
                related_pin : "b";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!a&!c";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2400000000, 0.2600000000, 0.5800000000", \
                        "0.2700000000, 0.2800000000, 0.6000000000", \
                        "0.4300000000, 0.4500000000, 0.7800000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.3100000000, 0.3300000000, 0.6500000000", \
                        "0.3400000000, 0.3500000000, 0.6700000000", \
                        "0.5000000000, 0.5200000000, 0.8500000000");
                }
                related_pin : "c";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        statetable ("a b c", "IQ") {
            table : "H H H : - : H, \
                     L L L : - : L, \
                     H H L : - : N, H L H : - : N, L H H : - : N, \
                     H L L : - : N, L H L : - : N, L L H : - : N";
        }
    }

    cell ("g12x1") {
        area : 7.5072000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("a") {
            capacitance : 0.0015000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("b") {
            capacitance : 0.0016000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("O") {
            direction : "output";
            function : "(a) | (b)";
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1400000000, 0.1600000000, 0.4800000000", \
                        "0.1700000000, 0.1800000000, 0.5000000000", \
                        "0.3300000000, 0.3500000000, 0.6800000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0800000000, 0.1000000000, 0.4200000000", \
                        "0.1100000000, 0.1200000000, 0.4400000000", \
                        "0.2700000000, 0.2900000000, 0.6200000000");
                }
                related_pin : "a";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1500000000, 0.1700000000, 0.4900000000", \
                        "0.1800000000, 0.1900000000, 0.5100000000", \
                        "0.3400000000, 0.3600000000, 0.6900000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0900000000, 0.1100000000, 0.4300000000", \
                        "0.1200000000, 0.1300000000, 0.4500000000", \
                        "0.2800000000, 0.3000000000, 0.6300000000");
                }
                related_pin : "b";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("g13x1") {
        area : 9.3840000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("a") {
            capacitance : 0.0015000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("b") {
            capacitance : 0.0016000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("c") {
            capacitance : 0.0017000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("O") {
            direction : "output";
            function : "(a) | (b) | (c)";
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1600000000, 0.1800000000, 0.5000000000", \
                        "0.1900000000, 0.2000000000, 0.5200000000", \
                        "0.3500000000, 0.3700000000, 0.7000000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1000000000, 0.1200000000, 0.4400000000", \
                        "0.1300000000, 0.1400000000, 0.4600000000", \
                        "0.2900000000, 0.3100000000, 0.6400000000");
                }
                related_pin : "a";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1700000000, 0.1900000000, 0.5100000000", \
                        "0.2000000000, 0.2100000000, 0.5300000000", \
                        "0.3600000000, 0.3800000000, 0.7100000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1100000000, 0.1300000000, 0.4500000000", \
                        "0.1400000000, 0.1500000000, 0.4700000000", \
                        "0.3000000000, 0.3200000000, 0.6500000000");
                }
                related_pin : "b";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_4_3") {
                    index_1("0.0100000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1600000000, 0.1700000000, 0.5000000000", \
                        "0.2100000000, 0.2200000000, 0.5400000000", \
                        "0.3000000000, 0.3200000000, 0.6200000000", \
                        "0.3700000000, 0.3900000000, 0.7200000000");
                }
                cell_rise ("del_1_4_3") {
                    index_1("0.0100000000, 0.2000000000, 0.5000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1000000000, 0.1100000000, 0.4400000000", \
                        "0.1500000000, 0.1600000000, 0.4800000000", \
                        "0.2400000000, 0.2600000000, 0.5600000000", \
                        "0.3100000000, 0.3300000000, 0.6600000000");
                }
                related_pin : "c";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("g23x1") {
        area : 18.7680000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("a") {
            capacitance : 0.0012000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("b") {
            capacitance : 0.0013000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("c") {
            capacitance : 0.0014000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
        }
        pin ("O") {
            direction : "output";
            internal_node : "IQ";
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            state_function : "IQ";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1600000000, 0.1800000000, 0.5000000000", \
                        "0.1900000000, 0.2000000000, 0.5200000000", \
                        "0.3500000000, 0.3700000000, 0.7000000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2100000000, 0.2300000000, 0.5500000000", \
                        "0.2400000000, 0.2500000000, 0.5700000000", \
                        "0.4000000000, 0.4200000000, 0.7500000000");
                }
                related_pin : "a";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1650000000, 0.1850000000, 0.5050000000", \
                        "0.1950000000, 0.2050000000, 0.5250000000", \
                        "0.3550000000, 0.3750000000, 0.7050000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2150000000, 0.2350000000, 0.5550000000", \
                        "0.2450000000, 0.2550000000, 0.5750000000", \
                        "0.4050000000, 0.4250000000, 0.7550000000");
                }
                related_pin : "b";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1700000000, 0.1900000000, 0.5100000000", \
                        "0.2000000000, 0.2100000000, 0.5300000000", \
                        "0.3600000000, 0.3800000000, 0.7100000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2200000000, 0.2400000000, 0.5600000000", \
                        "0.2500000000, 0.2600000000, 0.5800000000", \
                        "0.4100000000, 0.4300000000, 0.7600000000");
                }
                related_pin : "c";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        statetable ("a b c", "IQ") {
            table : "H H - : - : H, H - H : - : H, - H H : - : H, L L L : - : L, \
                     H L L : - : N, L H L : - : N, L L H : - : N";
        }
    }

    cell ("g24w2x1") {
        area : 24.3984000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("a") {
            capacitance : 0.0020000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("b") {
            capacitance : 0.0012000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("c") {
            capacitance : 0.0013000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("d") {
            capacitance : 0.0014000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
        }
        pin ("O") {
            direction : "output";
            internal_node : "IQ";
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            state_function : "IQ";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1900000000, 0.2100000000, 0.5300000000", \
                        "0.2200000000, 0.2300000000, 0.5500000000", \
                        "0.3800000000, 0.4000000000, 0.7300000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2300000000, 0.2500000000, 0.5700000000", \
                        "0.2600000000, 0.2700000000, 0.5900000000", \
                        "0.4200000000, 0.4400000000, 0.7700000000");
                }
                related_pin : "a";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.1950000000, 0.2150000000, 0.5350000000", \
                        "0.2250000000, 0.2350000000, 0.5550000000", \
                        "0.3850000000, 0.4050000000, 0.7350000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2350000000, 0.2550000000, 0.5750000000", \
                        "0.2650000000, 0.2750000000, 0.5950000000", \
                        "0.4250000000, 0.4450000000, 0.7750000000");
                }
                related_pin : "b";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2000000000, 0.2200000000, 0.5400000000", \
                        "0.2300000000, 0.2400000000, 0.5600000000", \
                        "0.3900000000, 0.4100000000, 0.7400000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2400000000, 0.2600000000, 0.5800000000", \
                        "0.2700000000, 0.2800000000, 0.6000000000", \
                        "0.4300000000, 0.4500000000, 0.7800000000");
                }
                related_pin : "c";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2050000000, 0.2250000000, 0.5450000000", \
                        "0.2350000000, 0.2450000000, 0.5650000000", \
                        "0.3950000000, 0.4150000000, 0.7450000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.2450000000, 0.2650000000, 0.5850000000", \
                        "0.2750000000, 0.2850000000, 0.6050000000", \
                        "0.4350000000, 0.4550000000, 0.7850000000");
                }
                related_pin : "d";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        statetable ("a b c d", "IQ") {
            table : "H - - - : - : H, - H H - : - : H, - H - H : - : H, - - H H : - : H, \
                     L L L L : - : L, L H L L : - : N, L L H L : - : N, L L L H : - : N";
        }
    }

    cell ("invx1") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("a") {
            capacitance : 0.0018000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("O") {
            direction : "output";
            function : "!a";
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0000000000, 0.0200000000, 0.3400000000", \
                        "0.0300000000, 0.0400000000, 0.3600000000", \
                        "0.1900000000, 0.2100000000, 0.5400000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0200000000, 0.0400000000, 0.3600000000", \
                        "0.0500000000, 0.0600000000, 0.3800000000", \
                        "0.2100000000, 0.2300000000, 0.5600000000");
                }
                related_pin : "a";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("bufx2") {
        area : 5.6304000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("a") {
            capacitance : 0.0017000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("O") {
            direction : "output";
            function : "a";
            max_capacitance : 0.1000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0550000000, 0.0750000000, 0.3950000000", \
                        "0.0850000000, 0.0950000000, 0.4150000000", \
                        "0.2450000000, 0.2650000000, 0.5950000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.1000000000");
                    values("0.0500000000, 0.0700000000, 0.3900000000", \
                        "0.0800000000, 0.0900000000, 0.4100000000", \
                        "0.2400000000, 0.2600000000, 0.5900000000");
                }
                related_pin : "a";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("tap") {
        area : 1.8768000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }

    cell ("fill1") {
        area : 1.8768000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }

    cell ("fill2") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
