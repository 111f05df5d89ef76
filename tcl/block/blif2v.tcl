# ==============================================================================
# blif2v.tcl   ATN_OPT BLIF netlist to structural Verilog and CDL
# ==============================================================================
#
#   tclsh tcl/block/blif2v.tcl ?-config TOML? ?-cdl DIR? BLIF MODULE OUTDIR
#
# Reads a netlist in the form that ATN_OPT's write_blif prints
#
#   .model NAME / .inputs NET ... / .outputs NET ...
#   .subckt MODEL TAG formal=actual ... / .end
#
# where a line that does not start with a dot continues the line before it,
# and writes OUTDIR/MODULE.v and OUTDIR/MODULE.cdl. Each instance is named
# u_TAG_NET after its block tag and its output net, a name that no net or
# port can take (design review R2, R16). ATN_OPT's model gMN[wW]xD maps to
# the cell of the same function in the configuration's cells list whose
# drive is nearest to D, the stronger on a tie: g22x3 to the strongest g22
# drawn, g13x0 to g13x1. Pins and the CDL port order come from
# tcl/cells.tcl and cdl/CELL.cdl. Wells are tied to the rails inside the
# block, as its tap cells do, so the CDL's only supply ports are VPWR and
# VGND.
#
# Stops with "blif2v.tcl: FILE:LINE: reason" on a garbled line, an unknown
# model or pin, a net driven twice, a net that nothing drives and an output
# that no cell drives, and writes nothing then.

set here [file dirname [file normalize [info script]]]
source [file join $here .. cells.tcl]
source [file join $here .. config.tcl]

namespace eval blif2v {
    variable source ""
}

proc blif2v::fail {line message} {
    variable source
    if {$line eq ""} {
        error "blif2v.tcl: $source: $message"
    }
    error "blif2v.tcl: $source:$line: $message"
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

# Joins continuation lines to the dot line before them, and returns
# {LINE WORDS} pairs, LINE being the number of the dot line.
proc blif2v::logical_lines {text} {
    set result {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {[^A-Za-z0-9_.=\[\] \t-]} $line bad]} {
            fail $number "character '$bad' is not part of a BLIF netlist"
        }
        if {[string index $line 0] ne "."} {
            if {[llength $result] == 0} {
                fail $number "continuation line with no line before it: $line"
            }
            lassign [lindex $result end] first words
            lset result end [list $first [concat $words $line]]
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Returns a dict: model, inputs, outputs, instances {line model tag pins},
# and lines, the line that declares each port.
proc blif2v::parse {text} {
    set netlist [dict create model "" inputs {} outputs {} instances {} lines {}]
    set ended 0
    foreach entry [logical_lines $text] {
        lassign $entry line words
        if {$ended} {
            fail $line "text after .end"
        }
        set keyword [lindex $words 0]
        set rest [lrange $words 1 end]
        if {$keyword ne ".model" && [dict get $netlist model] eq ""} {
            fail $line "$keyword before .model"
        }
        switch -- $keyword {
            .model {
                if {[dict get $netlist model] ne ""} {
                    fail $line ".model given twice"
                }
                if {[llength $rest] != 1} {
                    fail $line ".model takes one name: $words"
                }
                dict set netlist model [lindex $rest 0]
            }
            .inputs - .outputs {
                if {[llength $rest] == 0} {
                    fail $line "$keyword names no net"
                }
                foreach net $rest {
                    check_name $line $net
                    if {[dict exists $netlist lines $net]} {
                        fail $line "port $net already declared on line [dict get $netlist lines $net]"
                    }
                    dict lappend netlist [string range $keyword 1 end] $net
                    dict set netlist lines $net $line
                }
            }
            .subckt {
                if {[llength $rest] < 3} {
                    fail $line ".subckt needs a model, a tag and pins: $words"
                }
                lassign $rest model tag
                check_name $line $tag
                set pins {}
                foreach pair [lrange $rest 2 end] {
                    if {![regexp {^([A-Za-z][A-Za-z0-9_]*)=([A-Za-z_][A-Za-z0-9_]*)$} $pair -> formal actual]} {
                        fail $line "'$pair' is not formal=actual"
                    }
                    if {[dict exists $pins $formal]} {
                        fail $line "pin $formal given twice"
                    }
                    dict set pins $formal $actual
                }
                dict lappend netlist instances [list $line $model $tag $pins]
            }
            .end {
                if {[llength $rest] != 0} {
                    fail $line ".end takes no words: $words"
                }
                set ended 1
            }
            default {
                fail $line "unknown line '$keyword'"
            }
        }
    }
    if {[dict get $netlist model] eq ""} {
        fail "" "no .model line"
    }
    if {!$ended} {
        fail "" "no .end line"
    }
    if {[llength [dict get $netlist instances]] == 0} {
        fail "" "no .subckt line"
    }
    return $netlist
}

proc blif2v::check_name {line name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail $line "'$name' is not a plain net or tag name"
    }
}

# ------------------------------------------------------------------------------
# Model to cell
# ------------------------------------------------------------------------------

# The cell of the library for ATN_OPT model gMN[wW]xD: same name before the
# drive, drive nearest to D, the stronger on a tie.
proc blif2v::cell_for {line model library} {
    if {![regexp {^(g[0-9]+(?:w[0-9]+)?)x([0-9]+)$} $model -> family drive]} {
        fail $line "unknown model '$model'"
    }
    set best ""
    foreach cell $library {
        if {![regexp {^(.*)x([0-9]+)$} $cell -> cell_family cell_drive]} {
            continue
        }
        if {$cell_family ne $family} {
            continue
        }
        set distance [expr {abs($cell_drive - $drive)}]
        if {$best eq "" || $distance < $best_distance
                || ($distance == $best_distance && $cell_drive > $best_drive)} {
            set best $cell
            set best_distance $distance
            set best_drive $cell_drive
        }
    }
    if {$best eq ""} {
        fail $line "unknown model '$model': the library has no $family cell"
    }
    return $best
}

# Port order of a cell's CDL subcircuit
proc blif2v::cdl_ports {cdl_dir cell} {
    set path [file join $cdl_dir $cell.cdl]
    if {![file readable $path]} {
        error "blif2v.tcl: no schematic of $cell: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach raw [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $raw] -> ports]} {
            return $ports
        }
    }
    error "blif2v.tcl: $path has no .SUBCKT $cell line"
}

