# ==============================================================================
# check_genlib.tcl   the GENLIB against the Liberty and the LEF
# ==============================================================================
#
# usage: tclsh tcl/views/check_genlib.tcl GENLIB LIBERTY LEFDIR
#
# Reads the GENLIB written by tcl/views/genlib.tcl and judges it from the
# Liberty tables and LEF abstracts alone, so that a fault of the writer
# shows here. Each gate must have:
#   - the function of its Liberty cell: the output's function, or for a
#     cell with a statetable the set function (the input codes whose next
#     state is H from either state), compared over the whole truth table;
#   - for each input, the phase that the function's unateness gives;
#   - the area of its LEF SIZE;
#   - for each input, the Liberty pin capacitance as input load, the largest
#     load of the delay tables as maximum load, and the block and fanout
#     delays of cell_rise and cell_fall at the reference transition that the
#     header states, extrapolated to zero load through the two smallest
#     loads.
# A figure matches when it is the exact figure rounded to the digits the
# file prints, so a change of one unit in the last digit fails. Every
# Liberty cell with inputs and a logic output must have a gate. Each
# difference is printed with its cell, pin and figure, and the check fails
# on any; a file, line or table it cannot read fails too.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]

namespace eval check {
    variable differences {}
    variable phases {INV NONINV UNKNOWN}
}

proc check::fatal {message} {
    return -code error -errorcode {CHECK_GENLIB} $message
}

proc check::differ {cell pin figure genlib expected} {
    variable differences
    set where [expr {$pin eq "" ? $cell : "$cell pin $pin"}]
    lappend differences "$where: $figure $genlib in the GENLIB, $expected expected"
}

proc check::is_number {text} {
    string is double -strict $text
}

# ==============================================================================
# GENLIB file
# ==============================================================================

# Gates in file order, each a dict: name, area, output, expression, line,
# pins (a list of dicts: name, phase, figures, line); and the reference
# transition of the header as printed
proc check::read_genlib {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fatal "$path: no such readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set gates {}
    set reference ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        if {[regexp {^\s*$} $line]} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[regexp {^# Reference input transition: (\S+) ns$} $line -> value]} {
                if {$reference ne "" || ![is_number $value]} {
                    fatal "$where: a second or garbled reference transition"
                }
                set reference $value
            }
            continue
        }
        if {[regexp {^GATE\s+(\S+)\s+(\S+)\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^;=]+);\s*$} \
                 $line -> name area output expression]} {
            if {![is_number $area]} {
                fatal "$where: area '$area' is not a number"
            }
            foreach gate $gates {
                if {[dict get $gate name] eq $name} {
                    fatal "$where: gate $name is given twice"
                }
            }
            lappend gates [dict create name $name area $area output $output \
                               expression $expression line $where pins {}]
            continue
        }
        if {[regexp {^PIN\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 9} {
                fatal "$where: a PIN line has 9 fields, this has [llength $fields]"
            }
            lassign $fields - name phase
            variable phases
            if {$phase ni $phases} {
                fatal "$where: phase '$phase' is not one of $phases"
            }
            set figures [lrange $fields 3 end]
            foreach figure $figures {
                if {![is_number $figure]} {
                    fatal "$where: '$figure' is not a number"
                }
            }
            if {[llength $gates] == 0} {
                fatal "$where: PIN before any GATE"
            }
            set gate [lindex $gates end]
            foreach pin [dict get $gate pins] {
                if {[dict get $pin name] eq $name} {
                    fatal "$where: pin $name of [dict get $gate name] is given twice"
                }
            }
            dict lappend gate pins [dict create name $name phase $phase figures $figures line $where]
            lset gates end $gate
            continue
        }
        fatal "$where: unparsed line: $line"
    }
    if {[llength $gates] == 0} {
        fatal "$path: no GATE line"
    }
    if {$reference eq ""} {
        fatal "$path: the header states no reference input transition"
    }
    list $gates $reference
}

# ==============================================================================
# Boolean expressions
# ==============================================================================

