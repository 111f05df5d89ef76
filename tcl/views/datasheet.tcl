# ==============================================================================
# datasheet.tcl   one-page datasheet of each cell
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here .. bench decks.tcl]

set script_name tcl/views/datasheet.tcl
set site_width  0.46

set record_columns {corner cell load_ff energy_fj rise_ps fall_ps
                    peer_energy_fj peer_rise_ps peer_fall_ps ratio}

set pg_uses {
    primary_power   "supply"
    primary_ground  "ground"
    nwell           "n-well bias"
    pwell           "p-well bias"
}

# ==============================================================================
# Rounding
# ==============================================================================

# Fixed-point text with the given significant digits, never in exponent form
proc significant {value {digits 3}} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, $digits - 1 - $magnitude)}]
    set text [format %.${decimals}f $value]
    # Rounding up into the next decade (9.996 to 10.00) leaves one decimal
    # too many.
    if {$decimals > 0 && abs($text) >= pow(10, $magnitude + 1)} {
        set text [format %.[expr {$decimals - 1}]f $value]
    }
    return $text
}

proc picoseconds {nanoseconds} {
    format %.1f [expr {$nanoseconds * 1000.0}]
}

# ==============================================================================
# Liberty
# ==============================================================================

proc corner_label {library} {
    set voltage [liberty::number $library nom_voltage]
    set temperature [liberty::number $library nom_temperature]
    format "%.2f V, %g C" $voltage $temperature
}

# Picowatts in one leakage_power_unit
proc picowatts {library} {
    set unit [liberty::attribute $library leakage_power_unit]
    set scale {pW 1.0 nW 1e3 uW 1e6 mW 1e9 W 1e12}
    if {![regexp {^(1|10|100)(pW|nW|uW|mW|W)$} $unit -> multiplier symbol]} {
        liberty::fail_in $library "leakage_power_unit '$unit' is not known here"
    }
    expr {$multiplier * [dict get $scale $symbol]}
}

# Value at the middle point of a table's own axes, with that point as
# transition in ns and load in fF. An even count of points takes the lower
# of the two middle ones, as the Verilog models do.
proc middle_point {table nanoseconds femtofarads} {
    set where [dict get $table source]
    set position {}
    foreach axis {1 2} {
        set variable [dict get $table variable_$axis]
        set index [dict get $table index_$axis]
        if {[llength $index] == 0} {
            error "$where: the table has no index_$axis"
        }
        set middle [expr {([llength $index] - 1) / 2}]
        switch -- $variable {
            input_net_transition {
                set transition [expr {[lindex $index $middle] * $nanoseconds}]
            }
            total_output_net_capacitance {
                set load [expr {[lindex $index $middle] * $femtofarads}]
            }
            default {
                error "$where: variable_$axis is '$variable', expected input transition or load"
            }
        }
        lappend position $middle
    }
    if {![info exists transition] || ![info exists load]} {
        error "$where: the axes are not input transition and load"
    }
    set value [expr {[lindex [dict get $table values] {*}$position] * $nanoseconds}]
    list $value [format %.6g $transition] [format %.6g $load]
}

# Delay and slew thresholds in percent of the supply: input, output, lower
# slew and upper slew, the same at both corners and for both edges
proc thresholds {libraries} {
    set found {}
    dict for {corner library} $libraries {
        set figures {}
        foreach name {input_threshold_pct output_threshold_pct
                      slew_lower_threshold_pct slew_upper_threshold_pct} {
            set rise [liberty::number $library ${name}_rise]
            if {[liberty::number $library ${name}_fall] != $rise} {
                liberty::fail_in $library "${name}_rise and ${name}_fall differ"
            }
            lappend figures [format %g $rise]
        }
        if {$figures ni $found} {
            lappend found $figures
        }
    }
    if {[llength $found] != 1} {
        error "the Liberty files differ in their thresholds: [join $found { and }]"
    }
    lindex $found 0
}

