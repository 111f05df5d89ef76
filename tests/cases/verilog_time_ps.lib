/* =============================================================================
   verilog_time_ps.lib   complete g12x1 with time in picoseconds
   ============================================================================= */

library ("obthr12_time_ps_case") {
    time_unit : "1ps";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("g12x1") {
        area : 7.5072000000;
        pin ("a") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("b") {
            capacitance : 0.0016000000;
            direction : "input";
        }
        pin ("O") {
            direction : "output";
            function : "(a) | (b)";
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
}
