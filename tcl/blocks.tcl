# ==============================================================================
# blocks.tcl   dual-rail blocks of the two-input gates, robust and eager
# ==============================================================================
#
#   tclsh tcl/blocks.tcl names
#   tclsh tcl/blocks.tcl blif BLOCK OUTPUT
#
# Each output rail of a block is driven by a threshold cell from input rails
# (a_0, a_1, b_0, b_1) or from nested cells, as ATN_OPT's delay run builds
# them (the ATN_OPT toolset document, Example Run #1c). A rail written
# {g13x1 {g22x1 a_0 b_0} ...} is an OR of C-elements. The rail marked eager
# may rise before the block's last input is valid.

source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval blocks {
    variable table {
        # block        rail  eager  driver
        and2_robust    z_1   no     {g22x1 a_1 b_1}
        and2_robust    z_0   no     {g13x1 {g22x1 a_0 b_0} {g22x1 a_0 b_1} {g22x1 a_1 b_0}}
        and2_eager     z_1   no     {g22x1 a_1 b_1}
        and2_eager     z_0   yes    {g12x1 a_0 b_0}
        or2_robust     z_1   no     {g13x1 {g22x1 a_1 b_1} {g22x1 a_1 b_0} {g22x1 a_0 b_1}}
        or2_robust     z_0   no     {g22x1 a_0 b_0}
        or2_eager      z_1   yes    {g12x1 a_1 b_1}
        or2_eager      z_0   no     {g22x1 a_0 b_0}
        xor2_robust    z_0   no     {g12x1 {g22x1 a_0 b_0} {g22x1 a_1 b_1}}
        xor2_robust    z_1   no     {g12x1 {g22x1 a_0 b_1} {g22x1 a_1 b_0}}
        xor2_eager     -     -      none
    }

    # Every output code of an XOR depends on both inputs, so no rail of it
    # can rise on one input alone.
    variable no_eager_form {xor2 "every output code of an XOR depends on both inputs"}

    variable gates  {and2 and or2 or xor2 xor}
    variable inputs {a_0 a_1 b_0 b_1}
    variable rails  {z_0 z_1}

    variable order {}
    variable data  {}
}

# ==============================================================================
# Table check
# ==============================================================================

proc blocks::fail {number message} {
    error "blocks table: line $number: $message"
}

# A driver is a threshold cell of the library with one operand a pin, each
# an input rail or a nested driver.
proc blocks::check_driver {number driver} {
    variable inputs
    if {![string is list $driver] || [llength $driver] < 2} {
        fail $number "driver '$driver' is not a cell and its operands"
    }
    set operands [lassign $driver cell]
    if {[catch {cells::kind $cell} kind] || $kind ne "threshold"} {
        fail $number "unknown cell '$cell': no threshold cell of tcl/cells.tcl"
    }
    set pins [cells::inputs $cell]
    if {[llength $operands] != [llength $pins]} {
        fail $number "$cell has [llength $pins] inputs, the driver gives [llength $operands]"
    }
    foreach operand $operands {
        if {[llength $operand] > 1} {
            check_driver $number $operand
        } elseif {$operand ni $inputs} {
            fail $number "input rail '$operand' does not exist (rails: $inputs)"
        }
    }
}

proc blocks::validate {text} {
    variable gates
    variable rails
    variable no_eager_form

    set order {}
    set data [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 4} {
            fail $number "expected block, rail, eager and driver in: $line"
        }
        lassign $line block rail eager driver
        if {![regexp {^([a-z0-9]+)_(robust|eager)$} $block -> gate style] || ![dict exists $gates $gate]} {
            fail $number "block '$block' is no GATE_robust or GATE_eager of the gates [dict keys $gates]"
        }
        if {$driver eq "none"} {
            if {$style ne "eager" || ![dict exists $no_eager_form $gate] || $rail ne "-" || $eager ne "-"} {
                fail $number "only the eager form of [dict keys $no_eager_form] is written 'none', with rail and eager '-'"
            }
            dict set data $block none 1
            continue
        }
        if {$rail ni $rails} {
            fail $number "rail '$rail' is no output rail ($rails)"
        }
        if {$eager ni {yes no}} {
            fail $number "eager '$eager' is neither yes nor no"
        }
        if {$eager eq "yes" && $style ne "eager"} {
            fail $number "a robust block has no eager rail"
        }
        if {[dict exists $data $block rails $rail]} {
            fail $number "rail $rail of $block is driven twice"
        }
        check_driver $number $driver
        if {$block ni $order} {
            lappend order $block
        }
        dict set data $block rails $rail [dict create eager $eager driver $driver]
    }

    foreach block $order {
        foreach rail $rails {
            if {![dict exists $data $block rails $rail]} {
                fail $number "$block drives no $rail"
            }
        }
        if {[string match *_eager $block]} {
            set marked 0
            dict for {rail record} [dict get $data $block rails] {
                incr marked [expr {[dict get $record eager] eq "yes"}]
            }
            if {$marked == 0} {
                fail $number "$block marks no rail eager"
            }
        }
    }
    list $order $data
}