# Operators of the two syntaxes: GENLIB (SIS) and Liberty
proc check::syntax {kind} {
    switch -- $kind {
        genlib  { dict create or {+} and {*} xor {} constants {CONST0 0 CONST1 1} }
        liberty { dict create or {| +} and {& *} xor {^} constants {0 0 1 1} }
    }
}

# A parse tree of the expression over the pins: {pin NAME}, {const BIT},
# {not TREE}, {and A B}, {or A B}, {xor A B}
proc check::parse_expression {text kind pins} {
    variable parse_tokens
    variable parse_index
    variable parse_syntax
    variable parse_pins
    variable parse_text
    set parse_tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|\S} $text]
    set parse_index 0
    set parse_syntax [syntax $kind]
    set parse_pins $pins
    set parse_text $text
    set tree [parse_or]
    if {$parse_index < [llength $parse_tokens]} {
        fatal "expression '$text': unexpected '[lindex $parse_tokens $parse_index]'"
    }
    return $tree
}

proc check::parse_peek {} {
    variable parse_tokens
    variable parse_index
    lindex $parse_tokens $parse_index
}

proc check::parse_or {} {
    variable parse_index
    variable parse_syntax
    set tree [parse_and]
    while 1 {
        set token [parse_peek]
        if {$token ne "" && $token in [dict get $parse_syntax or]} {
            incr parse_index
            set tree [list or $tree [parse_and]]
        } elseif {$token ne "" && $token in [dict get $parse_syntax xor]} {
            incr parse_index
            set tree [list xor $tree [parse_and]]
        } else {
            return $tree
        }
    }
}

proc check::parse_and {} {
    variable parse_index
    variable parse_syntax
    set tree [parse_unary]
    while {[parse_peek] ne "" && [parse_peek] in [dict get $parse_syntax and]} {
        incr parse_index
        set tree [list and $tree [parse_unary]]
    }
    return $tree
}

proc check::parse_unary {} {
    variable parse_index
    variable parse_tokens
    variable parse_syntax
    variable parse_pins
    variable parse_text
    set token [parse_peek]
    incr parse_index
    if {$token eq "!"} {
        set tree [list not [parse_unary]]
    } elseif {$token eq "("} {
        set tree [parse_or]
        if {[parse_peek] ne ")"} {
            fatal "expression '$parse_text': '(' is not closed"
        }
        incr parse_index
    } elseif {[dict exists $parse_syntax constants $token]} {
        set tree [list const [dict get $parse_syntax constants $token]]
    } elseif {$token in $parse_pins} {
        set tree [list pin $token]
    } elseif {$token eq ""} {
        fatal "expression '$parse_text' ends where an operand was expected"
    } else {
        fatal "expression '$parse_text': '$token' is neither an input pin ([join $parse_pins {, }]) nor an operand"
    }
    while {[parse_peek] eq "'"} {
        incr parse_index
        set tree [list not $tree]
    }
    return $tree
}

proc check::evaluate {tree values} {
    lassign $tree operator first second
    switch -- $operator {
        pin   { dict get $values $first }
        const { return $first }
        not   { expr {![evaluate $first $values]} }
        and   { expr {[evaluate $first $values] && [evaluate $second $values]} }
        or    { expr {[evaluate $first $values] || [evaluate $second $values]} }
        xor   { expr {[evaluate $first $values] != [evaluate $second $values]} }
    }
}

# Every input code as a dict from pin to bit, first pin most significant
proc check::codes {pins} {
    set result {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        foreach pin $pins position [lreverse [lsearch -all $pins *]] {
            dict set values $pin [expr {($code >> $position) & 1}]
        }
        lappend result $values
    }
    return $result
}

# ==============================================================================
# Liberty functions
# ==============================================================================

