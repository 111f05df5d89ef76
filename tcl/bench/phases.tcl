# ==============================================================================
# phases.tcl   DATA-NULL-DATA sources and Icarus expectations for a bench
# ==============================================================================

namespace eval phases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable script tcl/bench/phases.tcl

    # Each phase runs this long in Icarus, far beyond the longest path of
    # specify delays, so every output has settled when it is read.
    variable icarus_phase_ns 100
}

source [file join $phases::root tcl block icarus.tcl]

proc phases::fail {message} {
    error "phases.tcl: $message" {} PHASES
}

proc phases::usage {} {
    error "usage: tclsh tcl/bench/phases.tcl -top MODULE VECTORS OUTPUT VERILOG..." {} USAGE
}

# ==============================================================================
# Vector file
# ==============================================================================

# Returns a dict with inputs, outputs and phases, each phase {NAME BITS LINE}.
proc phases::read_vectors {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read the vector file $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set inputs {}
    set outputs {}
    set phases {}
    set names {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $text]
        set keyword [lindex $words 0]

        if {$keyword in {input output}} {
            if {[llength [set ${keyword}s]]} {
                fail "$where: a second '$keyword' line"
            }
            if {[llength $phases]} {
                fail "$where: '$keyword' after the first phase"
            }
            if {[llength $words] < 2} {
                fail "$where: '$keyword' names no net"
            }
            foreach net [lrange $words 1 end] {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
                    fail "$where: '$net' is not a net name"
                }
                if {$net in [concat $inputs $outputs]} {
                    fail "$where: $net is named twice"
                }
                lappend ${keyword}s $net
            }
            continue
        }

        if {[llength $inputs] == 0 || [llength $outputs] == 0} {
            fail "$where: a phase before the 'input' and 'output' lines"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $keyword]} {
            fail "$where: '$keyword' is not a phase name"
        }
        if {$keyword in $names} {
            fail "$where: phase $keyword is given twice"
        }
        set bits [lrange $words 1 end]
        if {[llength $bits] != [llength $inputs]} {
            fail "$where: phase $keyword has [llength $bits] bits for [llength $inputs] inputs"
        }
        foreach bit $bits {
            if {$bit ni {0 1}} {
                fail "$where: '$bit' in phase $keyword is not 0 or 1"
            }
        }
        lappend names $keyword
        lappend phases [list $keyword $bits $number]
    }
    if {[llength $phases] == 0} {
        fail "$path: no phase"
    }
    return [dict create inputs $inputs outputs $outputs phases $phases]
}

# Every net of the vectors is a port of the right direction, and every
# input of the block is driven.
proc phases::check_nets {path vectors modules top} {
    if {![dict exists $modules $top]} {
        fail "no module $top in the netlists"
    }
    set body [dict get $modules $top]
    foreach kind {input output} {
        foreach net [dict get $vectors ${kind}s] {
            if {$net ni [dict get $body ${kind}s]} {
                fail "$path: $net is not an $kind of $top"
            }
        }
    }
    foreach net [dict get $body inputs] {
        if {$net ni [dict get $vectors inputs]} {
            fail "$path: input $net of $top is not driven by the vectors"
        }
    }
}

# ==============================================================================
# Icarus run
# ==============================================================================

proc phases::bench_text {vectors top} {
    variable icarus_phase_ns
    set inputs [dict get $vectors inputs]
    set outputs [dict get $vectors outputs]

    set lines [list "`timescale 1ns / 1ps" "" "module $icarus::bench;"]
    foreach net $inputs {
        lappend lines "    reg  $net = 1'b0;"
    }
    foreach net $outputs {
        lappend lines "    wire $net;"
    }
    set pins {}
    foreach net [concat $inputs $outputs] {
        lappend pins ".$net\($net\)"
    }
    lappend lines "" "    $top dut ([join $pins {, }]);" "" "    initial begin"

    set format "phase %0d[string repeat { %b} [llength $outputs]]"
    set index 0
    foreach phase [dict get $vectors phases] {
        lassign $phase name bits
        set assignments {}
        foreach net $inputs bit $bits {
            lappend assignments "$net = 1'b$bit;"
        }
        lappend lines "        [join $assignments { }]" \
            "        #$icarus_phase_ns \$display(\"$format\", $index, [join $outputs {, }]);"
        incr index
    }
    lappend lines "        \$display(\"end\");" "        \$finish;" "    end" "endmodule" ""
    join $lines \n
}

