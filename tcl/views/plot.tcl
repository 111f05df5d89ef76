# ==============================================================================
# plot.tcl   SVG plot of a cell's delay against load
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here .. cells.tcl]

set script_name tcl/views/plot.tcl

# Canvas in px
set canvas_width  640
set canvas_height 400
set left   70
set right  130
set top    40
set bottom 50

set colours {rise #1f5fa8 fall #c0392b}
set dashes  {tt "" ss "6 4"}

# ==============================================================================
# Curves from the Liberty
# ==============================================================================

# Points {load delay} in fF and ps along the row of the middle input
# transition, with that transition in ps
proc curve {library cell input type} {
    set output [cells::outputs $cell]
    set table [liberty::timing_table $library $cell $output $input $type]
    set where [dict get $table source]
    set nanoseconds [liberty::nanoseconds $library]
    set femtofarads [liberty::femtofarads $library]
    set first [dict get $table variable_1]
    set second [dict get $table variable_2]
    if {$first eq "input_net_transition" && $second eq "total_output_net_capacitance"} {
        set transitions [dict get $table index_1]
        set loads [dict get $table index_2]
        set swapped 0
    } elseif {$first eq "total_output_net_capacitance" && $second eq "input_net_transition"} {
        set transitions [dict get $table index_2]
        set loads [dict get $table index_1]
        set swapped 1
    } else {
        error "$where: table variables '$first' and '$second' are not input transition and load"
    }
    if {[llength $loads] < 2 || [llength $transitions] == 0} {
        error "$where: the table needs at least two loads"
    }
    set row [expr {([llength $transitions] - 1) / 2}]
    set values [dict get $table values]
    set points {}
    for {set column 0} {$column < [llength $loads]} {incr column} {
        set position [expr {$swapped ? [list $column $row] : [list $row $column]}]
        set load [expr {[lindex $loads $column] * $femtofarads}]
        if {$load <= 0} {
            error "$where: load [lindex $loads $column] cannot go on a log axis"
        }
        lappend points [list $load [expr {[lindex $values {*}$position] * $nanoseconds * 1000.0}]]
    }
    list $points [expr {[lindex $transitions $row] * $nanoseconds * 1000.0}]
}

# ==============================================================================
# Axes
# ==============================================================================

# 1, 2 and 5 times each power of ten between the limits
proc log_ticks {low high} {
    set result {}
    for {set power [expr {int(floor(log10($low)))}]} {$power <= int(ceil(log10($high)))} {incr power} {
        foreach mantissa {1 2 5} {
            set value [expr {$mantissa * pow(10, $power)}]
            if {$value >= $low * 0.999 && $value <= $high * 1.001} {
                lappend result $value
            }
        }
    }
    return $result
}

# A step of 1, 2 or 5 times a power of ten that gives at most eight ticks
proc linear_step {high} {
    set power [expr {pow(10, floor(log10($high)) - 1)}]
    while 1 {
        foreach mantissa {1 2 5} {
            set step [expr {$mantissa * $power}]
            if {ceil($high / $step) <= 8} {
                return $step
            }
        }
        set power [expr {$power * 10}]
    }
}

proc x_of {load low high} {
    global canvas_width left right
    set plot_width [expr {$canvas_width - $left - $right}]
    expr {$left + $plot_width * log($load / $low) / log($high / $low)}
}

proc y_of {delay ceiling} {
    global canvas_height top bottom
    set plot_height [expr {$canvas_height - $top - $bottom}]
    expr {$top + $plot_height * (1.0 - $delay / $ceiling)}
}

proc number_text {value} {
    string trimright [string trimright [format %.3f $value] 0] .
}

# ==============================================================================
# SVG
# ==============================================================================

# One element from name and value pairs, with text inside or none
proc element {name attributes {text ""}} {
    set parts [list $name]
    foreach {key value} $attributes {
        lappend parts "$key=\"$value\""
    }
    if {$text eq ""} {
        return "  <[join $parts]/>"
    }
    return "  <[join $parts]>$text</$name>"
}

proc svg_text {cell input curves transition sources} {
    global script_name canvas_width canvas_height left right top bottom colours dashes

    set loads {}
    set delays {}
    dict for {key points} $curves {
        foreach point $points {
            lappend loads [lindex $point 0]
            lappend delays [lindex $point 1]
        }
    }
    set low [tcl::mathfunc::min {*}$loads]
    set high [tcl::mathfunc::max {*}$loads]
    set step [linear_step [tcl::mathfunc::max {*}$delays]]
    set ceiling [expr {$step * ceil([tcl::mathfunc::max {*}$delays] / $step)}]

    set plot_width [expr {$canvas_width - $left - $right}]
    set plot_height [expr {$canvas_height - $top - $bottom}]
    set bottom_edge [expr {$top + $plot_height}]
    set right_edge [expr {$left + $plot_width}]
    set grid {stroke #dddddd}

    set lines [list \
        "<!-- Generated by $script_name from [join $sources { and }]; do not edit. -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$canvas_width\" height=\"$canvas_height\"\
            viewBox=\"0 0 $canvas_width $canvas_height\" font-family=\"sans-serif\" font-size=\"12\">" \
        [element rect [list width $canvas_width height $canvas_height fill white]] \
        [element text [list x $left y 24 font-size 14] [format "%s, %s to %s at an input transition of %.1f ps" \
            $cell $input [cells::outputs $cell] $transition]]]

    # Grid and tick labels
    foreach load [log_ticks $low $high] {
        set x [format %.1f [x_of $load $low $high]]
        lappend lines \
            [element line [concat [list x1 $x y1 $top x2 $x y2 $bottom_edge] $grid]] \
            [element text [list x $x y [expr {$bottom_edge + 16}] text-anchor middle] [number_text $load]]
    }
    for {set delay 0.0} {$delay <= $ceiling + $step / 2} {set delay [expr {$delay + $step}]} {
        set y [format %.1f [y_of $delay $ceiling]]
        lappend lines \
            [element line [concat [list x1 $left y1 $y x2 $right_edge y2 $y] $grid]] \
            [element text [list x [expr {$left - 6}] y [format %.1f [expr {$y + 4}]] text-anchor end] \
                [number_text $delay]]
    }

    # Frame and axis titles
    lappend lines \
        [element rect [list x $left y $top width $plot_width height $plot_height fill none stroke black]] \
        [element text [list x [expr {$left + $plot_width / 2}] y [expr {$canvas_height - 12}] \
            text-anchor middle] "Load (fF)"] \
        [element text [list transform "translate(18 [expr {$top + $plot_height / 2}]) rotate(-90)" \
            text-anchor middle] "Delay (ps)"]

    # Curves and legend
    set entry 0
    dict for {key points} $curves {
        lassign $key corner edge
        set coordinates [lmap point $points {
            format %.1f,%.1f [x_of [lindex $point 0] $low $high] [y_of [lindex $point 1] $ceiling]
        }]
        set style [list fill none stroke [dict get $colours $edge] stroke-width 2]
        if {[dict get $dashes $corner] ne ""} {
            lappend style stroke-dasharray [dict get $dashes $corner]
        }
        set legend_x [expr {$right_edge + 14}]
        set legend_y [expr {$top + 10 + 20 * $entry}]
        lappend lines \
            [element polyline [concat $style [list points [join $coordinates { }]]]] \
            [element line [concat [list x1 $legend_x y1 $legend_y x2 [expr {$legend_x + 30}] y2 $legend_y] $style]] \
            [element text [list x [expr {$legend_x + 38}] y [expr {$legend_y + 4}]] "$corner cell_$edge"]
        incr entry
    }
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}

# ==============================================================================
# Main
# ==============================================================================

proc usage {} {
    global script_name
    puts stderr "usage: tclsh $script_name TT_LIBERTY SS_LIBERTY OUTPUT CELL"
    exit 2
}

if {[llength $argv] != 4} {
    usage
}
lassign $argv tt_path ss_path output cell
set temporary $output.tmp

if {[catch {
    cells::record $cell
    if {$cell ni [cells::logic_cells]} {
        error "$cell is no logic cell, so it has no delay to plot"
    }
    set input [lindex [cells::inputs $cell] 0]
    set curves [dict create]
    set transitions {}
    set sources [list [file tail $tt_path] [file tail $ss_path]]
    dict for {corner library} [liberty::read_corners [list $tt_path $ss_path] {tt ss}] {
        foreach edge {rise fall} {
            lassign [curve $library $cell $input cell_$edge] points transition
            dict set curves [list $corner $edge] $points
            lappend transitions [format %.1f $transition]
        }
    }
    if {[llength [lsort -unique $transitions]] != 1} {
        error "$cell: the tables' middle input transitions differ:\
            [join [lsort -unique $transitions] {, }] ps"
    }
    set text [svg_text $cell $input $curves [lindex $transitions 0] $sources]
    file mkdir [file dirname $output]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $output
} message]} {
    file delete $temporary
    puts stderr "plot.tcl: $message"
    exit 1
}
