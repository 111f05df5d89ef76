# ==============================================================================
# cells.tcl   function table of every obthr12 cell
# ==============================================================================

namespace eval cells {

    # ==========================================================================
    # Cell table
    # ==========================================================================

    # Weights are pin and weight pairs. A dash marks a field that the cell's
    # kind does not use, or a cell with no kit peer.
    variable table {
        # cell    kind       threshold  weights            hysteresis  inputs     outputs  peer                            drive
        g22x1     threshold  2          {a 1 b 1}          yes         {a b}      O        -                               1
        g33x1     threshold  3          {a 1 b 1 c 1}      yes         {a b c}    O        -                               1
        g12x1     threshold  1          {a 1 b 1}          no          {a b}      O        sky130_fd_sc_hd__or2_1          1
        g13x1     threshold  1          {a 1 b 1 c 1}      no          {a b c}    O        sky130_fd_sc_hd__or3_1          1
        g22x2     threshold  2          {a 1 b 1}          yes         {a b}      O        -                               2
        g23x1     threshold  2          {a 1 b 1 c 1}      yes         {a b c}    O        -                               1
        g24w2x1   threshold  2          {a 2 b 1 c 1 d 1}  yes         {a b c d}  O        -                               1
        invx1     inverter   -          -                  no          a          O        sky130_fd_sc_hd__inv_1          1
        bufx2     buffer     -          -                  no          a          O        sky130_fd_sc_hd__buf_2          2
        tiehl     tie        -          -                  no          -          {HI LO}  sky130_fd_sc_hd__conb_1         -
        tap       tap        -          -                  no          -          -        sky130_fd_sc_hd__tapvpwrvgnd_1  -
        fill1     fill       -          -                  no          -          -        sky130_fd_sc_hd__fill_1         -
        fill2     fill       -          -                  no          -          -        sky130_fd_sc_hd__fill_2         -
    }

    variable fields {cell kind threshold weights hysteresis inputs outputs peer drive}
    variable kinds  {threshold inverter buffer tie tap fill}

    variable order {}
    variable data  {}
}

# ==============================================================================
# Table check
# ==============================================================================

proc cells::positive_integer {value} {
    return [regexp {^[1-9][0-9]*$} $value]
}

proc cells::absent {value} {
    expr {$value eq "-"}
}

proc cells::fail {cell message} {
    if {$cell eq ""} {
        error "cell table: $message"
    }
    error "cell table: $cell: $message"
}

# Pin columns
proc cells::check_pins {cell kind inputs outputs} {
    set pins [concat $inputs $outputs]
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        fail $cell "pin names repeat in: $pins"
    }

    switch -- $kind {
        threshold {
            if {[llength $inputs] < 1 || [llength $outputs] != 1} {
                fail $cell "a threshold gate needs at least one input and exactly one output"
            }
        }
        inverter - buffer {
            if {[llength $inputs] != 1 || [llength $outputs] != 1} {
                fail $cell "an $kind needs exactly one input and one output"
            }
        }
        tie {
            if {[llength $inputs] != 0 || [llength $outputs] < 1} {
                fail $cell "a tie needs outputs and no inputs"
            }
            foreach pin $outputs {
                if {$pin ni {HI LO}} {
                    fail $cell "tie output $pin is neither HI nor LO"
                }
            }
        }
        tap - fill {
            if {[llength $pins] != 0} {
                fail $cell "a $kind cell has no signal pins"
            }
        }
    }
}

# Threshold and weights
proc cells::check_threshold {cell threshold weights inputs} {
    if {![positive_integer $threshold]} {
        fail $cell "threshold '$threshold' is not a positive integer"
    }
    if {[catch {dict size $weights}] || [llength $weights] % 2 != 0} {
        fail $cell "weights '$weights' are not pin and weight pairs"
    }
    set pins [dict keys $weights]
    if {[llength $pins] * 2 != [llength $weights]} {
        fail $cell "a pin is weighted twice in: $weights"
    }

    foreach pin $pins {
        if {$pin ni $inputs} {
            fail $cell "weight given for unknown pin $pin"
        }
    }
    set sum 0
    foreach pin $inputs {
        if {![dict exists $weights $pin]} {
            fail $cell "input $pin has no weight"
        }
        set weight [dict get $weights $pin]
        if {![positive_integer $weight]} {
            fail $cell "weight '$weight' of input $pin is not a positive integer"
        }
        incr sum $weight
    }

    if {$threshold > $sum} {
        fail $cell "threshold $threshold is above the weight sum $sum"
    }
}

