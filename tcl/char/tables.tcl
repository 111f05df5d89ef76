# ==============================================================================
# tables.tcl   Liberty tables from the measured values
# ==============================================================================

namespace eval tables {}

# ------------------------------------------------------------------------------
# Measurement names
# ------------------------------------------------------------------------------

proc tables::expected_names {circuits} {
    set names {}
    set capacitance_tag [deck::point_tag {*}$::setup::capacitance_point]
    foreach circuit $circuits {
        set id [dict get $circuit id]
        switch -- [dict get $circuit role] {
            leakage {
                lappend names l$id
                for {set index 0} {$index < [llength [cells::outputs [dict get $circuit cell]]]} {incr index} {
                    lappend names h${id}_$index
                }
                continue
            }
            arc {
                set kinds {q d t f}
            }
            quiet {
                set kinds {q}
            }
        }
        set columns [expr {[dict get $circuit role] eq "arc" ? $::setup::points : 1}]
        for {set i 0} {$i < $::setup::points} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                foreach kind $kinds {
                    lappend names $kind$id[deck::point_tag $i $j]
                }
            }
        }
        lappend names c$id
    }
    return $names
}

# ------------------------------------------------------------------------------
# Areas from the LEF abstracts
# ------------------------------------------------------------------------------

proc tables::areas {lefdir cells} {
    set result {}
    foreach cell $cells {
        set path [file join $lefdir $cell.lef]
        if {![file readable $path]} {
            error "no LEF: $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regexp "MACRO $cell\\M.*?\\n\\s*SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $text -> width height]} {
            error "$path: no SIZE in MACRO $cell"
        }
        dict set result $cell [format %.4f [expr {$width * $height}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc tables::value {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error "no measurement $name"
    }
    dict get $values $name
}

# Every static state's outputs where the circuit set them, within a tenth
# of the supply. An operating point that ngspice reaches by gmin stepping
# can release a held state, and the leakage of the other state would then
# stand in the Liberty.
proc tables::held_states {circuits values} {
    foreach circuit $circuits {
        if {[dict get $circuit role] ne "leakage"} {
            continue
        }
        set id [dict get $circuit id]
        foreach level [dict get $circuit before] index [lsearch -all [dict get $circuit before] *] {
            set held [value $values h${id}_$index]
            if {abs($held - $level) > 0.1} {
                error "static state $id, [dict get $circuit cell] at [dict get $circuit vector_before]:\
                    output $index settled at $held of the supply, not at $level"
            }
        }
    }
}

# Leakage current of every static state, by cell, vector and output
proc tables::leakage_currents {circuits values} {
    held_states $circuits $values
    set result {}
    foreach circuit $circuits {
        if {[dict get $circuit role] ne "leakage"} {
            continue
        }
        set current [value $values l[dict get $circuit id]]
        dict set result [dict get $circuit cell] \
            "[dict get $circuit vector_before] [dict get $circuit before]" $current
    }
    return $result
}

# Energy drawn from the supply between the input edge and the stop time,
# less the leakage of the state before the edge, in pJ
proc tables::event_energy {charge vdd leakage stop} {
    set window [expr {($stop - $::setup::edge_at) * 1e-9}]
    expr {(-$charge * $vdd - $leakage * $vdd * $window) * 1e12}
}

# Per cell: arcs by pin and output edge with their 7 x 7 tables, quiet-edge
# energies by pin and edge, pin capacitance and leakage states.
proc tables::build {corner cells circuits values} {
    set vdd  [dict get $corner vdd]
    set name [dict get $corner name]
    set leakage [leakage_currents $circuits $values]
    set capacitance_tag [deck::point_tag {*}$::setup::capacitance_point]

    set data {}
    foreach cell $cells {
        dict set data $cell slews [setup::slews]
        dict set data $cell loads [setup::loads [deck::drive $cell]]
        dict set data $cell arcs {}
        dict set data $cell quiet {}
        dict set data $cell capacitance {}
        dict set data $cell leakage [dict get $leakage $cell]
    }

    foreach circuit $circuits {
        set role [dict get $circuit role]
        if {$role eq "leakage"} {
            continue
        }
        set id   [dict get $circuit id]
        set cell [dict get $circuit cell]
        set pin  [dict get $circuit pin]
        set edge [dict get $circuit edge]
        set loads [dict get $data $cell loads]
        set state_leakage [dict get $leakage $cell "[dict get $circuit vector_before] [dict get $circuit before]"]

        # pin capacitance, charge over swing
        set charge [value $values c$id]
        set capacitance [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
        if {$capacitance <= 0} {
            error "$cell pin $pin: input charge $charge C has the wrong sign for a $edge edge"
        }
        dict set circuit capacitance $capacitance

        set delay {}
        set transition {}
        set energy {}
        set columns [expr {$role eq "arc" ? $::setup::points : 1}]
        for {set i 0} {$i < $::setup::points} {incr i} {
            set delay_row {}
            set transition_row {}
            set energy_row {}
            for {set j 0} {$j < $columns} {incr j} {
                set tag [deck::point_tag $i $j]
                set stop [setup::stop_time $name $i $j]
                set event [event_energy [value $values q$id$tag] $vdd $state_leakage $stop]
                if {$role eq "arc"} {
                    set rise [expr {[dict get $circuit output_edge] eq "rise"}]
                    set final [value $values f$id$tag]
                    set target [expr {$rise ? $vdd : 0.0}]
                    if {abs($final - $target) > $::setup::settled_share * $vdd} {
                        error "$cell $pin $edge at point $tag: O ends at $final V, not settled by the stop time"
                    }
                    if {$rise} {
                        set event [expr {$event - [lindex $loads $j] * 1e-12 * $vdd * $vdd * 1e12}]
                    }
                    lappend delay_row [expr {[value $values d$id$tag] * 1e9}]
                    lappend transition_row [expr {[value $values t$id$tag] * 1e9}]
                }
                lappend energy_row $event
            }
            lappend delay $delay_row
            lappend transition $transition_row
            lappend energy $energy_row
        }

        if {$role eq "arc"} {
            dict set circuit delay $delay
            dict set circuit transition $transition
            dict set circuit energy $energy
            set key "$pin [dict get $circuit output_edge]"
            set arcs [dict get $data $cell arcs]
            dict lappend arcs $key $circuit
            dict set data $cell arcs $arcs
        } else {
            set column {}
            foreach row $energy {
                lappend column [lindex $row 0]
            }
            dict set circuit energy $column
            set quiet [dict get $data $cell quiet]
            dict set quiet "$pin $edge" $circuit
            dict set data $cell quiet $quiet
        }

        set capacitances [dict get $data $cell capacitance]
        dict lappend capacitances "$pin $edge" $capacitance
        dict set data $cell capacitance $capacitances
    }
    return $data
}

# ------------------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------------------

# The table of each grid point comes from the side state with the longest
# delay there, and its transition and energy go with it.
proc tables::slowest {arcs} {
    if {[llength $arcs] == 0} {
        error "no arcs to choose from"
    }
    set first [lindex $arcs 0]
    set rows [llength [dict get $first delay]]
    set result [dict create delay {} transition {} energy {}]
    for {set i 0} {$i < $rows} {incr i} {
        set delay_row {}
        set transition_row {}
        set energy_row {}
        set columns [llength [lindex [dict get $first delay] $i]]
        for {set j 0} {$j < $columns} {incr j} {
            set best ""
            foreach arc $arcs {
                set delay [lindex [dict get $arc delay] $i $j]
                if {![string is double -strict $delay]} {
                    error "delay at $i $j is not a number: '$delay'"
                }
                if {$best eq "" || $delay > [lindex [dict get $best delay] $i $j]} {
                    set best $arc
                }
            }
            lappend delay_row [lindex [dict get $best delay] $i $j]
            lappend transition_row [lindex [dict get $best transition] $i $j]
            lappend energy_row [lindex [dict get $best energy] $i $j]
        }
        dict lappend result delay $delay_row
        dict lappend result transition $transition_row
        dict lappend result energy $energy_row
    }
    return $result
}

# ------------------------------------------------------------------------------
# Lookup between grid points
# ------------------------------------------------------------------------------

# Position of a value on an ascending axis as a lower index and a fraction.
# A value past either end is refused rather than extrapolated.
proc tables::axis_position {axis value} {
    set count [llength $axis]
    if {$count < 2} {
        error "axis needs two points at least: $axis"
    }
    set first [lindex $axis 0]
    set last  [lindex $axis end]
    if {$value < $first || $value > $last} {
        error "$value lies outside the axis $first to $last"
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set low  [lindex $axis $i]
        set high [lindex $axis [expr {$i + 1}]]
        if {$high <= $low} {
            error "axis is not ascending: $axis"
        }
        if {$value <= $high} {
            return [list $i [expr {($value - $low) / double($high - $low)}]]
        }
    }
}

# Bilinear value of a table with rows on index_1 and columns on index_2
proc tables::lookup {index_1 index_2 rows slew load} {
    lassign [axis_position $index_1 $slew] i u
    lassign [axis_position $index_2 $load] j v
    set i2 [expr {min($i + 1, [llength $index_1] - 1)}]
    set j2 [expr {min($j + 1, [llength $index_2] - 1)}]
    set a [lindex $rows $i $j]
    set b [lindex $rows $i $j2]
    set c [lindex $rows $i2 $j]
    set d [lindex $rows $i2 $j2]
    expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}
}