# The set function of a statetable as a list of output bits over the codes
# of the input pins: 1 where the next state is H from both present states
proc check::statetable_bits {cell group pins} {
    lassign [dict get $group names] inputs internal
    set inputs [split [string trim $inputs]]
    set where "$cell statetable"
    if {[lsort $inputs] ne [lsort $pins]} {
        fatal "$where: inputs '$inputs' are not the cell's input pins '$pins'"
    }
    if {[llength [split [string trim $internal]]] != 1} {
        fatal "$where: expected one internal node, found '$internal'"
    }
    set rows {}
    foreach row [split [liberty::attribute $group table] ,] {
        set parts [split $row :]
        if {[llength $parts] != 3} {
            fatal "$where: row '[string trim $row]' is not 'inputs : state : next'"
        }
        lassign [lmap part $parts {regexp -all -inline {\S+} $part}] levels present next
        if {[llength $levels] != [llength $inputs] || [llength $present] != 1 || [llength $next] != 1} {
            fatal "$where: row '[string trim $row]' has the wrong number of entries"
        }
        foreach level [concat $levels $present] {
            if {$level ni {L H -}} {
                fatal "$where: row '[string trim $row]': '$level' is not L, H or -"
            }
        }
        if {$next ni {L H N}} {
            fatal "$where: row '[string trim $row]': next state '$next' is not L, H or N"
        }
        lappend rows [list $levels $present $next]
    }

    set bits {}
    foreach values [codes $pins] {
        set set_both 1
        foreach state {L H} {
            set outcomes {}
            foreach row $rows {
                lassign $row levels present next
                set match [expr {$present eq "-" || $present eq $state}]
                foreach input $inputs level $levels {
                    set bit [dict get $values $input]
                    if {$level ne "-" && $level ne [expr {$bit ? "H" : "L"}]} {
                        set match 0
                    }
                }
                if {$match} {
                    lappend outcomes [expr {$next eq "N" ? $state : $next}]
                }
            }
            set outcomes [lsort -unique $outcomes]
            if {[llength $outcomes] != 1} {
                fatal "$where: the next state of [dict values $values] from $state is '$outcomes', not one state"
            }
            if {$outcomes ne "H"} {
                set set_both 0
            }
        }
        lappend bits $set_both
    }
    return $bits
}

# Input pins, the logic output and its function bits over the input codes
# of a Liberty cell, or an empty list for a cell with no inputs or no logic
# output
proc check::liberty_function {cell group} {
    set inputs {}
    set outputs {}
    foreach pin [liberty::children $group pin] {
        set name [lindex [dict get $pin names] 0]
        set direction [expr {[liberty::has_attribute $pin direction] ? [liberty::attribute $pin direction] : ""}]
        if {$direction eq "input"} {
            lappend inputs $name
        } elseif {$direction eq "output"
                  && ([liberty::has_attribute $pin function] || [liberty::has_attribute $pin state_function])} {
            lappend outputs $pin
        }
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        return {}
    }
    if {[llength $outputs] != 1} {
        fatal "$cell: [llength $outputs] logic outputs, a GENLIB gate has one"
    }
    set output [lindex $outputs 0]
    set name [lindex [dict get $output names] 0]
    if {[liberty::has_attribute $output function]} {
        set tree [parse_expression [liberty::attribute $output function] liberty $inputs]
        set bits [lmap values [codes $inputs] {evaluate $tree $values}]
    } else {
        set state [liberty::attribute $output state_function]
        set table [liberty::child $group statetable]
        set internal [string trim [lindex [dict get $table names] 1]]
        if {$state ne $internal} {
            fatal "$cell: output $name follows '$state', the statetable's node is '$internal'"
        }
        set bits [statetable_bits $cell $table $inputs]
    }
    list $inputs $name $bits
}

# Phase of one input in a function given as bits over the codes
proc check::phase_of {pins bits pin} {
    set rises 0
    set falls 0
    set codes [codes $pins]
    foreach values $codes bit $bits {
        if {[dict get $values $pin]} {
            continue
        }
        dict set values $pin 1
        set other [lindex $bits [lsearch -exact $codes $values]]
        if {$other > $bit} {
            set rises 1
        } elseif {$other < $bit} {
            set falls 1
        }
    }
    if {$rises && $falls} {
        return UNKNOWN
    }
    if {$rises} {
        return NONINV
    }
    if {$falls} {
        return INV
    }
    return "independent"
}

