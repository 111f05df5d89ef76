# ==============================================================================
# block_deck.tcl   DATA-NULL-DATA bench of the robust and eager blocks
# ==============================================================================
#
#   tclsh tcl/bench/block_deck.tcl OUTPUT NETLIST_DIR BLOCK ...

set here [file dirname [file normalize [info script]]]
source [file join $here decks.tcl]
source [file join $here .. blocks.tcl]

namespace eval block_deck {
    variable script tcl/bench/block_deck.tcl

    # Timeline, ns. Each cycle raises its first input at its start and the
    # second a gap later, holds DATA, then lowers them in the same order.
    # The slowest rail is two cells deep, under 1.5 ns at ss.
    variable null_ns   2
    variable gap_ns    1
    variable hold_ns   3
    variable ramp_ns   0.1
    variable quiet_ns  0.2
    variable leak_ns   0.8
    variable step_ps   20

    # Each output rail is loaded by input a of a g22x1 whose b is low.
    variable load_cell g22x1

    # A rail at rest stays below this share of the supply, and a rail that
    # holds the code above one less it.
    variable rest_share 0.1
}

# ==============================================================================
# Cycles
# ==============================================================================

# Every code of (a, b), first with a arriving first, then with b
proc block_deck::cycles {} {
    set result {}
    foreach code {00 01 10 11} {
        foreach first {a b} {
            lappend result [list $code $first]
        }
    }
    return $result
}

proc block_deck::cycle_ns {} {
    variable gap_ns
    variable hold_ns
    expr {2 * ($gap_ns + $hold_ns)}
}

proc block_deck::start_ns {index} {
    variable null_ns
    expr {$null_ns + $index * [cycle_ns]}
}

# Times of the first and second arrival and departure of a cycle, ns
proc block_deck::edges {index} {
    variable gap_ns
    variable hold_ns
    set start [start_ns $index]
    set leave [expr {$start + $gap_ns + $hold_ns}]
    list $start [expr {$start + $gap_ns}] $leave [expr {$leave + $gap_ns}]
}

proc block_deck::ns {value} {
    return [format %g $value]n
}

proc block_deck::seconds {nanoseconds} {
    return [format %g $nanoseconds]e-9
}

# PWL of one input rail over every cycle
proc block_deck::rail_wave {pin bit} {
    variable ramp_ns
    set wave [list 0 0]
    set index 0
    foreach cycle [cycles] {
        lassign $cycle code first
        lassign [edges $index] arrive_first arrive_second leave_first leave_second
        set value [string index $code [expr {$pin eq "a" ? 0 : 1}]]
        if {$value == $bit} {
            set arrive [expr {$pin eq $first ? $arrive_first : $arrive_second}]
            set leave [expr {$pin eq $first ? $leave_first : $leave_second}]
            lappend wave [ns $arrive] 0 [ns [expr {$arrive + $ramp_ns}]] {{vdd}} \
                [ns $leave] {{vdd}} [ns [expr {$leave + $ramp_ns}]] 0
        }
        incr index
    }
    return "pwl([join $wave])"
}

# ==============================================================================
# Deck
# ==============================================================================

proc block_deck::instances {block} {
    variable load_cell
    set nets [list a_0 a_1 b_0 b_1 ${block}_z_0 ${block}_z_1 p_$block 0]
    set lines [list "v_$block p_$block 0 {vdd}" "x$block [join $nets] $block"]
    foreach rail {z_0 z_1} {
        set ports {}
        foreach port [decks::ports $load_cell] {
            switch -- $port {
                a             { lappend ports ${block}_$rail }
                O             { lappend ports load_${block}_$rail }
                VPWR - VPB    { lappend ports vdd }
                default       { lappend ports 0 }
            }
        }
        lappend lines "xload_${block}_$rail [join $ports] $load_cell"
    }
    return $lines
}

# The cycle in which the eager rail fires first: the input that arrives
# first holds the value that alone decides the gate (0 for AND, 1 for OR).
proc block_deck::early_cycle {block} {
    set deciding [expr {[blocks::value $block 0 1] == 0 ? 0 : 1}]
    set other [expr {1 - $deciding}]
    lsearch -exact [cycles] [list $deciding$other a]
}