# ------------------------------------------------------------------------------
# Netlist check
# ------------------------------------------------------------------------------

# Returns the netlist with each instance as {line cell name pins}, checked.
proc blif2v::resolve {netlist library} {
    set drivers [dict create]
    foreach net [dict get $netlist inputs] {
        dict set drivers $net "the input port"
    }

    set resolved {}
    set names [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance line model tag pins
        set cell [cell_for $line $model $library]
        set inputs [cells::inputs $cell]
        set outputs [cells::outputs $cell]
        foreach formal [dict keys $pins] {
            if {$formal ni $inputs && $formal ni $outputs} {
                fail $line "unknown pin '$formal' of $model (cell $cell has [join [concat $inputs $outputs] {, }])"
            }
        }
        foreach formal [concat $inputs $outputs] {
            if {![dict exists $pins $formal]} {
                fail $line "pin $formal of $model is not connected"
            }
        }
        set output_net [dict get $pins [lindex $outputs 0]]
        foreach formal $outputs {
            set net [dict get $pins $formal]
            if {[dict exists $drivers $net]} {
                fail $line "net $net driven twice: by $model (tag $tag) and by [dict get $drivers $net]"
            }
            dict set drivers $net "$model (tag $tag) on line $line"
        }
        set name u_${tag}_$output_net
        if {[dict exists $names $name]} {
            fail $line "instance name $name given twice"
        }
        dict set names $name $line
        lappend resolved [list $line $cell $name $pins]
    }

    # every net read is driven, and every output
    foreach instance $resolved {
        lassign $instance line cell name pins
        foreach formal [cells::inputs $cell] {
            set net [dict get $pins $formal]
            if {![dict exists $drivers $net]} {
                fail $line "net $net is read by $name but nothing drives it"
            }
        }
    }
    foreach net [dict get $netlist outputs] {
        set line [dict get $netlist lines $net]
        if {![dict exists $drivers $net]} {
            fail $line "output $net is not driven"
        }
    }
    dict for {name line} $names {
        if {[dict exists $drivers $name]} {
            fail $line "instance name $name is also a net"
        }
    }

    dict set netlist instances $resolved
    return $netlist
}

