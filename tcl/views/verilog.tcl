# ==============================================================================
# verilog.tcl   Verilog model of each cell
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here .. cells.tcl]

set script_name tcl/views/verilog.tcl
set power_pins  {VPWR VGND VPB VNB}
set supply_nets {VPWR supply1 VGND supply0 VPB supply1 VNB supply0}

# Friendly names of the delay table variables
set axis_names {
    input_net_transition          "input transition"
    total_output_net_capacitance  "load"
}

# ==============================================================================
# Ternary evaluation
# ==============================================================================

# Binary vectors that a vector of 0, 1 and x can stand for
proc completions {vector} {
    set result [list ""]
    foreach symbol $vector {
        set values [expr {$symbol eq "x" ? {0 1} : [list $symbol]}]
        set grown {}
        foreach prefix $result {
            foreach value $values {
                lappend grown $prefix$value
            }
        }
        set result $grown
    }
    return $result
}

proc ternary_vectors {count} {
    set result [list {}]
    for {set i 0} {$i < $count} {incr i} {
        set grown {}
        foreach prefix $result {
            foreach symbol {0 1 x} {
                lappend grown [concat $prefix $symbol]
            }
        }
        set result $grown
    }
    return $result
}

# Next output for an input vector and present output: 0 or 1 where every
# completion agrees, else x. A held output keeps the present one.
proc next_output {cell vector state} {
    set outcomes {}
    foreach binary [completions $vector] {
        set value [cells::evaluate $cell $binary]
        if {$value eq "hold"} {
            set value $state
        }
        lappend outcomes $value
    }
    set outcomes [lsort -unique $outcomes]
    if {[llength $outcomes] == 1 && $outcomes in {0 1}} {
        return $outcomes
    }
    return x
}

# ==============================================================================
# Primitive table
# ==============================================================================

proc covers {cube minterm} {
    foreach symbol $cube value $minterm {
        if {$symbol ne "?" && $symbol ne $value} {
            return 0
        }
    }
    return 1
}

# Prime cubes of a set of minterms over 0, 1 and x, where ? joins all three
proc prime_cubes {minterms} {
    set current [lsort -unique $minterms]
    set primes {}
    while {[llength $current] > 0} {
        set present [dict create]
        foreach cube $current {
            dict set present $cube 1
        }
        set used   [dict create]
        set merged {}
        foreach cube $current {
            for {set position 0} {$position < [llength $cube]} {incr position} {
                if {[lindex $cube $position] eq "?"} {
                    continue
                }
                set variants [lmap value {0 1 x} {lreplace $cube $position $position $value}]
                set complete 1
                foreach variant $variants {
                    if {![dict exists $present $variant]} {
                        set complete 0
                        break
                    }
                }
                if {$complete} {
                    lappend merged [lreplace $cube $position $position ?]
                    foreach variant $variants {
                        dict set used $variant 1
                    }
                }
            }
        }
        foreach cube $current {
            if {![dict exists $used $cube]} {
                lappend primes $cube
            }
        }
        set current [lsort -unique $merged]
    }
    return $primes
}

proc cube_order {left right} {
    set rank {0 0 1 1 x 2 ? 3}
    foreach a $left b $right {
        set difference [expr {[dict get $rank $a] - [dict get $rank $b]}]
        if {$difference != 0} {
            return $difference
        }
    }
    return 0
}

# Widest primes first, each kept only if it covers a minterm still open
proc cover {minterms} {
    set primes [lsort -command cube_order [prime_cubes $minterms]]
    set primes [lsort -integer -decreasing -index 0 \
                    [lmap cube $primes {list [llength [lsearch -all $cube ?]] $cube}]]
    set open $minterms
    set result {}
    foreach entry $primes {
        set cube [lindex $entry 1]
        set remaining {}
        foreach minterm $open {
            if {![covers $cube $minterm]} {
                lappend remaining $minterm
            }
        }
        if {[llength $remaining] < [llength $open]} {
            lappend result $cube
            set open $remaining
        }
    }
    lsort -command cube_order $result
}

# Rows {inputs output} of a combinational primitive, or {inputs state
# output} of a sequential one, where output - keeps the present value.
# Vectors whose output stays undecided get no row, so the primitive gives x.
proc primitive_rows {cell} {
    set count [llength [cells::inputs $cell]]
    set classes [dict create 1 {} 0 {} - {}]

    foreach vector [ternary_vectors $count] {
        if {![cells::hysteresis $cell]} {
            set value [next_output $cell $vector x]
            if {$value ne "x"} {
                dict lappend classes $value $vector
            }
            continue
        }
        set after [dict create]
        foreach state {0 1 x} {
            dict set after $state [next_output $cell $vector $state]
        }
        if {[dict get $after 0] eq "0" && [dict get $after 1] eq "1"} {
            dict lappend classes - [concat $vector ?]
            continue
        }
        dict for {state value} $after {
            if {$value ne "x"} {
                dict lappend classes $value [concat $vector $state]
            }
        }
    }

    set rows {}
    dict for {value minterms} $classes {
        if {[llength $minterms] == 0} {
            continue
        }
        foreach cube [cover $minterms] {
            if {[cells::hysteresis $cell]} {
                lappend rows [list [lrange $cube 0 end-1] [lindex $cube end] $value]
            } else {
                lappend rows [list $cube $value]
            }
        }
    }
    return $rows
}

