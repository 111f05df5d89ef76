/* =============================================================================
   liberty_extra_brace.lib   one closing brace too many on line 9
   ============================================================================= */

library (extra_brace_case) {
    cell (first) {
        area : 2.5;
    }
    }
    cell (second) {
        area : 3.5;
    }
}