# Figures of every arc of a logic cell at each corner, by input, corner and
# table type, in ns, and the one grid point that they share
proc arc_figures {libraries cell} {
    set output [cells::outputs $cell]
    set figures {}
    set points {}
    foreach input [cells::inputs $cell] {
        dict for {corner library} $libraries {
            set nanoseconds [liberty::nanoseconds $library]
            set femtofarads [liberty::femtofarads $library]
            foreach type {cell_rise cell_fall rise_transition fall_transition} {
                set table [liberty::timing_table $library $cell $output $input $type]
                lassign [middle_point $table $nanoseconds $femtofarads] value transition load
                dict set figures $input $corner $type $value
                if {[list $transition $load] ni $points} {
                    lappend points [list $transition $load]
                }
            }
        }
    }
    if {[llength $points] != 1} {
        error "$cell: its tables have [llength $points] middle points\
            ([join [lmap point $points {join $point { ns, }}] { fF; }] fF), expected one"
    }
    list $figures [lindex $points 0]
}

# Mean leakage and the least and greatest state, in pW, with the states
proc leakage {library cell} {
    set group [liberty::cell $library $cell]
    set scale [picowatts $library]
    set mean [expr {[liberty::number $group cell_leakage_power] * $scale}]
    set states {}
    foreach state [liberty::children $group leakage_power] {
        set value [expr {[liberty::number $state value] * $scale}]
        set when [expr {[liberty::has_attribute $state when] ? [liberty::attribute $state when] : ""}]
        lappend states [list $value $when]
    }
    if {[llength $states] == 0 && [llength [cells::leakage_states $cell]] > 1} {
        liberty::fail_in $group "no leakage_power group of a static state"
    }
    set states [lsort -real -index 0 $states]
    list $mean [lindex $states 0] [lindex $states end]
}

# ==============================================================================
# LEF
# ==============================================================================

proc lef_size {lefdir cell} {
    global site_width
    set path [file join $lefdir $cell.lef]
    if {![file isfile $path] || ![file readable $path]} {
        error "no LEF $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $cell\\M.*?\\n\\s*SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $text -> width height]} {
        error "$path: no SIZE in MACRO $cell"
    }
    set sites [expr {$width / $site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "$path: width $width um is not a whole number of $site_width um sites"
    }
    list $width $height [expr {round($sites)}]
}

# ==============================================================================
# Energy record
# ==============================================================================

proc has_peer {cell} {
    dict exists $decks::peers $cell
}

# The record as a dict: run, the text of its Run line, corners, in the
# order of the Liberty corners, and rows, by corner, cell and load, each a
# dict of its columns
proc read_record {path corners} {
    global record_columns
    if {![file isfile $path] || ![file readable $path]} {
        error "no record $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set run ""
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] ne "#"} {
            break
        }
        if {[regexp {^# Run: (.+)$} $line -> text]} {
            set run [string trim $text]
        }
    }
    if {$run eq ""} {
        error "$path: no '# Run:' line in the header"
    }
    if {$line ne [join $record_columns ,]} {
        error "$path:$number: expected the column line [join $record_columns ,]"
    }

    set rows {}
    set found {}
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $fields] != [llength $record_columns]} {
            error "$path:$number: [llength $fields] fields, expected [llength $record_columns]: $line"
        }
        set row [dict create]
        foreach column $record_columns field $fields {
            dict set row $column $field
        }
        lassign $fields corner cell load_ff
        if {$corner ni $corners} {
            error "$path:$number: corner '$corner' is none of the Liberty corners [join $corners {, }]"
        }
        if {[catch {cells::record $cell}]} {
            error "$path:$number: unknown cell '$cell'"
        }
        if {$cell ni [cells::logic_cells]} {
            error "$path:$number: $cell is no logic cell"
        }
        set numbers {load_ff energy_fj rise_ps fall_ps}
        set peers {peer_energy_fj peer_rise_ps peer_fall_ps ratio}
        if {[has_peer $cell]} {
            lappend numbers {*}$peers
        } else {
            foreach column $peers {
                if {[dict get $row $column] ne ""} {
                    error "$path:$number: $cell has no kit peer, but $column is '[dict get $row $column]'"
                }
            }
        }
        foreach column $numbers {
            if {![string is double -strict [dict get $row $column]]} {
                error "$path:$number: $column '[dict get $row $column]' of $cell is not a number"
            }
        }
        set load [lsearch -inline -exact -real $decks::dnd_loads_ff $load_ff]
        if {$load eq ""} {
            error "$path:$number: load $load_ff fF of $cell is not one of the bench's\
                ([join $decks::dnd_loads_ff {, }] fF)"
        }
        if {[dict exists $rows $corner $cell $load]} {
            error "$path:$number: a second row of $cell at $corner and $load fF"
        }
        dict set rows $corner $cell $load $row
        if {$corner ni $found} {
            lappend found $corner
        }
    }
    if {[llength $found] == 0} {
        error "$path: no rows"
    }
    set ordered {}
    foreach corner $corners {
        if {$corner in $found} {
            lappend ordered $corner
        }
    }
    dict create run $run corners $ordered rows $rows
}