# Parse and check a whole table, returning its cell order and records
proc cells::validate {text} {
    variable fields
    variable kinds

    set order {}
    set data  {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != [llength $fields]} {
            fail "" "expected [llength $fields] fields ($fields) in: $line"
        }
        lassign $line cell kind threshold weights hysteresis inputs outputs peer drive

        if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
            fail "" "bad cell name '$cell' in: $line"
        }
        if {$cell in $order} {
            fail $cell "duplicate cell"
        }
        if {$kind ni $kinds} {
            fail $cell "unknown kind '$kind', expected one of: $kinds"
        }
        if {$hysteresis ni {yes no}} {
            fail $cell "hysteresis '$hysteresis' is neither yes nor no"
        }
        foreach name {inputs outputs} {
            if {[absent [set $name]]} {
                set $name {}
            }
        }
        check_pins $cell $kind $inputs $outputs

        if {$kind eq "threshold"} {
            check_threshold $cell $threshold $weights $inputs
        } else {
            if {![absent $threshold] || ![absent $weights]} {
                fail $cell "a $kind cell takes no threshold or weights"
            }
            if {$hysteresis eq "yes"} {
                fail $cell "only a threshold gate can have hysteresis"
            }
            set threshold ""
            set weights   {}
        }

        if {[absent $drive]} {
            set drive ""
        } elseif {![positive_integer $drive]} {
            fail $cell "drive '$drive' is not a positive integer"
        }
        if {[absent $peer]} {
            set peer ""
        }

        lappend order $cell
        dict set data $cell [dict create \
            kind       $kind \
            threshold  $threshold \
            weights    $weights \
            hysteresis [expr {$hysteresis eq "yes"}] \
            inputs     $inputs \
            outputs    $outputs \
            peer       $peer \
            drive      $drive]
    }

    if {[llength $order] == 0} {
        fail "" "no cells"
    }
    return [list $order $data]
}

# Check a table and make it the one the queries read
proc cells::read_table {text} {
    variable order
    variable data
    lassign [validate $text] order data
    return
}

# ==============================================================================
# Queries
# ==============================================================================

proc cells::record {cell} {
    variable data
    if {![dict exists $data $cell]} {
        error "unknown cell '$cell'"
    }
    return [dict get $data $cell]
}

proc cells::names {} {
    variable order
    return $order
}

proc cells::of_kind {args} {
    set result {}
    foreach cell [names] {
        if {[kind $cell] in $args} {
            lappend result $cell
        }
    }
    return $result
}

# Cells that compute an output from inputs
proc cells::logic_cells {} {
    of_kind threshold inverter buffer
}

# Cells with a Liberty view: the logic cells and the tie
proc cells::liberty_cells {} {
    of_kind threshold inverter buffer tie
}

proc cells::hysteresis_cells {} {
    set result {}
    foreach cell [names] {
        if {[hysteresis $cell]} {
            lappend result $cell
        }
    }
    return $result
}

proc cells::kind {cell} {
    dict get [record $cell] kind
}

proc cells::inputs {cell} {
    dict get [record $cell] inputs
}

proc cells::outputs {cell} {
    dict get [record $cell] outputs
}

proc cells::supplies {cell} {
    record $cell
    if {[kind $cell] eq "tap"} {
        return {VGND VPWR}
    }
    return {VPWR VGND VPB VNB}
}

proc cells::hysteresis {cell} {
    dict get [record $cell] hysteresis
}

proc cells::threshold {cell} {
    if {[kind $cell] ne "threshold"} {
        error "$cell is not a threshold gate, so it has no threshold"
    }
    dict get [record $cell] threshold
}

proc cells::weights {cell} {
    if {[kind $cell] ne "threshold"} {
        error "$cell is not a threshold gate, so it has no weights"
    }
    dict get [record $cell] weights
}

proc cells::weight {cell pin} {
    set weights [weights $cell]
    if {![dict exists $weights $pin]} {
        error "$cell has no input '$pin'"
    }
    dict get $weights $pin
}

# Empty for a cell with no kit peer
proc cells::peer {cell} {
    dict get [record $cell] peer
}

# Empty for a cell with no output stage
proc cells::drive {cell} {
    dict get [record $cell] drive
}

# ==============================================================================
# Logic functions
# ==============================================================================

proc cells::combinations {items size} {
    if {$size == 0} {
        return [list {}]
    }
    set result {}
    set last [expr {[llength $items] - $size}]
    for {set i 0} {$i <= $last} {incr i} {
        set head [lindex $items $i]
        foreach tail [combinations [lrange $items $i+1 end] [expr {$size - 1}]] {
            lappend result [linsert $tail 0 $head]
        }
    }
    return $result
}

proc cells::pin_sum {cell pins} {
    set sum 0
    foreach pin $pins {
        incr sum [weight $cell $pin]
    }
    return $sum
}

proc cells::subset {part whole} {
    foreach item $part {
        if {$item ni $whole} {
            return 0
        }
    }
    return 1
}