proc primitive_name {cell} {
    return ${cell}_table
}

proc primitive_text {cell} {
    set inputs [cells::inputs $cell]
    set output [cells::outputs $cell]
    set sequential [cells::hysteresis $cell]

    set widths [lmap pin $inputs {expr {max([string length $pin], 1)}}]
    set state_width [expr {max([string length $output], 1)}]

    set lines {}
    lappend lines "primitive [primitive_name $cell] ([join [concat $output $inputs] {, }]);"
    lappend lines "    output $output;"
    if {$sequential} {
        lappend lines "    reg    $output;"
    }
    lappend lines "    input  [join $inputs {, }];"
    lappend lines ""
    lappend lines "    table"

    set heading [lmap pin $inputs width $widths {format %-*s $width $pin}]
    if {$sequential} {
        lappend lines "    // [join $heading {  }]  :  [format %-*s $state_width $output]  :  $output+"
    } else {
        lappend lines "    // [join $heading {  }]  :  $output"
    }
    foreach row [primitive_rows $cell] {
        set symbols [lmap symbol [lindex $row 0] width $widths {format %-*s $width $symbol}]
        if {$sequential} {
            set state [format %-*s $state_width [lindex $row 1]]
            lappend lines "       [join $symbols {  }]  :  $state  :  [lindex $row 2] ;"
        } else {
            lappend lines "       [join $symbols {  }]  :  [lindex $row 1] ;"
        }
    }

    lappend lines "    endtable"
    lappend lines "endprimitive"
    join $lines \n
}

# ==============================================================================
# Delays from the Liberty
# ==============================================================================

proc check_units {library path} {
    set unit [liberty::attribute $library time_unit]
    if {$unit ne "1ns"} {
        error "$path: time_unit is '$unit', expected 1ns to match the timescale"
    }
    set entries [liberty::complex $library capacitive_load_unit]
    set arguments [lindex $entries 0]
    if {[llength $entries] != 1 || [llength $arguments] != 2
        || ![string is double -strict [lindex $arguments 0]]
        || [lindex $arguments 0] != 1
        || [string tolower [lindex $arguments 1]] ni {pf ff}} {
        error "$path: capacitive_load_unit '$entries' is not 1 pf or 1 ff"
    }
    return [string map {pf pF ff fF} [string tolower [lindex $arguments 1]]]
}

# Value at the middle point of a table's own indices, with that point as a
# dict from variable to index value. An even count of points takes the
# lower of the two middle ones.
proc middle_point {table where} {
    global axis_names
    set point    [dict create]
    set position {}
    foreach axis {1 2} {
        set variable [dict get $table variable_$axis]
        set index    [dict get $table index_$axis]
        if {![dict exists $axis_names $variable]} {
            error "$where: variable_$axis is '$variable', expected input_net_transition or total_output_net_capacitance"
        }
        if {[llength $index] == 0} {
            error "$where: the table has no index_$axis"
        }
        if {[dict exists $point $variable]} {
            error "$where: both indices are $variable"
        }
        set middle [expr {([llength $index] - 1) / 2}]
        dict set point $variable [lindex $index $middle]
        lappend position $middle
    }
    list [lindex [dict get $table values] {*}$position] $point
}

# Largest figure of one table type over the timing groups of a pin
proc delay {library cell output pin type} {
    set best ""
    foreach entry [liberty::timing_tables $library $cell $output $pin $type] {
        set table [dict get $entry table]
        lassign [middle_point $table [dict get $table source]] value point
        if {$best eq "" || $value > [lindex $best 0]} {
            set best [list $value $point]
        }
    }
    return $best
}

proc point_text {point unit} {
    global axis_names
    set parts {}
    foreach variable {input_net_transition total_output_net_capacitance} {
        set number [dict get $point $variable]
        set symbol [expr {$variable eq "input_net_transition" ? "ns" : $unit}]
        lappend parts "[dict get $axis_names $variable] $number $symbol"
    }
    join $parts ", "
}

# ==============================================================================
# Module text
# ==============================================================================

