# ==============================================================================
# deck.tcl   one ngspice deck per corner, every cell at once
# ==============================================================================

namespace eval deck {}

# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

# Port order of the subcircuit in a netlist from signoff extract
proc deck::ports {path cell} {
    if {![file readable $path]} {
        error "no extracted netlist: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            if {$name eq $cell} {
                return [regexp -all -inline {\S+} $ports]
            }
        }
    }
    error "$path: no .subckt $cell"
}

# ------------------------------------------------------------------------------
# Test circuits
# ------------------------------------------------------------------------------

# One circuit for every arc and quiet edge, and one for every static state.
# Each has its own supply, so its energy and leakage are its own.
proc deck::circuits {cells} {
    set result {}
    set index 0
    foreach cell $cells {
        foreach arc [cells::arcs $cell] {
            incr index
            lappend result [dict merge $arc [dict create id $index cell $cell role arc]]
        }
        foreach edge [cells::quiet_edges $cell] {
            incr index
            lappend result [dict merge $edge [dict create id $index cell $cell role quiet]]
        }
        foreach state [cells::leakage_states $cell] {
            lassign $state vector output
            incr index
            lappend result [dict create id $index cell $cell role leakage \
                vector_before $vector before $output]
        }
    }
    return $result
}

# The tie has no load axis of its own, and its static state is simulated
# with the first load of drive 1 on each output.
proc deck::drive {cell} {
    expr {[cells::kind $cell] eq "tie" ? 1 : [cells::drive $cell]}
}

# A hold state is reached from the rail that its output keeps, so the output
# is set or reset first and the inputs then move to the state.
proc deck::start_vector {cell vector before} {
    if {[cells::evaluate $cell $vector] ne "hold"} {
        return $vector
    }
    string repeat $before [llength [cells::inputs $cell]]
}

proc deck::pwl {vdd first second} {
    variable ::setup::move_at
    variable ::setup::move_ramp
    set start [expr {$first * $vdd}]
    set end   [expr {$second * $vdd}]
    if {$first == $second} {
        return "dc $start"
    }
    format "pwl(0 %g %gn %g %gn %g)" $start $::setup::move_at $start \
        [expr {$::setup::move_at + $::setup::move_ramp}] $end
}

proc deck::output_node {circuit} {
    return "o[dict get $circuit id]"
}

proc deck::supply {circuit} {
    return "vdd[dict get $circuit id]"
}

proc deck::drive_source {circuit} {
    return "vm[dict get $circuit id]"
}

# Output pins and their nodes: a cell of one output drives o$id, and the
# tie drives one node a pin.
proc deck::output_nodes {circuit} {
    set id [dict get $circuit id]
    set outputs [cells::outputs [dict get $circuit cell]]
    set result [dict create]
    foreach pin $outputs {
        dict set result $pin [expr {[llength $outputs] == 1 ? "o$id" : "o${id}_$pin"}]
    }
    return $result
}

# Netlist lines of one circuit
proc deck::circuit_lines {circuit ports vdd load} {
    set id     [dict get $circuit id]
    set cell   [dict get $circuit cell]
    set role   [dict get $circuit role]
    set vector [dict get $circuit vector_before]
    set start  [start_vector $cell $vector [dict get $circuit before]]

    set lines [list "* $id: $cell $role [describe $circuit]"]
    lappend lines "vdd$id vdd$id 0 $vdd"
    set nodes {}
    foreach pin [cells::inputs $cell] first [split $start ""] second [split $vector ""] {
        set node "i${id}_$pin"
        dict set nodes $pin $node
        if {$role ne "leakage" && $pin eq [dict get $circuit pin]} {
            lappend lines "vs${id}_$pin ${node}_s 0 [pwl $vdd $first $second]"
            set step [expr {[dict get $circuit edge] eq "rise" ? $vdd : -$vdd}]
            lappend lines "vm$id $node ${node}_s pulse(0 $step ${::setup::edge_at}n 1p 1p 1u 2u)"
        } else {
            lappend lines "vs${id}_$pin $node 0 [pwl $vdd $first $second]"
        }
    }

    set outputs [cells::outputs $cell]
    set output_nodes [output_nodes $circuit]

    set connections {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { lappend connections vdd$id }
            VGND - VNB { lappend connections 0 }
            default {
                if {[dict exists $nodes $port]} {
                    lappend connections [dict get $nodes $port]
                } elseif {[dict exists $output_nodes $port]} {
                    lappend connections [dict get $output_nodes $port]
                } else {
                    error "$cell: port $port of the extracted netlist is no pin of the cell table"
                }
            }
        }
    }
    lappend lines "x$id [join $connections] $cell"
    foreach pin $outputs level [dict get $circuit before] {
        set node [dict get $output_nodes $pin]
        lappend lines "c[string replace $node 0 0 l] $node 0 $load"
        if {$role eq "leakage"} {
            lappend lines ".nodeset v($node)=[expr {$level * $vdd}]"
        }
    }
    return $lines
}

