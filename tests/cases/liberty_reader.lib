/* =============================================================================
   liberty_reader.lib   hand-made Liberty for the reader tests
   ============================================================================= */

library (reader_case) {
    define (cell_description, cell, string);
    define(table_note,timing,string) ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, pf);
    nom_voltage : 1.80;

    /* a comment that runs
       over two lines */
    lu_table_template (tr_load_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.5");
        index_2 ("0.001, \
                  0.01");
    }
    lu_table_template (tr_3) {
        variable_1 : input_net_transition;
        index_1 ("0.1, 0.2, 0.3");
    }

    cell (nand_case) {
        cell_description : "two pins in one group";
        area : 2.5; /* comment after a statement */
        pin (a, b) {
            direction : input;
            capacitance : 0.002;
        }
        pin (y) {
            direction : output;
            function : "!(a&b)";
            timing () {
                related_pin : "a b";
                timing_sense : negative_unate;
                table_note : "indices from the template";
                cell_rise (tr_load_2x2) {
                    values ("0.10, 0.20", \
                            "0.30, 0.40");
                }
                cell_fall (tr_load_2x2) {
                    index_1 ("0.06, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.11, 0.21", "0.31, 0.41");
                }
                rise_transition (tr_3) {
                    values ("0.01, 0.02, 0.03");
                }
                fall_transition (scalar) {
                    values ("0.05");
                }
            }
        }
    }

    cell ("latch_case") {
        area : 4;
        statetable ("d e", "IQ") {
            table : "H H : - : H, \
                     L L : - : L";
        }
        pin ("q") {
            direction : "output";
            state_function : "IQ";
            internal_node : "IQ";
        }
    }

    cell (template_case) {
        pin (y) {
            direction : output;
            timing () {
                related_pin : "a";
                cell_rise (no_such_template) {
                    values ("0.1");
                }
            }
        }
    }
}
