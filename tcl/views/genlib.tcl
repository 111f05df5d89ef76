# ==============================================================================
# genlib.tcl   GENLIB of the logic cells, in the conventions of ATN_OPT's thr.lib
# ==============================================================================
#
# usage: tclsh tcl/views/genlib.tcl LIBERTY LEFDIR OUTPUT CELL ...
#
# One GATE line a logic cell with its area from the LEF and its set function
# from tcl/cells.tcl, and one PIN line an input with figures from the tt
# Liberty, as architecture section 4.1 gives them:
#
#   PIN name phase input_load max_load rise_block rise_fanout fall_block fall_fanout
#
# Block delay is the Liberty delay at the reference input transition,
# extrapolated to zero load along the line through the two smallest loads of
# the table, and fanout delay is that line's slope. Rise and fall are the
# output's edges, cell_rise and cell_fall. A sequential cell is written by
# its set function, as thr.lib writes g22 as AND2 (the ATN_OPT toolset
# document, "Digression: How to Model Sequential Threshold Cells").

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here .. cells.tcl]
source [file join $here .. char tables.tcl]

set script_name tcl/views/genlib.tcl

# Printed digits of each figure; tcl/views/check_genlib.tcl reads them back
# from the file, not from here.
array set digits {area 4 load 5 block 5 fanout 6}

# ==============================================================================
# Figures from the Liberty
# ==============================================================================

proc increasing {values} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            return 0
        }
    }
    return 1
}

# Block delay, fanout delay and largest load, in ns and fF, of one delay
# table at the reference transition
proc delay_line {table reference femtofarads nanoseconds} {
    lassign [liberty::delay_axes $table] transitions loads swapped
    set where [dict get $table source]
    if {[llength $loads] < 2 || ![increasing $loads] || ![increasing $transitions]} {
        error "$where: the axes must rise and hold at least two loads"
    }
    set row [lsearch -exact $transitions $reference]
    if {$row < 0} {
        error "$where: reference transition $reference is not a point of the transition axis"
    }
    set values [dict get $table values]
    foreach column {0 1} {
        set position [expr {$swapped ? [list $column $row] : [list $row $column]}]
        lappend delays [expr {[lindex $values {*}$position] * $nanoseconds}]
        lappend points [expr {[lindex $loads $column] * $femtofarads}]
    }
    lassign $delays first second
    lassign $points near far
    set slope [expr {($second - $first) / ($far - $near)}]
    set block [expr {$first - $slope * $near}]
    list $block $slope [expr {[lindex $loads end] * $femtofarads}]
}

# The middle point of the transition axis, as the Liberty prints it, which
# tcl/views/verilog.tcl takes for its specify delays too
proc reference_transition {library cell output input} {
    set table [liberty::timing_table $library $cell $output $input cell_rise]
    set transitions [lindex [liberty::delay_axes $table] 0]
    lindex $transitions [expr {([llength $transitions] - 1) / 2}]
}

proc phase {cell} {
    expr {[cells::kind $cell] eq "inverter" ? "INV" : "NONINV"}
}

proc figure {name value} {
    global digits
    format %.$digits($name)f $value
}

# The PIN line of one input
proc pin_line {library cell output input reference femtofarads nanoseconds} {
    set rise [liberty::timing_table $library $cell $output $input cell_rise]
    set fall [liberty::timing_table $library $cell $output $input cell_fall]
    lassign [delay_line $rise $reference $femtofarads $nanoseconds] rise_block rise_fanout rise_max
    lassign [delay_line $fall $reference $femtofarads $nanoseconds] fall_block fall_fanout fall_max
    if {[dict get $rise index_1] ne [dict get $fall index_1]
        || [dict get $rise index_2] ne [dict get $fall index_2]} {
        error "$cell/$output from $input: cell_rise and cell_fall have different axes"
    }
    set load [expr {[liberty::capacitance $library $cell $input] * $femtofarads}]
    join [list PIN $input [phase $cell] [figure load $load] [figure load $rise_max] \
              [figure block $rise_block] [figure fanout $rise_fanout] \
              [figure block $fall_block] [figure fanout $fall_fanout]] " "
}

# ==============================================================================
# File
# ==============================================================================

proc genlib_text {library liberty_path lefdir cells} {
    global script_name
    set femtofarads [liberty::femtofarads $library]
    set nanoseconds [liberty::nanoseconds $library]
    set areas [tables::areas $lefdir $cells]

    set first [lindex $cells 0]
    set reference [reference_transition $library $first [cells::outputs $first] \
                       [lindex [cells::inputs $first] 0]]

    # The two smallest loads of each cell's axis, in fF, with the cells
    # that have them
    set pairs [dict create]
    set gates {}
    foreach cell $cells {
        set output [cells::outputs $cell]
        set function [cells::set_function $cell]
        lappend gates "GATE $cell [figure area [dict get $areas $cell]] $output=$function;"
        foreach input [cells::inputs $cell] {
            if {[reference_transition $library $cell $output $input] ne $reference} {
                error "$cell/$output from $input: the transition axis differs from $first's"
            }
            lappend gates [pin_line $library $cell $output $input $reference $femtofarads $nanoseconds]
            set table [liberty::timing_table $library $cell $output $input cell_rise]
            set pair [lmap load [lrange [lindex [liberty::delay_axes $table] 1] 0 1] {
                format %g [expr {$load * $femtofarads}]
            }]
            if {![dict exists $pairs $pair] || $cell ni [dict get $pairs $pair]} {
                dict lappend pairs $pair $cell
            }
        }
    }
    set extrapolations {}
    dict for {pair names} $pairs {
        lappend extrapolations "#   [join $pair { and }] fF: [join $names {, }]"
    }

    set lines [list \
        "# Generated by $script_name from tcl/cells.tcl, $lefdir/*.lef and" \
        "# [file tail $liberty_path]; do not edit." \
        "#" \
        "# obthr12 threshold cells in the GENLIB format of ATN_OPT's thr.lib. A cell" \
        "# that holds state is written by its set function, g22 as AND2." \
        "# Units: area um2; input load and maximum load fF; block delay ns; fanout" \
        "# delay ns/fF." \
        "# Reference input transition: $reference ns" \
        "# Block delay: the Liberty delay (cell_rise for rise, cell_fall for fall)" \
        "# at the reference transition, extrapolated linearly to zero load from the" \
        "# two smallest loads of the cell's axis; fanout delay: the slope between" \
        "# them. The two loads:" \
        {*}$extrapolations \
        "# Maximum load: the largest load of the Liberty axis." \
        "# PIN name phase input_load max_load rise_block rise_fanout fall_block fall_fanout" \
        "" \
        {*}$gates]
    return [join $lines \n]\n
}

# ==============================================================================
# Main
# ==============================================================================

proc usage {} {
    global script_name
    puts stderr "usage: tclsh $script_name LIBERTY LEFDIR OUTPUT CELL ..."
    exit 2
}

if {[llength $argv] < 4} {
    usage
}
lassign $argv liberty_path lefdir output
set cell_names [lrange $argv 3 end]
set temporary $output.tmp

if {[catch {
    foreach cell $cell_names {
        cells::record $cell
    }
    set logic {}
    foreach cell $cell_names {
        if {$cell in [cells::logic_cells]} {
            lappend logic $cell
        }
    }
    if {[llength $logic] == 0} {
        error "no logic cell among: $cell_names"
    }
    set text [genlib_text [liberty::read $liberty_path] $liberty_path $lefdir $logic]
    file mkdir [file dirname $output]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $output
} message]} {
    file delete $temporary
    puts stderr "genlib.tcl: $message"
    exit 1
}