# Every logic cell of the page must have a row at each corner and load.
proc check_record {record path cells} {
    foreach cell $cells {
        if {$cell ni [cells::logic_cells]} {
            continue
        }
        foreach corner [dict get $record corners] {
            foreach load $decks::dnd_loads_ff {
                if {![dict exists $record rows $corner $cell $load]} {
                    error "$path: no row of $cell at $corner and $load fF"
                }
            }
        }
    }
}

# The kit cells of a peer, in words
proc peer_text {cell} {
    set kits {}
    set feedbacks {}
    foreach instance [dict get $decks::peers $cell] {
        lassign $instance kit pins
        set output [expr {[dict exists $pins X] ? "X" : "Y"}]
        set fed {}
        dict for {port net} $pins {
            if {$port ne $output && $net eq [dict get $pins $output]} {
                lappend fed $port
            }
        }
        lappend kits "``$kit``"
        lappend feedbacks [expr {[llength $fed] > 0 ? "$output fed back to [joined $fed]" : ""}]
    }
    if {[llength $kits] == 2 && [llength [lsort -unique $kits]] == 1
            && [llength [lsort -unique $feedbacks]] == 1} {
        set text "two [lindex $kits 0] in a tree"
        if {[lindex $feedbacks 0] ne ""} {
            append text ", each with [lindex $feedbacks 0]"
        }
        return $text
    }
    set parts {}
    foreach kit $kits feedback $feedbacks {
        lappend parts [expr {$feedback eq "" ? $kit : "$kit with $feedback"}]
    }
    joined $parts
}

# ==============================================================================
# reStructuredText
# ==============================================================================

proc title {text} {
    set rule [string repeat = [string length $text]]
    list $rule $text $rule ""
}

proc section {number text} {
    set heading "$number $text"
    list $heading [string repeat = [string length $heading]] ""
}

proc paragraph {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line ""
    return $lines
}

proc table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set marker "   * -"
        foreach item $row {
            if {$item eq ""} {
                error "empty table item in row: $row"
            }
            lappend lines "$marker $item"
            set marker "     -"
        }
    }
    lappend lines ""
    return $lines
}

