/* =============================================================================
   liberty_unterminated.lib   a string left open on line 7
   ============================================================================= */

library (unterminated_case) {
    time_unit : "1ns";
    voltage_unit : "1V;
    cell (first) {
        area : 2.5;
    }
}