# ==============================================================================
# LEF and delay figures
# ==============================================================================

proc check::lef_area {lefdir cell} {
    set path [file join $lefdir $cell.lef]
    if {![file isfile $path]} {
        fatal "$cell: no LEF $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set macros [regexp -all -inline -indices "(?n)^MACRO $cell\\s*$" $text]
    if {[llength $macros] != 1} {
        fatal "$path: [llength $macros] MACRO $cell, expected one"
    }
    set body [string range $text [lindex $macros 0 1] end]
    set end [string first "END $cell" $body]
    if {$end < 0 || ![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $body 0 $end] -> width height]
        || ![is_number $width] || ![is_number $height]} {
        fatal "$path: no SIZE W BY H in MACRO $cell"
    }
    expr {$width * $height}
}

# Digits after the point of a printed number
proc check::decimals {text} {
    set point [string first . $text]
    expr {$point < 0 ? 0 : [string length $text] - $point - 1}
}

# The printed figure is the exact one rounded to its own digits
proc check::rounds_to {printed exact} {
    set half [expr {0.5 * 10.0 ** -[decimals $printed]}]
    expr {abs($printed - $exact) <= $half * (1 + 1e-9) + 1e-15}
}

# Transition and load axes and a value getter of a delay table
proc check::axes {cell table} {
    set variables [list [dict get $table variable_1] [dict get $table variable_2]]
    set where "$cell [dict get $table source]"
    switch -- $variables {
        {input_net_transition total_output_net_capacitance} {
            return [list [dict get $table index_1] [dict get $table index_2] 0]
        }
        {total_output_net_capacitance input_net_transition} {
            return [list [dict get $table index_2] [dict get $table index_1] 1]
        }
    }
    fatal "$where: variables '$variables' are not input transition and load"
}

# Block delay, fanout delay and largest load of a table, in ns and fF
proc check::table_figures {cell table reference femtofarads nanoseconds} {
    lassign [axes $cell $table] transitions loads swapped
    set where "$cell [dict get $table source]"
    set rows {}
    set index 0
    foreach transition $transitions {
        if {[rounds_to $reference $transition]} {
            lappend rows $index
        }
        incr index
    }
    if {[llength $rows] != 1} {
        fatal "$where: [llength $rows] points of the transition axis round to the reference $reference ns"
    }
    if {[llength $loads] < 2} {
        fatal "$where: fewer than two loads"
    }
    for {set i 1} {$i < [llength $loads]} {incr i} {
        if {[lindex $loads $i] <= [lindex $loads $i-1]} {
            fatal "$where: the load axis does not rise"
        }
    }
    set row [lindex $rows 0]
    set values [dict get $table values]
    set delays {}
    foreach column {0 1} {
        set value [expr {$swapped ? [lindex $values $column $row] : [lindex $values $row $column]}]
        lappend delays [expr {$value * $nanoseconds}]
    }
    set near [expr {[lindex $loads 0] * $femtofarads}]
    set far  [expr {[lindex $loads 1] * $femtofarads}]
    set fanout [expr {([lindex $delays 1] - [lindex $delays 0]) / ($far - $near)}]
    set block [expr {[lindex $delays 0] - $fanout * $near}]
    list $block $fanout [expr {[lindex $loads end] * $femtofarads}] $loads
}

# ==============================================================================
# Gates
# ==============================================================================

proc check::compare {cell pin figure printed exact} {
    if {![rounds_to $printed $exact]} {
        differ $cell $pin $figure $printed [format %.9g $exact]
    }
}

