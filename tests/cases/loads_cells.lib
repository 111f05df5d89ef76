/* =============================================================================
   loads_cells.lib   Liberty case in fF for the load-axis tests
   ============================================================================= */

library (loads_cells) {
    time_unit : "1ns";
    capacitive_load_unit (1, ff);

    /* load as the second variable, the form of the project's Liberty */
    lu_table_template (delay_2x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.5, 10, 100");
    }

    /* load as the first variable */
    lu_table_template (load_first_3x2) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("2, 20, 80");
        index_2 ("0.01, 1.5");
    }

    /* no load at all */
    lu_table_template (slew_2) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 1.5");
    }

    /* axis 0.5 to 100 fF */
    cell (g22x1) {
        pin (a) { direction : input; capacitance : 0.2; }
        pin (b) { direction : input; capacitance : 0.25; }
        pin (O) {
            direction : output;
            timing () {
                related_pin : "a";
                cell_rise (delay_2x3) { values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4"); }
                cell_fall (delay_2x3) { values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4"); }
            }
            timing () {
                related_pin : "b";
                cell_rise (delay_2x3) { values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4"); }
                cell_fall (delay_2x3) { values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4"); }
            }
        }
    }

    /* Axis 1 to 50 fF, the range that both tables cover: the delay table
       starts at 1 fF and the transition table ends at 60 fF. */
    cell (g12x1) {
        pin (a) { direction : input; capacitance : 0.3; }
        pin (b) { direction : input; capacitance : 0.35; }
        pin (O) {
            direction : output;
            timing () {
                related_pin : "a";
                cell_rise (delay_2x3) {
                    index_2 ("1, 10, 50");
                    values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4");
                }
                rise_transition (delay_2x3) {
                    index_2 ("0.5, 10, 60");
                    values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4");
                }
            }
        }
    }

    /* axis 2 to 80 fF, from the first index */
    cell (g33x1) {
        pin (a) { direction : input; capacitance : 0.4; }
        pin (b) { direction : input; capacitance : 0.45; }
        pin (c) { direction : input; capacitance : 0.5; }
        pin (O) {
            direction : output;
            timing () {
                related_pin : "a";
                cell_rise (load_first_3x2) { values ("0.1, 0.2", "0.2, 0.3", "0.3, 0.4"); }
            }
        }
    }

    /* no table over the load */
    cell (g13x1) {
        pin (a) { direction : input; capacitance : 0.3; }
        pin (O) {
            direction : output;
            timing () {
                related_pin : "a";
                cell_rise (slew_2) { values ("0.1, 0.2"); }
            }
        }
    }
}
