# ==============================================================================
# liberty.tcl   Liberty text of one corner
# ==============================================================================

namespace eval libfile {}

proc libfile::number {value} {
    format %.6g $value
}

proc libfile::list_text {values} {
    set items {}
    foreach value $values {
        lappend items [format %.7f $value]
    }
    return "\"[join $items {, }]\""
}

proc libfile::name {corner} {
    return "obthr12__[dict get $corner suffix]"
}

# Liberty form of a sum of products from the cell table (a*b+c, !a)
proc libfile::expression {text} {
    set terms {}
    foreach term [split $text +] {
        lappend terms "([join [split $term *] {&}])"
    }
    join $terms { | }
}

# Name shared by every drive of one function, so that a resizer can swap
# them: or2 for any threshold 1 gate, g22 for a C-element, g24w2 where
# input a weighs 2, th23 for a 2-of-3 gate without hysteresis. Weights are
# spelt out up to the last one above 1.
proc libfile::footprint {cell} {
    switch -- [cells::kind $cell] {
        inverter  { return inv }
        buffer    { return buf }
        tie       { return tie }
        threshold {}
        default {
            error "$cell: a [cells::kind $cell] cell has no Liberty footprint"
        }
    }
    set inputs    [cells::inputs $cell]
    set threshold [cells::threshold $cell]
    if {$threshold == 1} {
        return or[llength $inputs]
    }

    set name [expr {[cells::hysteresis $cell] ? "g" : "th"}]$threshold[llength $inputs]
    set weights [lmap pin $inputs {cells::weight $cell $pin}]
    while {[llength $weights] > 0 && [lindex $weights end] == 1} {
        set weights [lrange $weights 0 end-1]
    }
    if {[llength $weights] > 0} {
        append name w[join $weights ""]
    }
    return $name
}

