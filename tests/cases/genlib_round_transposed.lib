/* Test input of tests/test_genlib.py, written here: genlib_round.lib with
   the template's variables in the other order (load first) and each table
   transposed to match, so every figure is the same. One OR2 cell whose
   GENLIB block delays at the transition 0.1 ns fall 0.0000049 ns from a
   rounding step of five decimals, 0.0900049 ns for rise (loads 1 and 2 fF,
   delays 0.1000049 and 0.1100049 ns) and 0.1800051 ns for fall (0.2000051
   and 0.2200051 ns). */
library ("genlib_round_transposed") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("g12x1") {
        area : 7.5072;
        pin ("a") {
            capacitance : 0.001;
            direction : "input";
        }
        pin ("b") {
            capacitance : 0.0012;
            direction : "input";
        }
        pin ("O") {
            direction : "output";
            function : "(a) | (b)";
            timing () {
                related_pin : "a";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1 ("0.001, 0.002");
                    index_2 ("0.1, 0.2");
                    values ("0.1000049, 0.3", "0.1100049, 0.4");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.001, 0.002");
                    index_2 ("0.1, 0.2");
                    values ("0.2000051, 0.5", "0.2200051, 0.6");
                }
            }
            timing () {
                related_pin : "b";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1 ("0.001, 0.002");
                    index_2 ("0.1, 0.2");
                    values ("0.1000049, 0.3", "0.1100049, 0.4");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.001, 0.002");
                    index_2 ("0.1, 0.2");
                    values ("0.2000051, 0.5", "0.2200051, 0.6");
                }
            }
        }
    }
}
