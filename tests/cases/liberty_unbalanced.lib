/* =============================================================================
   liberty_unbalanced.lib   a cell group that is never closed
   ============================================================================= */

library (unbalanced_case) {
    time_unit : "1ns";
    cell (open) {
        area : 2.5;
        pin (a) {
            direction : input;
        }
}