proc joined {items} {
    if {[llength $items] <= 2} {
        return [join $items " and "]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# ==============================================================================
# Page parts
# ==============================================================================

proc generated_comment {inputs} {
    global script_name
    set lines [paragraph "Generated by $script_name from [joined $inputs]; do not edit."]
    set result {}
    foreach line [lrange $lines 0 end-1] {
        lappend result [expr {[llength $result] == 0 ? ".. $line" : "   $line"}]
    }
    lappend result ""
}

proc description {cell} {
    set inputs [cells::inputs $cell]
    switch -- [cells::kind $cell] {
        inverter { return "an inverter" }
        buffer   { return "a buffer" }
    }
    set threshold [cells::threshold $cell]
    set weights [cells::weights $cell]
    set sum [cells::pin_sum $cell $inputs]
    set uniform [expr {[llength [lsort -unique [dict values $weights]]] == 1}]
    if {[cells::hysteresis $cell] && $uniform && $threshold == $sum} {
        return "a C-element of [joined $inputs]"
    }
    if {![cells::hysteresis $cell] && $threshold == 1} {
        return "an OR gate of [joined $inputs]"
    }
    set text "a $threshold-of-[llength $inputs] threshold gate of [joined $inputs]"
    if {[cells::hysteresis $cell]} {
        append text " with hysteresis"
    }
    set heavy {}
    dict for {pin weight} $weights {
        if {$weight != 1} {
            lappend heavy "$pin weighs $weight"
        }
    }
    if {[llength $heavy] > 0} {
        append text ", in which [joined $heavy]"
    }
    return $text
}

proc corner_heading {corner labels} {
    return "$corner ([dict get $labels $corner])"
}

proc function_part {cell number tt} {
    set output [cells::outputs $cell]
    set footprint [liberty::attribute [liberty::cell $tt $cell] cell_footprint]
    set lines [section $number Function]
    if {[cells::hysteresis $cell]} {
        lappend lines {*}[paragraph "$output is set by ``[cells::set_function $cell]``,\
            reset by ``[cells::reset_function $cell]`` and held by a weak static\
            keeper in every other input state. The Liberty footprint is\
            ``$footprint``."]
        lappend lines {*}[paragraph "The truth table below gives $output for each\
            input vector, where hold keeps the value that $output had before."]
        set rows {}
        foreach {vector value} [cells::truth_table $cell] {
            lappend rows [concat [split $vector ""] $value]
        }
        lappend lines {*}[table [concat [cells::inputs $cell] $output] $rows]
    } else {
        lappend lines {*}[paragraph "$output = ``[cells::set_function $cell]``.\
            The Liberty footprint is ``$footprint``."]
    }
    return $lines
}

# Supplies in words, from the pg_pin groups of the tt Liberty
proc supply_sentence {cell tt} {
    global pg_uses
    set parts {}
    foreach group [liberty::children [liberty::cell $tt $cell] pg_pin] {
        set pin [lindex [dict get $group names] 0]
        set type [liberty::attribute $group pg_type]
        if {![dict exists $pg_uses $type]} {
            liberty::fail_in $group "pg_type '$type' is not known here"
        }
        dict set parts [dict get $pg_uses $type] $pin
    }
    set words {}
    foreach use {supply ground "n-well bias" "p-well bias"} {
        if {[dict exists $parts $use]} {
            lappend words "[dict get $parts $use] ($use)"
        }
    }
    return "The power pins are [joined $words]."
}

proc pins_part {cell number libraries labels} {
    set tt [dict get $libraries tt]
    set header [list Pin Direction]
    dict for {corner library} $libraries {
        lappend header "[corner_heading $corner $labels], fF"
    }
    set rows {}
    foreach pin [cells::inputs $cell] {
        set row [list $pin input]
        dict for {corner library} $libraries {
            set femtofarads [liberty::femtofarads $library]
            lappend row [significant [expr {[liberty::capacitance $library $cell $pin] * $femtofarads}]]
        }
        lappend rows $row
    }
    foreach pin [cells::outputs $cell] {
        set row [list $pin output]
        dict for {corner library} $libraries {
            set femtofarads [liberty::femtofarads $library]
            set group [liberty::pin $library $cell $pin]
            lappend row [significant [expr {[liberty::number $group max_capacitance] * $femtofarads}]]
        }
        lappend rows $row
    }
    set lines [section $number Pins]
    lappend lines {*}[paragraph "The table below gives the capacitance of each\
        input and the largest load of the output, from the Liberty files."]
    lappend lines {*}[table $header $rows]
    lappend lines {*}[paragraph [supply_sentence $cell $tt]]
    return $lines
}

proc area_part {cell number lefdir} {
    global site_width
    lassign [lef_size $lefdir $cell] width height sites
    set lines [section $number Area]
    lappend lines {*}[paragraph "The cell's size is given below, from the SIZE of its\
        LEF, with the site of $site_width um."]
    lappend lines {*}[table {Figure Value} [list \
        [list "Width, height (um)" "[format %.3f $width], [format %.3f $height]"] \
        [list "Area (um2)" [format %.3f [expr {$width * $height}]]] \
        [list Sites $sites]]]
    return $lines
}

proc timing_part {cell number libraries} {
    lassign [arc_figures $libraries $cell] figures point
    lassign $point transition load
    lassign [thresholds $libraries] input_pct output_pct lower_pct upper_pct
    set output [cells::outputs $cell]
    set header [list Arc "$output edge"]
    foreach quantity {Delay Transition} {
        foreach corner [dict keys $libraries] {
            lappend header "$quantity $corner (ps)"
        }
    }
    set rows {}
    foreach input [cells::inputs $cell] {
        foreach edge {rise fall} {
            set row [list "$input to $output" $edge]
            foreach type [list cell_$edge ${edge}_transition] {
                foreach corner [dict keys $libraries] {
                    lappend row [picoseconds [dict get $figures $input $corner $type]]
                }
            }
            lappend rows $row
        }
    }
    set lines [section $number Timing]
    lappend lines {*}[paragraph "The delay and output transition of each arc are\
        given below at an input transition of [picoseconds $transition] ps and a load of\
        [significant $load] fF, the middle point of the Liberty tables' own axes. Delay\
        runs from $input_pct % of the input to $output_pct % of $output, and transition\
        from $lower_pct % to $upper_pct %."]
    lappend lines {*}[table $header $rows]
    return $lines
}

proc energy_part {cell number record corners} {
    set lines [section $number Energy]
    set present [dict get $record corners]
    set header [list Corner "Load (fF)" "$cell (fJ)"]
    if {[has_peer $cell]} {
        lappend lines {*}[paragraph "The energy drawn from VPWR over one\
            DATA-NULL-DATA cycle with $decks::ramp_ns ns input ramps, less leakage,\
            is given below beside that of the kit peer, [peer_text $cell], on the\
            same bench. The ratio is $cell's energy over the peer's."]
        lappend header "Peer (fJ)" Ratio
    } else {
        lappend lines {*}[paragraph "The energy drawn from VPWR over one\
            DATA-NULL-DATA cycle with $decks::ramp_ns ns input ramps, less leakage,\
            is given below. $cell has no kit peer."]
    }
    set rows {}
    foreach corner $present {
        foreach load $decks::dnd_loads_ff {
            set row [dict get $record rows $corner $cell $load]
            set items [list $corner $load [significant [dict get $row energy_fj] 4]]
            if {[has_peer $cell]} {
                lappend items [significant [dict get $row peer_energy_fj] 4] \
                              [significant [dict get $row ratio] 4]
            }
            lappend rows $items
        }
    }
    lappend lines {*}[table $header $rows]
    set absent {}
    foreach corner $corners {
        if {$corner ni $present} {
            lappend absent $corner
        }
    }
    if {[llength $absent] > 0} {
        lappend lines {*}[paragraph "The energy record holds no [joined $absent] run."]
    }
    return $lines
}

proc leakage_part {cell number libraries labels} {
    set unit pW
    set header [list Figure]
    set means {}
    set least {}
    set greatest {}
    set several [expr {[llength [cells::leakage_states $cell]] > 1}]
    dict for {corner library} $libraries {
        lappend header "[corner_heading $corner $labels], $unit"
        lassign [leakage $library $cell] mean low high
        lappend means [significant $mean]
        if {$several} {
            lappend least "[significant [lindex $low 0]] (``[lindex $low 1]``)"
            lappend greatest "[significant [lindex $high 0]] (``[lindex $high 1]``)"
        }
    }
    set lines [section $number Leakage]
    if {$several} {
        lappend lines {*}[paragraph "The table below gives cell_leakage_power, the\
            mean over the static states, with the least and greatest state and its\
            condition."]
        set rows [list [linsert $means 0 cell_leakage_power] \
                       [linsert $least 0 "Least state"] [linsert $greatest 0 "Greatest state"]]
    } else {
        lappend lines {*}[paragraph "The cell has one static state, whose leakage is\
            given below as cell_leakage_power."]
        set rows [list [linsert $means 0 cell_leakage_power]]
    }
    lappend lines {*}[table $header $rows]
    return $lines
}

proc sources_part {cell number record libraries} {
    set kind [cells::kind $cell]
    set names [lmap library [dict values $libraries] {lindex [dict get $library names] 0}]
    set lines [section $number Sources]
    if {$kind in {tap fill}} {
        lappend lines {*}[paragraph "The size comes from the cell's LEF, which Magic\
            writes from its layout. Figures are rounded to 0.001 um."]
    } else {
        set figures [expr {$kind eq "tie" ? "Leakage comes" : "Capacitance, timing and leakage come"}]
        set text "$figures from the Liberty files\
            [joined $names], which the characteriser (tcl/char) writes from ngspice\
            runs on the netlists of signoff extract and which ``signoff run\
            signoff/obthr12.toml`` judges. The size comes from the cell's LEF,\
            which Magic writes from its layout."
        if {$kind ne "tie"} {
            append text " The energies come from the dnd bench of one signoff run\
                ([dict get $record run]). Delays and transitions are rounded to 0.1 ps\
                and sizes to 0.001 um. Capacitance and leakage keep three\
                significant digits, and energies and ratios four, as the record\
                gives them."
        } else {
            append text " Sizes are rounded to 0.001 um, and leakage keeps three\
                significant digits."
        }
        lappend lines {*}[paragraph $text]
    }
    set pictures "``build/datasheets/${cell}_layout.png``"
    if {$kind in {threshold inverter buffer}} {
        set pictures "$pictures and ``${cell}_delay.svg``"
        set what "The layout picture and the plot of cell_rise and cell_fall against\
            load at the middle input transition, from input [lindex [cells::inputs $cell] 0]\
            at both corners, are drawn by ``make datasheets`` into $pictures, which\
            are not committed."
    } else {
        set what "The layout picture is drawn by ``make datasheets`` into $pictures,\
            which is not committed."
    }
    lappend lines {*}[paragraph $what]
    return $lines
}

# ==============================================================================
# Pages
# ==============================================================================

proc logic_page {cell libraries labels lefdir record corners} {
    set sites [lindex [lef_size $lefdir $cell] 2]
    set lines [title $cell]
    lappend lines {*}[paragraph "$cell is [description $cell]. Its drive is\
        [cells::drive $cell], and it takes $sites sites of the obthr12 row."]
    lappend lines {*}[function_part $cell 1 [dict get $libraries tt]]
    lappend lines {*}[pins_part $cell 2 $libraries $labels]
    lappend lines {*}[area_part $cell 3 $lefdir]
    lappend lines {*}[timing_part $cell 4 $libraries]
    lappend lines {*}[energy_part $cell 5 $record $corners]
    lappend lines {*}[leakage_part $cell 6 $libraries $labels]
    lappend lines {*}[sources_part $cell 7 $record $libraries]
    return $lines
}

proc tie_page {cell libraries labels lefdir record} {
    set sites [lindex [lef_size $lefdir $cell] 2]
    set tt [dict get $libraries tt]
    set lines [title $cell]
    lappend lines {*}[paragraph "$cell is a tie cell on $sites sites of the obthr12\
        row. Each output is driven by a transistor whose gate a diode-connected\
        device of the other type holds. An input that must stay high or low is\
        tied to HI or LO rather than to a rail."]
    set rows {}
    foreach pin [cells::outputs $cell] value [cells::evaluate $cell ""] {
        set function [liberty::attribute [liberty::pin $tt $cell $pin] function]
        if {$function ne $value} {
            error "$cell/$pin: the Liberty function is '$function', the cell table gives $value"
        }
        lappend rows [list $pin output $value [expr {$value ? "VPWR" : "VGND"}]]
    }
    lappend lines {*}[section 1 Pins]
    lappend lines {*}[paragraph "The outputs are given below."]
    lappend lines {*}[table {Pin Direction Value Level} $rows]
    lappend lines {*}[paragraph [supply_sentence $cell $tt]]
    lappend lines {*}[area_part $cell 2 $lefdir]
    lappend lines {*}[leakage_part $cell 3 $libraries $labels]
    lappend lines {*}[sources_part $cell 4 $record $libraries]
    return $lines
}

proc supply_page {cell lefdir record libraries} {
    set sites [lindex [lef_size $lefdir $cell] 2]
    set supplies [joined [cells::supplies $cell]]
    set lines [title $cell]
    switch -- [cells::kind $cell] {
        tap {
            lappend lines {*}[paragraph "$cell is the well tap of the library. It\
                ties the n-well to VPWR and the p-well to VGND, because the logic\
                cells have no well taps of their own. A tap must stand within 15 um\
                of every device. The block flow places taps 12.88 um apart in a\
                checkerboard, so that every cell edge lies within 12.88 um of a tap\
                in its own row. Its pins are $supplies, and it holds no device."]
        }
        fill {
            lappend lines {*}[paragraph "$cell is a filler of $sites\
                [expr {$sites == 1 ? "site" : "sites"}]. It carries the rails and\
                the wells across a gap in a row and holds no device.\
                Its pins are $supplies. The MASKHINTS_STDCELL property makes\
                areaid.standardc cover it. The block flow fills with fill2 first\
                and with fill1 in odd gaps."]
        }
    }
    lappend lines {*}[area_part $cell 1 $lefdir]
    lappend lines {*}[sources_part $cell 2 $record $libraries]
    return $lines
}

proc page_text {cell libraries labels liberty_files lefdir record record_path corners} {
    set kind [cells::kind $cell]
    set inputs $liberty_files
    switch -- $kind {
        threshold - inverter - buffer {
            lappend inputs $cell.lef [file tail $record_path]
            set body [logic_page $cell $libraries $labels $lefdir $record $corners]
        }
        tie {
            lappend inputs $cell.lef
            set body [tie_page $cell $libraries $labels $lefdir $record]
        }
        default {
            set inputs [list $cell.lef]
            set body [supply_page $cell $lefdir $record $libraries]
        }
    }
    set lines [concat [generated_comment $inputs] $body]
    while {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return "[join $lines \n]\n"
}

# ==============================================================================
# Main
# ==============================================================================

proc usage {} {
    global script_name
    puts stderr "usage: tclsh $script_name TT_LIBERTY SS_LIBERTY LEFDIR RECORD OUTDIR CELL ..."
    exit 2
}

if {[llength $argv] < 6} {
    usage
}
set cell_names [lassign $argv tt_path ss_path lefdir record_path outdir]
set written {}

if {[catch {
    foreach cell $cell_names {
        cells::record $cell
        if {[llength [lsearch -all -exact $cell_names $cell]] > 1} {
            error "cell $cell is given twice"
        }
    }

    set labels [dict create]
    set libraries [liberty::read_corners [list $tt_path $ss_path] {tt ss}]
    dict for {corner library} $libraries {
        dict set labels $corner [corner_label $library]
    }
    set liberty_files [list [file tail $tt_path] [file tail $ss_path]]
    set corners [dict keys $libraries]
    set record [read_record $record_path $corners]
    check_record $record $record_path $cell_names

    set pages [dict create]
    foreach cell $cell_names {
        set failed [catch {
            page_text $cell $libraries $labels $liberty_files $lefdir $record $record_path $corners
        } text]
        if {$failed} {
            error "$cell: $text"
        }
        dict set pages $cell $text
    }

    # Every page is renamed only once all are written.
    file mkdir $outdir
    dict for {cell text} $pages {
        set temporary [file join $outdir $cell.rst.tmp]
        lappend written $temporary
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
    }
    dict for {cell text} $pages {
        file rename -force [file join $outdir $cell.rst.tmp] [file join $outdir $cell.rst]
    }
} message]} {
    foreach temporary $written {
        file delete $temporary
    }
    puts stderr "datasheet.tcl: $message"
    exit 1
}