# Control lines of one block: energy, latencies and misses over every cycle
proc block_deck::measures {block} {
    variable ramp_ns
    variable quiet_ns
    variable leak_ns
    variable rest_share

    set lines [list "" "* $block" "let energy = 0" "let data_worst = -1e9" "let null_worst = -1e9" "let misses = 0"]
    set index 0
    foreach cycle [cycles] {
        lassign $cycle code first
        lassign [split $code ""] a b
        set value [blocks::value $block $a $b]
        set on ${block}_z_$value
        set off ${block}_z_[expr {1 - $value}]
        lassign [edges $index] arrive_first arrive_second leave_first leave_second
        set start [expr {$arrive_first - $quiet_ns}]
        set stop [expr {[start_ns [expr {$index + 1}]] - $quiet_ns}]
        set data_end [expr {$leave_first - $quiet_ns / 2}]
        set tag ${block}_c$index

        lappend lines \
            "meas tran q_$tag integ i(v_$block) from=[ns $start] to=[ns $stop]" \
            "meas tran idata_$tag avg i(v_$block) from=[ns [expr {$data_end - $leak_ns}]] to=[ns $data_end]" \
            "meas tran inull_$tag avg i(v_$block) from=[ns [expr {$stop - $leak_ns}]] to=[ns $stop]" \
            "let energy = energy - supply * (q_$tag - idata_$tag * [seconds [expr {$leave_first - $start}]]\
                - inull_$tag * [seconds [expr {$stop - $leave_first}]])" \
            "meas tran rise_$tag when v($on)=\$&half rise=1 td=[ns $start]" \
            "meas tran fall_$tag when v($on)=\$&half fall=1 td=[ns [expr {$leave_first - $quiet_ns}]]" \
            "let latency = 1e12 * (rise_$tag - [seconds [expr {$arrive_second + $ramp_ns / 2}]])" \
            "let data_worst = latency gt data_worst ? latency : data_worst" \
            "let latency = 1e12 * (fall_$tag - [seconds [expr {$leave_second + $ramp_ns / 2}]])" \
            "let null_worst = latency gt null_worst ? latency : null_worst" \
            "meas tran held_$tag find v($on) at=[ns $data_end]" \
            "meas tran rest_$tag max v($off) from=[ns $start] to=[ns $stop]" \
            "meas tran null_$tag find v($on) at=[ns $stop]" \
            "let misses = misses + (held_$tag lt (1 - $rest_share) * supply) + (rest_$tag gt $rest_share * supply) + (null_$tag gt $rest_share * supply)"
        if {$index == [early_cycle $block] && [blocks::eager_rails $block] ne ""} {
            set eager ${block}_[blocks::eager_rails $block]
            lappend lines \
                "meas tran early_$tag when v($eager)=\$&half rise=1 td=[ns $start]" \
                "let early = 1e12 * (early_$tag - [seconds [expr {$arrive_first + $ramp_ns / 2}]])"
        }
        incr index
    }
    set count [llength [cycles]]
    lappend lines \
        "let ${block}_energy = 1e15 * energy / $count" \
        "let ${block}_data = data_worst" \
        "echo \"${block}_energy_fj = \$&${block}_energy\"" \
        "echo \"${block}_data_ps = \$&data_worst\"" \
        "echo \"${block}_null_ps = \$&null_worst\"" \
        "echo \"${block}_misses = \$&misses\""
    if {[blocks::eager_rails $block] ne ""} {
        lappend lines "echo \"${block}_early_ps = \$&early\""
    }
    return $lines
}

proc block_deck::deck {netlist_dir blocks} {
    variable script
    variable null_ns
    variable step_ps
    variable ramp_ns

    set rule [string repeat = 78]
    set stop [start_ns [llength [cycles]]]
    set lines [list \
        "* obthr12 blocks bench, generated by $script" \
        "* $rule" \
        "* blocks.sp   robust and eager blocks through DATA-NULL-DATA" \
        "* $rule" \
        "* Generated from tcl/blocks.tcl and the block netlists; rerun the" \
        "* generator rather than edit this file." \
        "*" \
        "* Every block sees the same inputs: after $null_ns ns of NULL, each code of (a, b)" \
        "* twice, first with a arriving first and b a gap later, then the other" \
        "* way, with $ramp_ns ns ramps. Inputs leave in the order they arrived. The" \
        "* energy of a block is the charge drawn from its own supply over every" \
        "* cycle, less the leakage of each state, times the supply, per cycle. The" \
        "* latencies run from the 50 % point of the last input to that of the" \
        "* output rail that holds the code, the worst over the cycles; early_ps" \
        "* runs from the first input to the eager rail in the cycle where the" \
        "* first input alone decides the gate. A miss is a code rail below 90 %" \
        "* of the supply at the end of DATA or above 10 % at the end of NULL, or a" \
        "* resting rail above 10 % at any time in its cycle." \
        "" \
        "vsupply vdd 0 {vdd}"]
    foreach block $blocks {
        set path [file join $netlist_dir $block.cdl]
        if {![file readable $path]} {
            error "no netlist of block $block: $path"
        }
        lappend lines ".include \$ROOT/$path"
    }
    lappend lines ""
    foreach pin {a b} {
        foreach bit {0 1} {
            lappend lines "v${pin}_$bit ${pin}_$bit 0 [rail_wave $pin $bit]"
        }
    }
    foreach block $blocks {
        lappend lines "" {*}[instances $block]
    }

    lappend lines "" ".control" "set num_threads=1" "tran 10p [ns $stop] 0 ${step_ps}p" \
        "let supply = v(vdd)\[0\]" "let half = supply / 2"
    set names {}
    foreach block $blocks {
        foreach line [measures $block] {
            if {[regexp {^echo "(\w+) = } $line -> name]} {
                if {$name in $names} {
                    error "figure $name is printed twice"
                }
                lappend names $name
            }
            lappend lines $line
        }
    }
    foreach gate [lsort -unique [lmap block $blocks {blocks::gate $block}]] {
        if {"${gate}_robust" in $blocks && "${gate}_eager" in $blocks} {
            foreach figure {energy data} {
                lappend lines \
                    "let ratio = ${gate}_eager_$figure / ${gate}_robust_$figure" \
                    "echo \"${gate}_${figure}_ratio = \$&ratio\""
                lappend names ${gate}_${figure}_ratio
            }
        }
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

proc block_deck::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh $block_deck::script OUTPUT NETLIST_DIR BLOCK ..."
    }
    set blocks [lassign $arguments output netlist_dir]
    foreach block $blocks {
        blocks::record $block
    }
    decks::write $output [deck $netlist_dir $blocks]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {block_deck::main $argv} message]} {
        puts stderr "block_deck.tcl: $message"
        exit 1
    }
}