proc blocks::read_table {text} {
    variable order
    variable data
    lassign [validate $text] order data
    return
}

# ==============================================================================
# Queries
# ==============================================================================

# Blocks with a netlist, in table order
proc blocks::names {} {
    variable order
    return $order
}

# Eager forms that the table gives as none, with the reason
proc blocks::absent {} {
    variable data
    variable no_eager_form
    set result {}
    dict for {block record} $data {
        if {[dict exists $record none]} {
            regexp {^(.*)_eager$} $block -> gate
            lappend result $block [dict get $no_eager_form $gate]
        }
    }
    return $result
}

proc blocks::record {block} {
    variable data
    if {$block ni [names]} {
        error "unknown block '$block'"
    }
    dict get $data $block
}

proc blocks::gate {block} {
    record $block
    regexp {^(.*)_(robust|eager)$} $block -> gate
    return $gate
}

proc blocks::style {block} {
    record $block
    regexp {_(robust|eager)$} $block -> style
    return $style
}

proc blocks::driver {block rail} {
    dict get [record $block] rails $rail driver
}

proc blocks::eager_rails {block} {
    set result {}
    dict for {rail record} [dict get [record $block] rails] {
        if {[dict get $record eager] eq "yes"} {
            lappend result $rail
        }
    }
    return $result
}

# Single-rail output of the block's gate for input bits a and b
proc blocks::value {block a b} {
    variable gates
    switch -- [dict get $gates [gate $block]] {
        and { expr {$a && $b} }
        or  { expr {$a || $b} }
        xor { expr {$a != $b} }
    }
}

# ==============================================================================
# Netlist
# ==============================================================================

# .subckt lines of one driver onto net, nested cells onto NET_cK
proc blocks::subckt_lines {tag driver net counter_name} {
    upvar $counter_name counter
    set operands [lassign $driver cell]
    set lines {}
    set connections {}
    foreach pin [cells::inputs $cell] operand $operands {
        if {[llength $operand] > 1} {
            set inner ${net}_c$counter
            incr counter
            set lines [concat $lines [subckt_lines $tag $operand $inner counter]]
            lappend connections $pin=$inner
        } else {
            lappend connections $pin=$operand
        }
    }
    lappend lines ".subckt $cell $tag [join $connections] [cells::outputs $cell]=$net"
    return $lines
}

# The block in ATN_OPT's BLIF form, its gate as the tag of every instance
proc blocks::blif {block} {
    variable inputs
    variable rails
    set lines [list \
        "# Generated by tcl/blocks.tcl from its table; do not edit." \
        ".model $block" \
        ".inputs [join $inputs]" \
        ".outputs [join $rails]"]
    foreach rail $rails {
        set counter 0
        set lines [concat $lines [subckt_lines [gate $block] [driver $block $rail] $rail counter]]
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

blocks::read_table $blocks::table

# ==============================================================================
# Command line
# ==============================================================================

proc blocks::main {arguments} {
    switch -- [lindex $arguments 0] {
        names {
            puts [names]
        }
        blif {
            if {[llength $arguments] != 3} {
                error "usage: tclsh tcl/blocks.tcl blif BLOCK OUTPUT"
            }
            lassign $arguments - block output
            set text [blif $block]
            file mkdir [file dirname $output]
            set channel [open $output.tmp w]
            puts -nonewline $channel $text
            close $channel
            file rename -force $output.tmp $output
        }
        default {
            error "usage: tclsh tcl/blocks.tcl names | blif BLOCK OUTPUT"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {blocks::main $argv} message]} {
        puts stderr "blocks.tcl: $message"
        exit 1
    }
}