proc libfile::when {cell vector output} {
    set literals {}
    foreach pin [cells::inputs $cell] bit [split $vector ""] {
        lappend literals [expr {$bit ? $pin : "!$pin"}]
    }
    if {[cells::hysteresis $cell]} {
        set pin [cells::outputs $cell]
        lappend literals [expr {$output ? $pin : "!$pin"}]
    }
    join $literals &
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

proc libfile::table {indent kind template index_1 index_2 rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind (\"$template\") \{"]
    lappend lines "$pad    index_1([list_text $index_1]);"
    if {$index_2 ne ""} {
        lappend lines "$pad    index_2([list_text $index_2]);"
        set texts {}
        foreach row $rows {
            lappend texts [list_text $row]
        }
        lappend lines "$pad    values([join $texts ", \\\n$pad           "]);"
    } else {
        lappend lines "$pad    values([list_text $rows]);"
    }
    lappend lines "$pad\}"
    return $lines
}

proc libfile::statetable {cell} {
    set inputs [cells::inputs $cell]
    set rows {}
    foreach {vector value} [cells::truth_table $cell] {
        set levels {}
        foreach bit [split $vector ""] {
            lappend levels [expr {$bit ? "H" : "L"}]
        }
        switch -- $value {
            1    { set next H }
            0    { set next L }
            hold { set next N }
        }
        lappend rows "[join $levels] : - : $next"
    }
    set lines [list "        statetable (\"[join $inputs]\", \"IQ\") \{"]
    lappend lines "            table : \"[join $rows ", \\\n                     "]\";"
    lappend lines "        \}"
    return $lines
}

proc libfile::pg_pins {} {
    set lines {}
    foreach {pin type bias} {
        VGND primary_ground VNB
        VNB  pwell          ""
        VPB  nwell          ""
        VPWR primary_power  VPB
    } {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";"
        if {$bias ne ""} {
            lappend lines "            related_bias_pin : \"$bias\";"
        } else {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "            voltage_name : \"$pin\";" "        \}"
    }
    return $lines
}

# Constant outputs, one static state and no timing
proc libfile::tie_cell {corner cell data area} {
    set vdd [dict get $corner vdd]
    set states [dict get $data leakage]
    if {[llength $states] != 2} {
        error "$cell: a tie needs exactly one static state, found [expr {[llength $states] / 2}]"
    }
    set power [expr {[lindex $states 1] * $vdd * 1e9}]
    set lines [list "    cell (\"$cell\") \{" \
        "        area : $area;" \
        "        cell_footprint : \"[footprint $cell]\";" \
        "        cell_leakage_power : [number $power];"]
    lappend lines {*}[pg_pins]
    foreach pin [cells::outputs $cell] value [cells::evaluate $cell ""] {
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"output\";" \
            "            function : \"$value\";" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc libfile::cell {corner cell data area} {
    if {[cells::kind $cell] eq "tie"} {
        return [tie_cell $corner $cell $data $area]
    }
    set vdd [dict get $corner vdd]
    set slews [dict get $data slews]
    set loads [dict get $data loads]
    set output [cells::outputs $cell]

    set lines [list "    cell (\"$cell\") \{"]

    # leakage
    set total 0.0
    set count 0
    foreach {state current} [dict get $data leakage] {
        lassign $state vector value
        set power [expr {$current * $vdd * 1e9}]
        lappend lines "        leakage_power () \{" \
            "            value : [number $power];" \
            "            when : \"[when $cell $vector $value]\";" \
            "        \}"
        set total [expr {$total + $power}]
        incr count
    }
    lappend lines "        area : $area;"
    lappend lines "        cell_footprint : \"[footprint $cell]\";"
    lappend lines "        cell_leakage_power : [number [expr {$total / $count}]];"
    lappend lines {*}[pg_pins]
    if {[cells::hysteresis $cell]} {
        lappend lines {*}[statetable $cell]
    }

    # inputs
    foreach pin [cells::inputs $cell] {
        set rise [::tcl::mathfunc::max {*}[dict get $data capacitance "$pin rise"]]
        set fall [::tcl::mathfunc::max {*}[dict get $data capacitance "$pin fall"]]
        lappend lines "        pin (\"$pin\") \{" \
            "            capacitance : [number [expr {max($rise, $fall)}]];" \
            "            direction : \"input\";" \
            "            fall_capacitance : [number $fall];" \
            "            rise_capacitance : [number $rise];" \
            "            max_transition : [number [lindex $slews end]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";"
        set quiet [dict get $data quiet]
        if {[dict exists $quiet "$pin rise"] && [dict exists $quiet "$pin fall"]} {
            lappend lines "            internal_power () \{"
            lappend lines {*}[table 16 fall_power power_inputs_1 $slews "" [dict get $quiet "$pin fall" energy]]
            lappend lines {*}[table 16 rise_power power_inputs_1 $slews "" [dict get $quiet "$pin rise" energy]]
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # output
    lappend lines "        pin (\"$output\") \{" "            direction : \"output\";"
    if {[cells::hysteresis $cell]} {
        lappend lines "            internal_node : \"IQ\";" "            state_function : \"IQ\";"
    } else {
        lappend lines "            function : \"[expression [cells::function $cell]]\";"
    }
    lappend lines "            max_capacitance : [number [lindex $loads end]];" \
        "            max_transition : [number [lindex $slews end]];" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";"

    set arcs [dict get $data arcs]
    foreach pin [cells::inputs $cell] {
        set groups {}
        foreach edge {rise fall} {
            if {[dict exists $arcs "$pin $edge"]} {
                dict set groups $edge [tables::slowest [dict get $arcs "$pin $edge"]]
                set sense [expr {[dict get [lindex [dict get $arcs "$pin $edge"] 0] edge] eq $edge
                    ? "positive_unate" : "negative_unate"}]
            }
        }
        if {[dict size $groups] != 2} {
            error "$cell: pin $pin needs a rising and a falling arc to $output, found: [dict keys $groups]"
        }

        lappend lines "            internal_power () \{"
        lappend lines {*}[table 16 fall_power power_outputs_1 $slews $loads [dict get $groups fall energy]]
        lappend lines "                related_pin : \"$pin\";"
        lappend lines {*}[table 16 rise_power power_outputs_1 $slews $loads [dict get $groups rise energy]]
        lappend lines "            \}"

        lappend lines "            timing () \{"
        lappend lines {*}[table 16 cell_fall del_1_7_7 $slews $loads [dict get $groups fall delay]]
        lappend lines {*}[table 16 cell_rise del_1_7_7 $slews $loads [dict get $groups rise delay]]
        lappend lines {*}[table 16 fall_transition del_1_7_7 $slews $loads [dict get $groups fall transition]]
        lappend lines "                related_pin : \"$pin\";"
        lappend lines {*}[table 16 rise_transition del_1_7_7 $slews $loads [dict get $groups rise transition]]
        lappend lines "                timing_sense : \"$sense\";" \
            "                timing_type : \"combinational\";" \
            "            \}"
    }
    lappend lines "        \}" "    \}"
    return $lines
}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

proc libfile::library {corner cells data areas} {
    set name [name $corner]
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set conditions [dict get $corner suffix]
    set low  [number [expr {$::setup::slew_low * 100}]]
    set high [number [expr {$::setup::slew_high * 100}]]
    set half [number [expr {$::setup::delay_threshold * 100}]]
    set numbers {}
    for {set i 1} {$i <= $::setup::points} {incr i} {
        lappend numbers $i
    }
    set index [join $numbers {, }]

    set lines [list \
        "/* Generated by tcl/char/characterise.tcl from ngspice runs on the netlists" \
        "   of signoff extract, corner [dict get $corner name]; do not edit. */" \
        "library (\"$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1.0, \"pf\");" \
        "    input_threshold_pct_rise : $half;" \
        "    input_threshold_pct_fall : $half;" \
        "    output_threshold_pct_rise : $half;" \
        "    output_threshold_pct_fall : $half;" \
        "    slew_lower_threshold_pct_rise : $low;" \
        "    slew_lower_threshold_pct_fall : $low;" \
        "    slew_upper_threshold_pct_rise : $high;" \
        "    slew_upper_threshold_pct_fall : $high;" \
        "    slew_derate_from_library : 1.0;" \
        "    nom_process : 1.0;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    voltage_map (\"VPWR\", $vdd);" \
        "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VGND\", 0.0);" \
        "    voltage_map (\"VNB\", 0.0);" \
        "    default_cell_leakage_power : 0.0;" \
        "    default_fanout_load : 1.0;" \
        "    default_inout_pin_cap : 0.0;" \
        "    default_input_pin_cap : 0.0;" \
        "    default_output_pin_cap : 0.0;" \
        "    default_leakage_power_density : 0.0;" \
        "    default_max_transition : [number [lindex [setup::slews] end]];" \
        "    default_operating_conditions : \"$conditions\";" \
        "    operating_conditions (\"$conditions\") \{" \
        "        process : 1.0;" \
        "        temperature : $temp;" \
        "        voltage : $vdd;" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    lu_table_template (\"del_1_7_7\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"$index\");" \
        "        index_2 (\"$index\");" \
        "    \}" \
        "    power_lut_template (\"power_inputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        index_1 (\"$index\");" \
        "    \}" \
        "    power_lut_template (\"power_outputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"$index\");" \
        "        index_2 (\"$index\");" \
        "    \}"]
    foreach cell $cells {
        lappend lines {*}[cell $corner $cell [dict get $data $cell] [dict get $areas $cell]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}