# Nets that are neither inputs nor outputs, in the order first driven
proc blif2v::wires {netlist} {
    set ports [concat [dict get $netlist inputs] [dict get $netlist outputs]]
    set result {}
    foreach instance [dict get $netlist instances] {
        lassign $instance line cell name pins
        foreach formal [cells::outputs $cell] {
            set net [dict get $pins $formal]
            if {$net ni $ports} {
                lappend result $net
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

proc blif2v::header {comment module blif} {
    set rule [string repeat = 78]
    return [join [list \
        "$comment $rule" \
        "$comment $module   dual-rail block from ATN_OPT's netlist" \
        "$comment $rule" \
        "$comment Generated by tcl/block/blif2v.tcl from $blif; do not edit." \
        "$comment Instances are named u_TAG_NET after ATN_OPT's block tag and the" \
        "$comment output net."] \n]
}

proc blif2v::verilog {netlist module blif} {
    set inputs [dict get $netlist inputs]
    set outputs [dict get $netlist outputs]
    set lines [list [header // $module $blif] "" \
        "module $module ([join [concat $inputs $outputs] {, }]);"]
    foreach net $inputs {
        lappend lines "    input  $net;"
    }
    foreach net $outputs {
        lappend lines "    output $net;"
    }
    foreach net [wires $netlist] {
        lappend lines "    wire   $net;"
    }
    lappend lines ""
    foreach instance [dict get $netlist instances] {
        lassign $instance line cell name pins
        set connections {}
        foreach formal [concat [cells::inputs $cell] [cells::outputs $cell]] {
            lappend connections ".$formal\([dict get $pins $formal]\)"
        }
        lappend lines "    $cell $name ([join $connections {, }]);"
    }
    lappend lines "endmodule" ""
    return [join $lines \n]
}

proc blif2v::cdl {netlist module blif cdl_dir} {
    set ports [concat [dict get $netlist inputs] [dict get $netlist outputs] VPWR VGND]
    set wells {VPB VPWR VNB VGND}
    set lines [list [header * $module $blif] "" ".SUBCKT $module [join $ports]"]
    foreach instance [dict get $netlist instances] {
        lassign $instance line cell name pins
        set nets {}
        foreach port [cdl_ports $cdl_dir $cell] {
            if {[dict exists $pins $port]} {
                lappend nets [dict get $pins $port]
            } elseif {[dict exists $wells $port]} {
                lappend nets [dict get $wells $port]
            } elseif {$port in {VPWR VGND}} {
                lappend nets $port
            } else {
                error "blif2v.tcl: port $port of cdl/$cell.cdl is neither a pin of $cell nor a supply"
            }
        }
        lappend lines "X$name [join $nets] $cell"
    }
    lappend lines ".ENDS" ""
    return [join $lines \n]
}

# Writes every file to a temporary one first and renames them only when all
# are written, so a failed run leaves neither file.
proc blif2v::write_files {files} {
    set temporaries {}
    if {[catch {
        dict for {path text} $files {
            set temporary $path.[pid].tmp
            lappend temporaries $temporary
            set handle [open $temporary w]
            puts -nonewline $handle $text
            close $handle
        }
    } message]} {
        file delete {*}$temporaries
        error "blif2v.tcl: $message"
    }
    foreach path [dict keys $files] temporary $temporaries {
        file rename -force $temporary $path
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc blif2v::main {argv} {
    variable source
    set config signoff/obthr12.toml
    set cdl_dir cdl
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -config { set config $value }
            -cdl    { set cdl_dir $value }
            default { error "blif2v.tcl: unknown option $option" }
        }
    }
    if {[llength $argv] != 3} {
        error "usage: tclsh tcl/block/blif2v.tcl ?-config TOML? ?-cdl DIR? BLIF MODULE OUTDIR"
    }
    lassign $argv blif module outdir
    set source $blif
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $module]} {
        error "blif2v.tcl: '$module' is not a module name"
    }
    if {![file readable $blif]} {
        error "blif2v.tcl: cannot read $blif"
    }
    set handle [open $blif]
    set text [read $handle]
    close $handle

    set netlist [resolve [parse $text] [config::cells $config]]
    set verilog [verilog $netlist $module $blif]
    set cdl [cdl $netlist $module $blif $cdl_dir]
    file mkdir $outdir
    write_files [list [file join $outdir $module.v] $verilog [file join $outdir $module.cdl] $cdl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {blif2v::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