proc deck::describe {circuit} {
    set text ""
    if {[dict exists $circuit pin]} {
        append text "[dict get $circuit pin] [dict get $circuit edge] "
    }
    append text "from [dict get $circuit vector_before] with O=[dict get $circuit before]"
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

proc deck::point_tag {slew_index load_index} {
    return "_$slew_index$load_index"
}

# Measurement lines of one circuit at one grid point, and their names
proc deck::measure_lines {circuit vdd stop tag} {
    set id   [dict get $circuit id]
    set role [dict get $circuit role]
    set node "i${id}_[dict get $circuit pin]"
    set edge [dict get $circuit edge]
    set after [expr {$::setup::edge_at - 0.05}]n
    set half [expr {$vdd * $::setup::delay_threshold}]
    set low  [expr {$vdd * $::setup::slew_low}]
    set high [expr {$vdd * $::setup::slew_high}]

    set lines {}
    lappend lines "meas tran q$id$tag integ i(vdd$id) from=${::setup::edge_at}n to=${stop}n"
    if {$role eq "arc"} {
        set out [dict get $circuit output_edge]
        lappend lines "meas tran d$id$tag trig v($node) val=$half td=$after $edge=1 targ v(o$id) val=$half td=$after $out=1"
        if {$out eq "rise"} {
            lappend lines "meas tran t$id$tag trig v(o$id) val=$low td=$after rise=1 targ v(o$id) val=$high td=$after rise=1"
        } else {
            lappend lines "meas tran t$id$tag trig v(o$id) val=$high td=$after fall=1 targ v(o$id) val=$low td=$after fall=1"
        }
        lappend lines "meas tran f$id$tag find v(o$id) at=[expr {$stop - 0.002}]n"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Returns the main deck, the circuit files of the quiet edges and of the
# static states, and the circuits. The main deck holds the arcs, one
# transient of every arc circuit per grid point with ramps and loads changed
# by alter. The quiet edges need only the first load and the static states
# no transient, so each sits in a circuit of its own that the main deck
# sources after the grid. Each costs one more reading of the models, which is
# less than carrying them through every transient.
proc deck::write {corner cells extracted models options} {
    set vdd   [dict get $corner vdd]
    set name  [dict get $corner name]
    set slews [setup::slews]
    set circuits [circuits $cells]

    set header [list ".lib \"$models\" [dict get $corner process]" ".temp [dict get $corner temp]" {*}$options]
    foreach cell $cells {
        lappend header ".include \"[file join $extracted $cell.spice]\""
    }
    set title "obthr12 characterisation, corner $name, [format %.2f $vdd] V, [dict get $corner temp] C"
    set texts [dict create \
        arc     [list "* $title, arcs" {*}$header] \
        quiet   [list "* $title, quiet edges" {*}$header] \
        leakage [list "* $title, static states" {*}$header {*}$::setup::static_options]]

    foreach circuit $circuits {
        set cell [dict get $circuit cell]
        set ports [ports [file join $extracted $cell.spice] $cell]
        set load [lindex [setup::loads [drive $cell]] 0]
        dict lappend texts [dict get $circuit role] "" {*}[circuit_lines $circuit $ports $vdd $load]
    }

    # arcs over the grid
    set main [dict get $texts arc]
    lappend main "" ".control" "set num_threads=1"
    set capacitance_tag [point_tag {*}$::setup::capacitance_point]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < $::setup::points} {incr j} {
            lappend main "" {*}[grid_point $corner $circuits arc $i $j $capacitance_tag]
        }
    }

    # quiet edges at the first load, where a cell has any
    set roles {}
    foreach circuit $circuits {
        lappend roles [dict get $circuit role]
    }
    if {"quiet" in $roles} {
        lappend main "" "source quiet.cir"
        for {set i 0} {$i < [llength $slews]} {incr i} {
            lappend main "" {*}[grid_point $corner $circuits quiet $i 0 $capacitance_tag]
        }
    }

    # A state that the inputs decide comes from the operating point. A held
    # state is reached as the arcs start, from the rail that O keeps, and
    # settles in a long transient, because the operating point of a held
    # state needs gmin stepping at ff, which released a held O. Each
    # output's level is printed as a share of the supply, so that a lost
    # state is caught.
    lappend main "" "source leakage.cir" "op"
    lappend main {*}[static_prints $circuits $vdd 0 ""]
    lappend main "tran 10p $::setup::static_s 0 $::setup::static_step_s"
    lappend main {*}[static_prints $circuits $vdd 1 {[length(%s)-1]}]
    lappend main ".endc" ".end"

    set files [dict create char.sp "[join $main \n]\n"]
    foreach role {quiet leakage} {
        dict set files $role.cir "[join [dict get $texts $role] \n]\n.end\n"
    }
    return [list $files $circuits]
}

# Leakage and output levels of the static states that are held (1) or that
# the inputs decide (0), each vector read at the given index
proc deck::static_prints {circuits vdd held index} {
    set lines {}
    foreach circuit $circuits {
        if {[dict get $circuit role] ne "leakage"} {
            continue
        }
        set cell [dict get $circuit cell]
        if {([cells::evaluate $cell [dict get $circuit vector_before]] eq "hold") != $held} {
            continue
        }
        set id [dict get $circuit id]
        set current "i(vdd$id)"
        lappend lines "let l$id = -$current[format $index $current]" "print l$id"
        set number 0
        foreach node [dict values [output_nodes $circuit]] {
            set level "v($node)"
            lappend lines "let h${id}_$number = $level[format $index $level]/$vdd" "print h${id}_$number"
            incr number
        }
    }
    return $lines
}

# Control lines of one transient of every circuit of a role
proc deck::grid_point {corner circuits role i j capacitance_tag} {
    set vdd   [dict get $corner vdd]
    set slew  [lindex [setup::slews] $i]
    set ramp  [format %.6g [setup::ramp $slew]]
    set stop  [format %.6g [setup::stop_time [dict get $corner name] $i $j]]
    set tag   [point_tag $i $j]
    set lines [list "echo point $tag slew $slew ramp $ramp stop $stop"]
    set chosen {}
    foreach circuit $circuits {
        if {[dict get $circuit role] eq $role} {
            lappend chosen $circuit
        }
    }
    foreach circuit $chosen {
        set id [dict get $circuit id]
        set step [expr {[dict get $circuit edge] eq "rise" ? $vdd : -$vdd}]
        lappend lines "alter @vm$id\[pulse\] = \[ 0 $step ${::setup::edge_at}n ${ramp}n ${ramp}n 1u 2u \]"
        lappend lines "alter cl$id = [lindex [setup::loads [cells::drive [dict get $circuit cell]]] $j]p"
    }
    lappend lines "tran 1p ${stop}n 0 ${::setup::max_step_ps}p"
    foreach circuit $chosen {
        lappend lines {*}[measure_lines $circuit $vdd $stop $tag]
        if {$tag eq $capacitance_tag} {
            set id [dict get $circuit id]
            lappend lines "meas tran c$id integ i(vm$id) from=${::setup::edge_at}n to=${stop}n"
        }
    }
    return $lines
}