# Smallest input sets meeting a test, by size and then input order
proc cells::minimal_sets {cell test} {
    set inputs [inputs $cell]
    set result {}
    for {set size 1} {$size <= [llength $inputs]} {incr size} {
        foreach pins [combinations $inputs $size] {
            if {![{*}$test $cell $pins]} {
                continue
            }
            set covered 0
            foreach found $result {
                if {[subset $found $pins]} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                lappend result $pins
            }
        }
    }
    return $result
}

proc cells::sets_output {cell pins} {
    expr {[pin_sum $cell $pins] >= [threshold $cell]}
}

# Without hysteresis the output falls as soon as the pins left high cannot
# reach the threshold, with hysteresis only once every input is low.
proc cells::resets_output {cell pins} {
    if {[hysteresis $cell]} {
        return [expr {[llength $pins] == [llength [inputs $cell]]}]
    }
    set rest [pin_sum $cell [inputs $cell]]
    expr {$rest - [pin_sum $cell $pins] < [threshold $cell]}
}

proc cells::sum_of_products {terms {negate 0}} {
    set products {}
    foreach term $terms {
        set literals {}
        foreach pin $term {
            lappend literals [expr {$negate ? "!$pin" : $pin}]
        }
        lappend products [join $literals *]
    }
    join $products +
}

proc cells::set_function {cell} {
    switch -- [kind $cell] {
        threshold {
            return [sum_of_products [minimal_sets $cell cells::sets_output]]
        }
        inverter {
            return "![inputs $cell]"
        }
        buffer {
            return [inputs $cell]
        }
        default {
            error "$cell has no inputs, so it has no set function"
        }
    }
}

proc cells::reset_function {cell} {
    switch -- [kind $cell] {
        threshold {
            return [sum_of_products [minimal_sets $cell cells::resets_output] 1]
        }
        inverter {
            return [inputs $cell]
        }
        buffer {
            return "![inputs $cell]"
        }
        default {
            error "$cell has no inputs, so it has no reset function"
        }
    }
}

# Output function of a cell that holds no state
proc cells::function {cell {pin ""}} {
    set outputs [outputs $cell]
    if {[llength $outputs] == 0} {
        error "$cell has no outputs"
    }
    if {$pin eq ""} {
        if {[llength $outputs] != 1} {
            error "$cell has outputs '$outputs', name one"
        }
        set pin $outputs
    } elseif {$pin ni $outputs} {
        error "$cell has no output '$pin'"
    }
    if {[hysteresis $cell]} {
        error "$cell holds state, so its output is given by set_function and reset_function"
    }

    switch -- [kind $cell] {
        threshold - inverter - buffer {
            return [set_function $cell]
        }
        tie {
            return [expr {$pin eq "HI" ? 1 : 0}]
        }
    }
}

# ==============================================================================
# Truth tables and hold states
# ==============================================================================

# Input vectors are bit strings in input order, first input leftmost.
proc cells::vectors {cell} {
    set count [llength [inputs $cell]]
    if {$count == 0} {
        return [list ""]
    }
    set result {}
    for {set value 0} {$value < (1 << $count)} {incr value} {
        lappend result [format %0${count}b $value]
    }
    return $result
}

# Ports of the .SUBCKT line of CELL in a schematic's text, in their order;
# empty when the text has no such line
proc cells::subckt_ports {text cell} {
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    return {}
}

proc cells::check_vector {cell vector} {
    set count [llength [inputs $cell]]
    if {![regexp {^[01]*$} $vector] || [string length $vector] != $count} {
        error "$cell: vector '$vector' is not $count bits of 0 and 1"
    }
}

proc cells::high_pins {cell vector} {
    check_vector $cell $vector
    set pins {}
    foreach pin [inputs $cell] bit [split $vector ""] {
        if {$bit} {
            lappend pins $pin
        }
    }
    return $pins
}

proc cells::weighted_sum {cell vector} {
    pin_sum $cell [high_pins $cell $vector]
}

# Output for one vector: 0, 1 or hold, one value per output
proc cells::evaluate {cell vector} {
    set high [high_pins $cell $vector]
    switch -- [kind $cell] {
        threshold {
            set sum [pin_sum $cell $high]
            if {$sum >= [threshold $cell]} {
                return 1
            }
            if {$sum == 0 || ![hysteresis $cell]} {
                return 0
            }
            return hold
        }
        inverter {
            return [expr {[llength $high] == 0}]
        }
        buffer {
            return [llength $high]
        }
        tie {
            return [lmap pin [outputs $cell] {expr {$pin eq "HI"}}]
        }
        default {
            error "$cell has no outputs"
        }
    }
}

# Vector and output pairs in binary counting order, empty for a cell
# with no outputs
proc cells::truth_table {cell} {
    if {[llength [outputs $cell]] == 0} {
        return {}
    }
    set result {}
    foreach vector [vectors $cell] {
        lappend result $vector [evaluate $cell $vector]
    }
    return $result
}

