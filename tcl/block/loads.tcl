# ==============================================================================
# loads.tcl   net loads of a routed block against the load axis
# ==============================================================================
#
#   tclsh tcl/block/loads.tcl ?-verbose? SPEF LIBERTY
#
# The load of a net is its SPEF total, the Liberty capacitance of every cell
# input on it, and one g22x1 input outside the block for each output port.
# OpenROAD's write_spef leaves pin capacitance out of the totals and says so
# with PIN_CAP NONE, which is required here, because any other setting would
# count the pins twice. A coupling capacitance to another net is in the
# totals of both nets, so it is counted as a load to ground on each, which
# overstates the load when both nets switch the same way. A capacitance to a
# node that lies on no net is refused.

set here [file dirname [file normalize [info script]]]
source [file join $here .. views liberty.tcl]

namespace eval loads {
    # Every output port is taken to drive this pin outside the block.
    variable outside_pin {g22x1 a}

    variable unit_femtofarads {FF 1.0 PF 1000.0}
    variable spef_units       {T_UNIT {NS PS} C_UNIT {FF PF} R_UNIT {OHM KOHM} L_UNIT {HENRY MH UH}}
    variable load_axis        total_output_net_capacitance
    variable table_types      {cell_rise cell_fall rise_transition fall_transition}
    variable number           {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable source           ""
}

proc loads::fail {line message} {
    variable source
    if {$line eq ""} {
        error "loads.tcl: $source: $message"
    }
    error "loads.tcl: $source:$line: $message"
}

proc loads::is_number {text} {
    variable number
    regexp "^$number\$" $text
}

# ------------------------------------------------------------------------------
# SPEF reader
# ------------------------------------------------------------------------------

# A *N name through the name map, any other name as written
proc loads::resolve_name {spef token line} {
    if {![regexp {^\*[0-9]+$} $token]} {
        return $token
    }
    if {![dict exists $spef names $token]} {
        fail $line "name $token is not in the name map"
    }
    dict get $spef names $token
}

proc loads::header_line {spef_name line text} {
    upvar 1 $spef_name spef
    variable spef_units
    variable unit_femtofarads

    if {[regexp {^\*(SPEF|DESIGN|DATE|VENDOR|PROGRAM|VERSION)\s+"[^"]*"$} $text]} {
        return
    }
    if {[regexp {^\*DESIGN_FLOW((?:\s+"[^"]*")+)$} $text -> flows]} {
        foreach {quoted value} [regexp -all -inline {"([^"]*)"} $flows] {
            dict lappend spef flow $value
        }
        dict set spef flow_line $line
        return
    }
    if {[regexp {^\*(DIVIDER|DELIMITER)\s+(\S)$} $text -> key character]} {
        dict set spef [string tolower $key] $character
        return
    }
    if {[regexp {^\*BUS_DELIMITER\s+\S(?:\s*\S)?$} $text]} {
        return
    }
    if {[regexp {^\*([A-Z]_UNIT)\s+(\S+)\s+(\S+)$} $text -> key multiplier unit]} {
        if {![dict exists $spef_units $key]} {
            fail $line "unknown unit line *$key"
        }
        if {![is_number $multiplier] || $multiplier <= 0} {
            fail $line "*$key multiplier '$multiplier' is not a positive number"
        }
        if {$unit ni [dict get $spef_units $key]} {
            fail $line "unit '$unit' of *$key is not known here ([join [dict get $spef_units $key] {, }])"
        }
        if {$key eq "C_UNIT"} {
            dict set spef femtofarads [expr {$multiplier * [dict get $unit_femtofarads $unit]}]
        }
        return
    }
    fail $line "unparsed header line: $text"
}

# One *CONN entry as {kind label direction cell line ?{instance pin}?},
# with *C coordinates and a *D cell as the only options.
proc loads::connection {spef line text} {
    set words [regexp -all -inline {\S+} $text]
    lassign $words kind name direction
    if {[llength $words] < 3 || $kind ni {*P *I} || $direction ni {I O B}} {
        fail $line "unparsed connection: $text"
    }
    if {$direction eq "B"} {
        fail $line "$name is bidirectional, so its net has no single driver"
    }
    set cell ""
    set rest [lrange $words 3 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest option]
        switch -- $option {
            *C {
                set rest [lassign $rest x y]
                if {![is_number $x] || ![is_number $y]} {
                    fail $line "unparsed coordinates in: $text"
                }
            }
            *D {
                set rest [lassign $rest cell]
                if {$cell eq ""} {
                    fail $line "*D without a cell in: $text"
                }
            }
            default {
                fail $line "unparsed '$option' in: $text"
            }
        }
    }

    if {$kind eq "*P"} {
        set port [resolve_name $spef $name $line]
        if {![dict exists $spef ports $port]} {
            fail $line "*P $port is not in *PORTS"
        }
        if {[dict get $spef ports $port] ne $direction} {
            fail $line "*P $port is $direction here and [dict get $spef ports $port] in *PORTS"
        }
        return [list port $port $direction "" $line]
    }
    set delimiter [dict get $spef delimiter]
    set split [string last $delimiter $name]
    if {$split <= 0 || $split == [string length $name] - 1} {
        fail $line "'$name' is not INSTANCE${delimiter}PIN"
    }
    set instance [resolve_name $spef [string range $name 0 $split-1] $line]
    set pin [string range $name $split+1 end]
    return [list pin $instance$delimiter$pin $direction $cell $line [list $instance $pin]]
}

# Returns a dict: femtofarads, flow, delimiter, names, ports, and nets, each net
# a dict of name, line, total (in the SPEF's unit), capacitance (the sum of
# its *CAP entries) and connections.
proc loads::read_spef {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "loads.tcl: $path: no such readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set spef [dict create names {} ports {} nets {} flow {}]
    set seen [dict create]
    set cap_nodes {}
    set section start
    set net {}
    set number 0
    foreach text [split $text \n] {
        incr number
        set text [string trim $text]
        if {$text eq "" || [string match //* $text]} {
            continue
        }

        # sections
        if {$section eq "start"} {
            if {![regexp {^\*SPEF\s+"[^"]*"$} $text]} {
                fail $number "the file does not start with *SPEF"
            }
            set section header
            continue
        }
        if {$text eq "*NAME_MAP" && $section eq "header"} {
            set section names
            continue
        }
        if {$text eq "*PORTS" && $section in {header names}} {
            set section ports
            continue
        }
        if {[string match {\*D_NET*} $text]} {
            if {$section in {net conn cap res}} {
                fail $number "*D_NET before the *END of [dict get $net name]"
            }
            if {![regexp {^\*D_NET\s+(\S+)(?:\s+(\S+))?$} $text -> name total]} {
                fail $number "unparsed net line: $text"
            }
            if {$total eq ""} {
                fail $number "*D_NET $name has no total capacitance"
            }
            if {![is_number $total]} {
                fail $number "total capacitance '$total' of $name is not a number"
            }
            set name [resolve_name $spef $name $number]
            if {[dict exists $seen $name]} {
                fail $number "net $name given twice, first on line [dict get $seen $name]"
            }
            dict set seen $name $number
            set net [dict create name $name line $number \
                         total $total capacitance 0.0 connections {}]
            set section net
            continue
        }
        if {$section in {net conn cap res}} {
            switch -- $text {
                *CONN { set section conn; continue }
                *CAP  { set section cap;  continue }
                *RES  { set section res;  continue }
                *END {
                    dict lappend spef nets $net
                    set section nets
                    continue
                }
            }
        }

        # lines of a section
        switch -- $section {
            header {
                header_line spef $number $text
            }
            names {
                if {![regexp {^(\*[0-9]+)\s+(\S+)$} $text -> key name]} {
                    fail $number "unparsed name map line: $text"
                }
                if {[dict exists $spef names $key]} {
                    fail $number "name $key given twice in the name map"
                }
                dict set spef names $key $name
            }
            ports {
                if {![regexp {^(\S+)\s+([IOB])(?:\s+\*C\s+\S+\s+\S+)?$} $text -> port direction]} {
                    fail $number "unparsed port line: $text"
                }
                dict set spef ports [resolve_name $spef $port $number] $direction
            }
            conn {
                if {![dict exists $spef delimiter]} {
                    fail $number "no *DELIMITER before the first connection"
                }
                dict lappend net connections [connection $spef $number $text]
            }
            cap {
                if {![regexp {^[0-9]+\s+(\S+)(?:\s+(\S+))?\s+(\S+)$} $text -> first second value]
                        || ![is_number $value]} {
                    fail $number "unparsed capacitance line: $text"
                }
                foreach node [list $first $second] {
                    if {$node ne ""} {
                        lappend cap_nodes $number $node
                    }
                }
                dict set net capacitance [expr {[dict get $net capacitance] + $value}]
            }
            res {
                if {![regexp {^[0-9]+\s+\S+\s+\S+\s+(\S+)$} $text -> value]
                        || ![is_number $value]} {
                    fail $number "unparsed resistance line: $text"
                }
            }
            default {
                fail $number "unparsed line: $text"
            }
        }
    }

    # whole file
    if {$section eq "start"} {
        fail "" "empty file"
    }
    if {$section ni {header names ports nets}} {
        fail $number "*D_NET [dict get $net name] is not closed by *END"
    }
    if {![dict exists $spef femtofarads]} {
        fail "" "no *C_UNIT line"
    }
    if {![dict exists $spef flow_line]} {
        fail "" "no *DESIGN_FLOW line, so the totals may hold pin capacitance"
    }
    if {{PIN_CAP NONE} ni [dict get $spef flow]} {
        fail [dict get $spef flow_line] "*DESIGN_FLOW lacks \"PIN_CAP NONE\", so the totals may hold pin capacitance"
    }
    if {[llength [dict get $spef nets]] == 0} {
        fail "" "no *D_NET"
    }
    dict set spef cap_nodes $cap_nodes
    dict set spef net_lines $seen
    return $spef
}

# The net that a *CAP node lies on: NET, NET:N, or INSTANCE:PIN of a *CONN
# entry. Returns "" for a node of no net.
proc loads::node_net {spef nets node line} {
    set delimiter [dict get $spef delimiter]
    set name [resolve_name $spef $node $line]
    if {[dict exists $nets $name]} {
        return $name
    }
    set split [string last $delimiter $node]
    if {$split <= 0} {
        return ""
    }
    set prefix [resolve_name $spef [string range $node 0 $split-1] $line]
    if {[dict exists $nets $prefix]} {
        return $prefix
    }
    set label $prefix$delimiter[string range $node $split+1 end]
    foreach net [dict get $spef nets] {
        foreach connection [dict get $net connections] {
            if {[lindex $connection 1] eq $label} {
                return [dict get $net name]
            }
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

# Direction of a cell pin, failing with the net's line when the cell or
# the pin is not in the library
proc loads::pin_direction {library cell pin line} {
    if {[catch {liberty::pin $library $cell $pin} group]} {
        fail $line "pin $pin of cell $cell is not in the Liberty: $group"
    }
    if {![liberty::has_attribute $group direction]} {
        fail $line "pin $pin of cell $cell has no direction in the Liberty"
    }
    liberty::attribute $group direction
}

# An output of constant function and no timing, such as the tie's
proc loads::constant {library cell pin} {
    set output [liberty::pin $library $cell $pin]
    expr {[llength [liberty::children $output timing]] == 0
          && [liberty::has_attribute $output function]
          && [liberty::attribute $output function] in {0 1}}
}

# The load range over which every delay and transition table of the output
# pin is defined, in fF, as {low high}
proc loads::axis {library femtofarads cell pin line} {
    variable load_axis
    variable table_types
    set low ""
    set high ""
    set output [liberty::pin $library $cell $pin]
    foreach timing [liberty::children $output timing] {
        foreach type $table_types {
            if {[llength [liberty::children $timing $type]] == 0} {
                continue
            }
            if {[catch {liberty::table $library $timing $type} table]} {
                fail $line "cannot read the $type table of $cell pin $pin: $table"
            }
            if {[dict get $table variable_2] eq $load_axis} {
                set index [dict get $table index_2]
            } elseif {[dict get $table variable_1] eq $load_axis} {
                set index [dict get $table index_1]
            } else {
                continue
            }
            set index [lsort -real $index]
            if {$low eq "" || [lindex $index 0] > $low} {
                set low [lindex $index 0]
            }
            if {$high eq "" || [lindex $index end] < $high} {
                set high [lindex $index end]
            }
        }
    }
    if {$low eq ""} {
        fail $line "cell $cell pin $pin has no table over $load_axis"
    }
    if {$low > $high} {
        fail $line "the tables of cell $cell pin $pin share no load range"
    }
    list [expr {$low * $femtofarads}] [expr {$high * $femtofarads}]
}

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

# One dict a net: name, line, load, wire, pins, outside (fF), driver (an
# instance or port name), cell and pin ("" for an input port), axis
proc loads::net_loads {spef library} {
    variable outside_pin
    set spef_femtofarads [dict get $spef femtofarads]
    set liberty_femtofarads [liberty::femtofarads $library]

    lassign $outside_pin outside_cell outside_pin_name
    if {[catch {liberty::capacitance $library $outside_cell $outside_pin_name} outside_load]} {
        error "loads.tcl: the outside load, pin $outside_pin_name of $outside_cell: $outside_load"
    }
    set outside_load [expr {$outside_load * $liberty_femtofarads}]

    set result {}
    set axes [dict create]
    foreach net [dict get $spef nets] {
        set name [dict get $net name]
        set line [dict get $net line]

        # A total must be the sum of its *CAP entries. Each is written to six
        # digits, so their rounding can reach 1e-5 of the total, and 1e-4 is
        # allowed.
        set total [dict get $net total]
        set sum [dict get $net capacitance]
        if {abs($total - $sum) > 1e-4 * max(abs($total), abs($sum)) + 1e-12} {
            fail $line "total $total of $name is not the sum $sum of its *CAP entries"
        }

        set wire [expr {$total * $spef_femtofarads}]
        set pins 0.0
        set outside 0.0
        set drivers {}
        if {[llength [dict get $net connections]] == 0} {
            fail $line "net $name has no *CONN entry"
        }
        foreach entry [dict get $net connections] {
            lassign $entry kind label direction cell entry_line instance_pin
            if {$kind eq "port"} {
                if {$direction eq "I"} {
                    lappend drivers [list "input port $label" "" ""]
                } else {
                    set outside [expr {$outside + $outside_load}]
                }
                continue
            }
            lassign $instance_pin instance pin
            if {$cell eq ""} {
                fail $entry_line "$label has no *D cell"
            }
            set expected [dict get {I input O output} $direction]
            set found [pin_direction $library $cell $pin $entry_line]
            if {$found ne $expected} {
                fail $entry_line "$label is $direction in the SPEF but pin $pin of $cell is $found in the Liberty"
            }
            if {$direction eq "I"} {
                set capacitance [liberty::capacitance $library $cell $pin]
                set pins [expr {$pins + $capacitance * $liberty_femtofarads}]
            } else {
                lappend drivers [list $instance $cell $pin]
            }
        }
        if {[llength $drivers] != 1} {
            fail $line "net $name has [llength $drivers] drivers, expected one"
        }
        lassign [lindex $drivers 0] driver cell pin

        # A constant output, such as the tie's, has no timing and no axis.
        set axis {}
        if {$cell ne "" && ![constant $library $cell $pin]} {
            if {![dict exists $axes $cell/$pin]} {
                dict set axes $cell/$pin [axis $library $liberty_femtofarads $cell $pin $line]
            }
            set axis [dict get $axes $cell/$pin]
        }
        lappend result [dict create name $name line $line \
            load [expr {$wire + $pins + $outside}] wire $wire pins $pins outside $outside \
            driver $driver cell $cell pin $pin axis $axis]
    }

    # A coupling capacitance counts as a load to ground on each of its nets,
    # but a node that lies on no net would add capacitance that no wire has.
    foreach {line node} [dict get $spef cap_nodes] {
        if {[node_net $spef [dict get $spef net_lines] $node $line] eq ""} {
            fail $line "capacitance to $node, which is a node of no net"
        }
    }
    return $result
}

# Loads and bounds are compared at 1e-6 fF, below the digits that SPEF and
# Liberty write, so a load exactly on a bound is inside.
proc loads::inside {load axis} {
    lassign $axis low high
    set load [expr {round($load * 1e6)}]
    expr {$load >= round($low * 1e6) && $load <= round($high * 1e6)}
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc loads::describe {net} {
    if {[dict get $net cell] eq ""} {
        return "driver [dict get $net driver]"
    }
    format "driver %s (%s pin %s)" [dict get $net driver] [dict get $net cell] [dict get $net pin]
}

proc loads::axis_text {axis} {
    format "%.3f to %.3f fF" {*}$axis
}

# Prints the report and returns the number of nets outside their axis
proc loads::report {nets verbose spef_path liberty_path} {
    set judged {}
    set unjudged {}
    foreach net $nets {
        if {[dict get $net axis] eq ""} {
            lappend unjudged $net
        } else {
            lappend judged $net
        }
    }
    if {[llength $judged] == 0} {
        error "loads.tcl: $spef_path: no net has a cell driver, so nothing is judged"
    }

    # nets
    set outside {}
    foreach net $nets {
        set verdict "not judged"
        if {[dict get $net axis] ne ""} {
            set verdict [expr {[inside [dict get $net load] [dict get $net axis]] ? "inside" : "OUTSIDE"}]
            if {$verdict eq "OUTSIDE"} {
                lappend outside $net
            }
        }
        if {$verbose} {
            puts [format "net     %-22s %9.3f fF = wire %8.3f + pins %7.3f + outside %6.3f  %-10s %s" \
                      [dict get $net name] [dict get $net load] [dict get $net wire] \
                      [dict get $net pins] [dict get $net outside] $verdict [describe $net]]
        }
    }

    # summary
    set smallest [lindex $judged 0]
    set largest [lindex $judged 0]
    foreach net $judged {
        if {[dict get $net load] < [dict get $smallest load]} {
            set smallest $net
        }
        if {[dict get $net load] > [dict get $largest load]} {
            set largest $net
        }
    }
    set axes [dict create]
    foreach net $judged {
        dict lappend axes [dict get $net axis] "[dict get $net cell]:[dict get $net pin]"
    }

    puts "spef      $spef_path"
    puts "liberty   $liberty_path"
    puts [format "nets      %d, %d with a cell driver, %d driven by input ports or constants" \
              [llength $nets] [llength $judged] [llength $unjudged]]
    dict for {axis pins} $axes {
        puts "axis      [axis_text $axis]  [join [lsort -unique $pins]]"
    }
    foreach {label net} [list smallest $smallest largest $largest] {
        puts [format "%-9s %.3f fF  net %s, %s, axis %s" $label [dict get $net load] \
                  [dict get $net name] [describe $net] [axis_text [dict get $net axis]]]
    }
    foreach net $unjudged {
        puts [format "unjudged  %.3f fF  net %s, %s, no load axis" \
                  [dict get $net load] [dict get $net name] [describe $net]]
    }
    foreach net $outside {
        puts stderr [format "loads.tcl: net %s load %.3f fF is outside the axis %s of %s" \
                         [dict get $net name] [dict get $net load] \
                         [axis_text [dict get $net axis]] [describe $net]]
    }
    if {[llength $outside] == 0} {
        puts "verdict   pass, every net with a cell driver lies inside its driver's load axis"
    } else {
        puts "verdict   FAIL, [llength $outside] of [llength $judged] nets outside their driver's load axis"
    }
    llength $outside
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc loads::main {argv} {
    variable source
    set verbose 0
    if {[lindex $argv 0] eq "-verbose"} {
        set verbose 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 2 || [string match -* [lindex $argv 0]]} {
        error "usage: tclsh tcl/block/loads.tcl ?-verbose? SPEF LIBERTY"
    }
    lassign $argv spef_path liberty_path
    set source $spef_path

    set spef [read_spef $spef_path]
    if {[catch {liberty::read $liberty_path} library]} {
        error "loads.tcl: $library"
    }
    set nets [net_loads $spef $library]
    report $nets $verbose $spef_path $liberty_path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loads::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    if {$result > 0} {
        exit 1
    }
}
