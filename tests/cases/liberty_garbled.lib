/* =============================================================================
   liberty_garbled.lib   an attribute without its colon on line 14
   ============================================================================= */

library (garbled_case) {
    /* the comment and the continued values below come first, so the
       line of the error is counted through both */
    lu_table_template (tr_2) {
        variable_1 : input_net_transition;
        index_1 ("0.1, \
                  0.2");
    }
    cell (broken) {
        area 2.5;
    }
}