proc cells::is_hold_state {cell vector} {
    check_vector $cell $vector
    if {![hysteresis $cell]} {
        return 0
    }
    set sum [weighted_sum $cell $vector]
    expr {$sum >= 1 && $sum < [threshold $cell]}
}

proc cells::hold_states {cell} {
    set result {}
    foreach vector [vectors $cell] {
        if {[is_hold_state $cell $vector]} {
            lappend result $vector
        }
    }
    return $result
}

# Refuse a vector that sets or resets the gate where a hold state is wanted
proc cells::require_hold_state {cell vector} {
    check_vector $cell $vector
    if {![hysteresis $cell]} {
        error "$cell has no hysteresis, so no vector holds its output"
    }
    set sum [weighted_sum $cell $vector]
    if {$sum >= [threshold $cell]} {
        error "$cell: vector $vector sets O (weighted sum $sum, threshold [threshold $cell]), so it is no hold state"
    }
    if {$sum == 0} {
        error "$cell: vector $vector resets O, so it is no hold state"
    }
    return $vector
}

cells::read_table $cells::table

# ==============================================================================
# Arcs, quiet edges and leakage states
# ==============================================================================

# Output after a vector is applied with the output at prior
proc cells::next_output {cell vector prior} {
    set value [evaluate $cell $vector]
    if {$value eq "hold"} {
        return $prior
    }
    return $value
}

proc cells::with_pin {cell vector pin bit} {
    set index [lsearch -exact [inputs $cell] $pin]
    if {$index < 0} {
        error "$cell has no input '$pin'"
    }
    string replace $vector $index $index $bit
}

# Every edge of every input from every reachable state, in input, edge and
# counting order. A hold state is reachable with either output, any other
# vector only with its own.
proc cells::input_edges {cell} {
    if {[kind $cell] ni {threshold inverter buffer}} {
        return {}
    }
    set result {}
    foreach pin [inputs $cell] {
        set index [lsearch -exact [inputs $cell] $pin]
        foreach edge {rise fall} {
            set before_bit [expr {$edge eq "rise" ? 0 : 1}]
            foreach vector [vectors $cell] {
                if {[string index $vector $index] != $before_bit} {
                    continue
                }
                set after_vector [with_pin $cell $vector $pin [expr {1 - $before_bit}]]
                set priors [expr {[evaluate $cell $vector] eq "hold" ? {0 1} : [next_output $cell $vector 0]}]
                foreach before $priors {
                    lappend result [dict create \
                        pin           $pin \
                        edge          $edge \
                        side          [side_pins $cell $vector $pin] \
                        before        $before \
                        after         [next_output $cell $after_vector $before] \
                        vector_before $vector \
                        vector_after  $after_vector]
                }
            }
        }
    }
    return $result
}

# One record per input edge that moves the output, for every side state in
# which that input arrives last. The prior output is the one the hold state
# keeps, so a hysteresis cell's arc starts from the opposite rail.
proc cells::arcs {cell} {
    set result {}
    foreach record [input_edges $cell] {
        set after [dict get $record after]
        if {$after != [dict get $record before]} {
            dict set record output_edge [expr {$after ? "rise" : "fall"}]
            lappend result [dict remove $record after]
        }
    }
    return $result
}

# Side inputs of a vector as pin and bit pairs, the moving pin left out
proc cells::side_pins {cell vector pin} {
    set result {}
    foreach name [inputs $cell] bit [split $vector ""] {
        if {$name ne $pin} {
            lappend result $name $bit
        }
    }
    return $result
}

# One input edge per pin and direction that leaves the output still, the
# first in counting order with the output low before, else high.
proc cells::quiet_edges {cell} {
    set chosen {}
    foreach before {0 1} {
        foreach record [input_edges $cell] {
            set key "[dict get $record pin] [dict get $record edge]"
            if {[dict get $record before] == $before && [dict get $record after] == $before
                    && ![dict exists $chosen $key]} {
                dict set chosen $key [dict remove $record after]
            }
        }
    }
    set result {}
    foreach pin [inputs $cell] {
        foreach edge {rise fall} {
            if {[dict exists $chosen "$pin $edge"]} {
                lappend result [dict get $chosen "$pin $edge"]
            }
        }
    }
    return $result
}

# Vector and output pairs of every static state, both outputs of a hold
# state included
proc cells::leakage_states {cell} {
    if {[kind $cell] eq "tie"} {
        return [list [list "" [evaluate $cell ""]]]
    }
    if {[kind $cell] ni {threshold inverter buffer}} {
        return {}
    }
    set result {}
    foreach vector [vectors $cell] {
        set value [evaluate $cell $vector]
        if {$value eq "hold"} {
            lappend result [list $vector 0] [list $vector 1]
        } else {
            lappend result [list $vector $value]
        }
    }
    return $result
}
