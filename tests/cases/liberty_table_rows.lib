/* =============================================================================
   liberty_table_rows.lib   three rows of values for two index_1 points
   ============================================================================= */

library (table_rows_case) {
    lu_table_template (tr_load_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (buffer_case) {
        area : 2.5;
        pin (a) {
            direction : input;
            capacitance : 0.002;
        }
        pin (y) {
            direction : output;
            function : "a";
            timing () {
                related_pin : "a";
                cell_rise (tr_load_2x2) {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.10, 0.20", "0.30, 0.40", "0.50, 0.60");
                }
            }
        }
    }
}