proc description {cell} {
    switch -- [cells::kind $cell] {
        threshold {
            set weights [join [lmap {pin weight} [cells::weights $cell] {string cat $pin $weight}] " "]
            set text "threshold [cells::threshold $cell] of $weights"
            if {[cells::hysteresis $cell]} {
                append text ", with hysteresis"
            }
            return $text
        }
        inverter { return "inverter" }
        buffer   { return "buffer" }
        tie      { return "tie cell, constant outputs" }
        tap      { return "well tap, supply ports only" }
        fill     { return "filler, supply ports only" }
    }
}

proc banner {cell} {
    set rule "// [string repeat = 78]"
    list $rule "// $cell.v   [description $cell]" $rule
}

# Supplies of a cell in the kit's port order
proc supply_pins {cell} {
    global power_pins
    set result {}
    foreach pin $power_pins {
        if {$pin in [cells::supplies $cell]} {
            lappend result $pin
        }
    }
    return $result
}

proc port_lines {cell} {
    set signals [join [concat [cells::outputs $cell] [cells::inputs $cell]] ", "]
    set supplies [join [supply_pins $cell] ", "]
    if {$signals eq ""} {
        return [list "`ifdef USE_POWER_PINS" "    $supplies" "`endif"]
    }
    list "    $signals" "`ifdef USE_POWER_PINS" "    , $supplies" "`endif"
}

proc declaration_lines {cell} {
    global supply_nets
    set lines {}
    foreach pin [cells::outputs $cell] {
        lappend lines "    output $pin;"
    }
    foreach pin [cells::inputs $cell] {
        lappend lines "    input  $pin;"
    }
    set supplies [supply_pins $cell]
    lappend lines "`ifdef USE_POWER_PINS"
    foreach pin $supplies {
        lappend lines "    input  $pin;"
    }
    lappend lines "`else"
    foreach pin $supplies {
        lappend lines "    [dict get $supply_nets $pin] $pin;"
    }
    lappend lines "`endif"
    return $lines
}

proc module_text {cell body} {
    set lines {}
    lappend lines "`celldefine"
    lappend lines "module $cell ("
    lappend lines {*}[port_lines $cell]
    lappend lines ");"
    lappend lines {*}[declaration_lines $cell]
    if {[llength $body] > 0} {
        lappend lines "" {*}$body
    }
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    join $lines \n
}

proc cell_text {cell library liberty_path} {
    global script_name
    set kind [cells::kind $cell]
    set inputs [cells::inputs $cell]
    set outputs [cells::outputs $cell]

    set header [banner $cell]
    set body {}
    set primitive ""

    if {[llength $outputs] == 0} {
        lappend header "// Generated by $script_name from tcl/cells.tcl; do not edit."
    } elseif {[llength $inputs] == 0} {
        lappend header "// Generated by $script_name from tcl/cells.tcl; do not edit."
        foreach pin $outputs value [cells::evaluate $cell ""] {
            lappend body "    assign $pin = 1'b$value;"
        }
    } else {
        set output $outputs
        set unit [check_units $library $liberty_path]
        set paths {}
        set points [dict create]
        foreach pin $inputs {
            set figures {}
            foreach type {cell_rise cell_fall} {
                if {[catch {delay $library $cell $output $pin $type} result]} {
                    error "$cell: no $type figure for $pin to $output: $result"
                }
                lassign $result value point
                lappend figures $value
                set text [point_text $point $unit]
                if {![dict exists $points $text] || $pin ni [dict get $points $text]} {
                    dict lappend points $text $pin
                }
            }
            lappend paths "        ($pin => $output) = ([join $figures {, }]);"
        }

        lappend header \
            "// Generated by $script_name from tcl/cells.tcl and" \
            "// [file tail $liberty_path]; do not edit." \
            "//" \
            "// Specify delays are that Liberty's cell_rise and cell_fall at the middle" \
            "// point of each table's own index_1 and index_2, the largest where a pin" \
            "// has several timing groups."
        if {[dict size $points] == 1} {
            lappend header "// Grid point: [lindex [dict keys $points] 0]."
        } else {
            dict for {text pins} $points {
                lappend header "// Grid point of [join $pins {, }]: $text."
            }
        }
        if {[cells::hysteresis $cell]} {
            lappend header "// Set [cells::set_function $cell], reset [cells::reset_function $cell], hold otherwise."
        } else {
            lappend header "// $output = [cells::set_function $cell]."
        }

        set primitive [primitive_text $cell]
        lappend body "    [primitive_name $cell] function_table ($output, [join $inputs {, }]);"
        lappend body ""
        lappend body "    specify"
        lappend body {*}$paths
        lappend body "    endspecify"
    }

    set parts [list [join $header \n] "`timescale 1ns / 1ps\n`default_nettype none"]
    if {$primitive ne ""} {
        lappend parts $primitive
    }
    lappend parts [module_text $cell $body] "`default_nettype wire"
    return "[join $parts \n\n]\n"
}

# ==============================================================================
# Black boxes for Yosys
# ==============================================================================