# Returns the list of codes, one string of output bits a phase.
proc phases::expected_codes {outdir vectors top files} {
    set phases [dict get $vectors phases]
    set count [llength [dict get $vectors outputs]]
    set program [icarus::compile $outdir [bench_text $vectors $top] -gspecify $files]
    set output [icarus::simulate $program [file join $outdir icarus.log] {}]

    set codes {}
    set ended 0
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {VCD info:*} $line]} {
            continue
        }
        if {$line eq "end"} {
            set ended 1
            continue
        }
        if {$ended && [regexp {: \$finish called at [0-9]+ } $line]} {
            continue
        }
        if {$ended || ![regexp {^phase ([0-9]+)((?: [01xz])+)$} $line -> index bits]} {
            fail "unexpected line from Icarus: '$line'"
        }
        set bits [string trim $bits]
        if {$index != [llength $codes] || [llength $bits] != $count} {
            fail "unexpected line from Icarus: '$line'"
        }
        set name [lindex $phases $index 0]
        foreach bit $bits net [dict get $vectors outputs] {
            if {$bit ni {0 1}} {
                fail "Icarus leaves $net at $bit at the end of phase $name"
            }
        }
        lappend codes [join $bits ""]
    }
    if {!$ended || [llength $codes] != [llength $phases]} {
        fail "Icarus stopped after [llength $codes] of [llength $phases] phases"
    }
    return $codes
}

# ==============================================================================
# SPICE include
# ==============================================================================

# Each input ramps at the start of its phase. The bench gives tphase,
# tramp and vdd as parameters.
proc phases::source_line {net values} {
    set points [list 0 [expr {[lindex $values 0] ? "{vdd}" : 0}]]
    set previous [lindex $values 0]
    set index 0
    foreach value $values {
        if {$value != $previous} {
            lappend points "{$index*tphase}" [expr {$previous ? "{vdd}" : 0}] \
                "{$index*tphase+tramp}" [expr {$value ? "{vdd}" : 0}]
            set previous $value
        }
        incr index
    }
    set text "v_$net $net 0 pwl("
    set lines {}
    foreach {time level} $points {
        set pair "$time $level"
        if {[string length "$text $pair"] > 76} {
            lappend lines $text
            set text "+"
        }
        append text " $pair"
    }
    lappend lines "$text )"
    join $lines \n
}

proc phases::include_text {vectors_path vectors codes files} {
    variable script
    set inputs [dict get $vectors inputs]
    set outputs [dict get $vectors outputs]
    set phases [dict get $vectors phases]

    set lines [list \
        "* DATA-NULL-DATA phases of $vectors_path with Icarus's codes" \
        "* ==============================================================================" \
        "* Generated by $script from $vectors_path and an Icarus run of" \
        "* the netlists below; do not edit."]
    foreach path $files {
        lappend lines "*     $path"
    }
    lappend lines "" "* phase  name                [join [concat $inputs $outputs] { }]"
    set index 0
    foreach phase $phases code $codes {
        lassign $phase name bits
        lappend lines [format "* p%-5d %-19s %s   %s" $index $name [join $bits { }] \
                           [join [split $code ""] { }]]
        incr index
    }

    lappend lines "" ".csparam phases = [llength $phases]" ""
    set index 0
    foreach net $inputs {
        set values {}
        foreach phase $phases {
            lappend values [lindex $phase 1 $index]
        }
        lappend lines [source_line $net $values]
        incr index
    }
    lappend lines ""

    set index 0
    foreach code $codes {
        foreach net $outputs bit [split $code ""] {
            lappend lines ".csparam expect_${net}_p$index = $bit"
        }
        incr index
    }
    lappend lines ""
    join $lines \n
}

# ==============================================================================
# Command line
# ==============================================================================

proc phases::main {arguments} {
    if {[lindex $arguments 0] ne "-top" || [llength $arguments] < 5} {
        usage
    }
    set files [lassign $arguments -> top vectors_path output]

    set vectors [read_vectors $vectors_path]
    lassign [icarus::load $files] modules cells
    check_nets $vectors_path $vectors $modules $top

    set outdir [file join [file dirname $output] icarus]
    file mkdir $outdir
    set codes [expected_codes $outdir $vectors $top $files]
    icarus::write_file $output [include_text $vectors_path $vectors $codes $files]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {phases::main $argv} message options]} {
        puts stderr $message
        exit [expr {[dict get $options -errorcode] eq "USAGE" ? 2 : 1}]
    }
}