proc check::gate {gate library lefdir reference femtofarads nanoseconds} {
    set cell [dict get $gate name]
    if {[catch {liberty::cell $library $cell} group]} {
        differ $cell "" "Liberty cell" present "none"
        return
    }
    set function [liberty_function $cell $group]
    if {[llength $function] == 0} {
        differ $cell "" "logic output with inputs" present "none (a tie, tap or filler has no gate)"
        return
    }
    lassign $function inputs output bits

    if {[dict get $gate output] ne $output} {
        differ $cell "" "output" [dict get $gate output] $output
    }
    set tree [parse_expression [dict get $gate expression] genlib $inputs]
    set genlib_bits [lmap values [codes $inputs] {evaluate $tree $values}]
    if {$genlib_bits ne $bits} {
        differ $cell "" "function over codes of [join $inputs {}] from 0" \
            "[dict get $gate expression] ([join $genlib_bits {}])" "[join $bits {}]"
    }
    compare $cell "" area [dict get $gate area] [lef_area $lefdir $cell]

    set pins [lmap pin [dict get $gate pins] {dict get $pin name}]
    if {[lsort $pins] ne [lsort $inputs]} {
        differ $cell "" "PIN lines" [join $pins {, }] [join $inputs {, }]
    }
    foreach pin [dict get $gate pins] {
        set name [dict get $pin name]
        if {$name ni $inputs} {
            continue
        }
        set phase [phase_of $inputs $bits $name]
        if {[dict get $pin phase] ne $phase} {
            differ $cell $name phase [dict get $pin phase] $phase
        }
        lassign [dict get $pin figures] input_load max_load rise_block rise_fanout fall_block fall_fanout
        compare $cell $name "input load" $input_load \
            [expr {[liberty::capacitance $library $cell $name] * $femtofarads}]
        set rise [liberty::timing_table $library $cell $output $name cell_rise]
        set fall [liberty::timing_table $library $cell $output $name cell_fall]
        lassign [table_figures $cell $rise $reference $femtofarads $nanoseconds] block fanout largest rise_loads
        compare $cell $name "rise block delay" $rise_block $block
        compare $cell $name "rise fanout delay" $rise_fanout $fanout
        lassign [table_figures $cell $fall $reference $femtofarads $nanoseconds] block fanout largest_fall fall_loads
        compare $cell $name "fall block delay" $fall_block $block
        compare $cell $name "fall fanout delay" $fall_fanout $fanout
        if {$rise_loads ne $fall_loads} {
            differ $cell $name "maximum load" $max_load "none: cell_rise and cell_fall have different load axes"
        } else {
            compare $cell $name "maximum load" $max_load $largest
        }
    }
}

proc check::run {genlib_path liberty_path lefdir} {
    variable differences
    lassign [read_genlib $genlib_path] gates reference
    set library [liberty::read $liberty_path]
    set femtofarads [liberty::femtofarads $library]
    set nanoseconds [liberty::nanoseconds $library]

    set names {}
    foreach gate $gates {
        set before [llength $differences]
        gate $gate $library $lefdir $reference $femtofarads $nanoseconds
        lappend names [dict get $gate name]
        if {[llength $differences] == $before} {
            puts "[dict get $gate name]: [dict get $gate output]=[dict get $gate expression],\
                  area [dict get $gate area], PIN [join [lmap pin [dict get $gate pins] {dict get $pin name}] {, }]: match"
        }
    }
    foreach group [liberty::children $library cell] {
        set cell [lindex [dict get $group names] 0]
        if {$cell ni $names && [llength [liberty_function $cell $group]] > 0} {
            differ $cell "" "gate" none "a cell with inputs and a logic output"
        }
    }

    foreach line $differences {
        puts "check-genlib: $line"
    }
    if {[llength $differences] > 0} {
        puts "check-genlib: FAILED, [llength $differences] differences in $genlib_path"
        return 1
    }
    puts "check-genlib: [llength $gates] gates of $genlib_path match $liberty_path and $lefdir\
          at the reference transition $reference ns"
    return 0
}

# ==============================================================================
# Main
# ==============================================================================

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tcl/views/check_genlib.tcl GENLIB LIBERTY LEFDIR"
    exit 2
}
if {[catch {check::run {*}$argv} status]} {
    puts stderr "check-genlib: $status"
    exit 1
}
exit $status