# Ports in the order of the cell's .SUBCKT line, checked against the table
proc cdl_ports {cdl_dir cell} {
    set path [file join $cdl_dir $cell.cdl]
    if {![file readable $path]} {
        error "$cell: no schematic $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set ports [cells::subckt_ports $text $cell]
    if {[llength $ports] == 0} {
        error "$cell: $path has no .SUBCKT $cell line with ports"
    }

    set expected [concat [cells::inputs $cell] [cells::supplies $cell] [cells::outputs $cell]]
    if {[llength $ports] != [llength $expected] || [lsort $ports] ne [lsort $expected]} {
        error "$cell: $path has ports '$ports', the cell table gives '$expected'"
    }
    return $ports
}

proc blackbox_module {cell ports} {
    set lines [list "(* blackbox *)"]
    if {[llength $ports] == 0} {
        lappend lines "module $cell ();"
    } else {
        lappend lines "module $cell ("
        set declarations {}
        foreach pin $ports {
            set direction [expr {$pin in [cells::outputs $cell] ? "output" : "input "}]
            lappend declarations "    $direction wire $pin"
        }
        lappend lines [join $declarations ",\n"] ");"
    }
    lappend lines "endmodule"
    join $lines \n
}

proc blackbox_text {name cells ports_of cdl_dir supplies} {
    global script_name
    set rule "// [string repeat = 78]"
    if {$supplies} {
        set title "black boxes of the cells, with supply pins"
        set order [list \
            "// Ports follow the .SUBCKT line of cdl/CELL.cdl: inputs, then those of" \
            "// VGND, VNB, VPB and VPWR that the cell has, then outputs. A netlist that" \
            "// Yosys write_spice makes from them connects to the schematic, so LVS" \
            "// and ngspice need no reordering."]
    } else {
        set title "black boxes of the cells, no supply pins"
        set order [list \
            "// Ports follow the .SUBCKT line of cdl/CELL.cdl with the supply pins" \
            "// left out: inputs, then outputs. Tap and fillers have no ports."]
    }
    set header [list $rule "// $name   $title" $rule \
        "// Generated by $script_name from tcl/cells.tcl and [file tail $cdl_dir]/; do not edit." \
        "//" {*}$order \
        "// The Icarus models in verilog/CELL.v list O first, so instances must" \
        "// connect by name."]

    set parts [list [join $header \n] "`timescale 1ns / 1ps"]
    foreach cell $cells {
        set ports {}
        foreach pin [dict get $ports_of $cell] {
            if {$supplies || $pin ni [cells::supplies $cell]} {
                lappend ports $pin
            }
        }
        lappend parts [blackbox_module $cell $ports]
    }
    return "[join $parts \n\n]\n"
}

# Both files are renamed only once both are written.
proc write_blackboxes {cdl_dir outdir cells} {
    set ports_of [dict create]
    foreach cell $cells {
        if {[dict exists $ports_of $cell]} {
            error "$cell is listed twice"
        }
        dict set ports_of $cell [cdl_ports $cdl_dir $cell]
    }
    set files [dict create \
        obthr12__blackbox.v    [blackbox_text obthr12__blackbox.v $cells $ports_of $cdl_dir 0] \
        obthr12__blackbox_pp.v [blackbox_text obthr12__blackbox_pp.v $cells $ports_of $cdl_dir 1]]

    file mkdir $outdir
    dict for {name text} $files {
        set channel [open [file join $outdir $name.tmp] w]
        puts -nonewline $channel $text
        close $channel
    }
    dict for {name text} $files {
        file rename -force [file join $outdir $name.tmp] [file join $outdir $name]
    }
}

# ==============================================================================
# Main
# ==============================================================================

proc write_cell {cell library liberty_path outdir} {
    set text [cell_text $cell $library $liberty_path]
    set path [file join $outdir $cell.v]
    set temporary $path.tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc usage {} {
    global script_name
    puts stderr "usage: tclsh $script_name LIBERTY OUTDIR CELL ..."
    puts stderr "       tclsh $script_name -blackbox CDLDIR OUTDIR CELL ..."
    exit 2
}

set blackbox [expr {[lindex $argv 0] eq "-blackbox"}]
if {$blackbox} {
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 3} {
    usage
}
lassign $argv source outdir
set cell_names [lrange $argv 2 end]

if {[catch {
    foreach cell $cell_names {
        cells::record $cell
    }
    if {$blackbox} {
        write_blackboxes $source $outdir $cell_names
    } else {
        set library [liberty::read $source]
        file mkdir $outdir
        foreach cell $cell_names {
            write_cell $cell $library $source $outdir
        }
    }
} message]} {
    foreach name [concat $cell_names obthr12__blackbox obthr12__blackbox_pp] {
        file delete [file join $outdir $name.v.tmp]
    }
    puts stderr "verilog.tcl: $message"
    exit 1
}
