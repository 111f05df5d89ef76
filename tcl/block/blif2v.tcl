# ==============================================================================
# blif2v.tcl   ATN_OPT BLIF netlist to structural Verilog and CDL
# ==============================================================================
#
#   tclsh tcl/block/blif2v.tcl ?-config TOML? ?-cdl DIR? ?-top MODEL?
#                              BLIF MODULE OUTDIR
#
# Reads a netlist in the form that ATN_OPT's write_blif prints
#
#   .model NAME / .inputs NET ... / .outputs NET ...
#   .subckt MODEL TAG formal=actual ... / .end
#
# where a line that does not start with a dot continues the line before it,
# and writes OUTDIR/MODULE.v and OUTDIR/MODULE.cdl. A file can hold several
# models in any order, and a .subckt can name another model of the file
# instead of a cell. The top model is written as module MODULE and every
# model below it under its own name, each before the first model that uses
# it. The top is the model that -top names, or else the one model that no
# other instantiates. Models that the top does not reach are checked but
# not written.
#
# Each cell instance is named u_TAG_NET after its block tag and its output
# net, a name that no net or port can take (design review R2, R16), and
# each submodel instance u_TAG. ATN_OPT's model gMN[wW]xD maps to the cell
# of the same function in the configuration's cells list whose drive is
# nearest to D, the stronger on a tie: g22x3 to the strongest g22 drawn,
# g13x0 to g13x1. Pins and the CDL port order come from tcl/cells.tcl and
# cdl/CELL.cdl. Wells are tied to the rails inside the block, as its tap
# cells do, so the only supply ports of every CDL subcircuit are VPWR and
# VGND, and each submodel instance receives both.
#
# Stops with "blif2v.tcl: FILE:LINE: reason" on a garbled line, an unknown
# model or pin, a net driven twice, a net that nothing drives, an output
# that no cell drives, a name that is a Verilog keyword or a supply rail,
# and a model defined twice or instantiating itself, and writes nothing then.

set here [file dirname [file normalize [info script]]]
source [file join $here .. cells.tcl]
source [file join $here .. config.tcl]

namespace eval blif2v {
    variable source ""

    # Reserved words of IEEE 1364-2005 and those that IEEE 1800-2017 adds.
    # iverilog -g2012 refuses every one of them as a net name.
    variable keywords {
        always and assign automatic begin buf bufif0 bufif1 case casex casez
        cell cmos config deassign default defparam design disable edge else
        end endcase endconfig endfunction endgenerate endmodule endprimitive
        endspecify endtable endtask event for force forever fork function
        generate genvar highz0 highz1 if ifnone incdir include initial inout
        input instance integer join large liblist library localparam
        macromodule medium module nand negedge nmos nor noshowcancelled not
        notif0 notif1 or output parameter pmos posedge primitive pull0 pull1
        pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real
        realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1
        scalared showcancelled signed small specify specparam strong0 strong1
        supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1
        triand trior trireg unsigned use uwire vectored wait wand weak0 weak1
        while wire wor xnor xor
    }
    variable systemverilog_keywords {
        accept_on alias always_comb always_ff always_latch assert assume
        before bind bins binsof bit break byte chandle checker class clocking
        const constraint context continue cover covergroup coverpoint cross
        dist do endchecker endclass endclocking endgroup endinterface
        endpackage endprogram endproperty endsequence enum eventually expect
        export extends extern final first_match foreach forkjoin global iff
        ignore_bins illegal_bins implements implies import inside int
        interconnect interface intersect join_any join_none let local logic
        longint matches modport nettype new nexttime null package packed
        priority program property protected pure rand randc randcase
        randsequence ref reject_on restrict return s_always s_eventually
        s_nexttime s_until s_until_with sequence shortint shortreal soft solve
        static string strong struct super sync_accept_on sync_reject_on tagged
        this throughout timeprecision timeunit type typedef union unique
        unique0 until until_with untyped var virtual void wait_order weak
        wildcard with within
    }

    # Rails are matched in any case, because SPICE and CDL readers fold
    # case: a net named vpwr would join the supply in LVS and simulation.
    variable rails {VPWR VGND VPB VNB}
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

# Returns the models of the file in order, each a dict: model, line (of
# its .model), inputs, outputs, instances {line model tag pins}, and lines,
# the line that declares each port.
proc blif2v::parse {text} {
    set models {}
    set defined [dict create]
    set netlist ""
    foreach entry [logical_lines $text] {
        lassign $entry line words
        set keyword [lindex $words 0]
        set rest [lrange $words 1 end]
        if {$keyword ne ".model" && $netlist eq ""} {
            if {[llength $models] > 0} {
                fail $line "text after .end"
            }
            fail $line "$keyword before .model"
        }
        switch -- $keyword {
            .model {
                if {$netlist ne ""} {
                    fail $line ".model inside model [dict get $netlist model] of line [dict get $netlist line], which has no .end"
                }
                if {[llength $rest] != 1} {
                    fail $line ".model takes one name: $words"
                }
                set model [lindex $rest 0]
                if {[dict exists $defined $model]} {
                    fail $line "model $model already defined on line [dict get $defined $model]"
                }
                dict set defined $model $line
                set netlist [dict create model $model line $line \
                    inputs {} outputs {} instances {} lines {}]
            }
            .inputs - .outputs {
                if {[llength $rest] == 0} {
                    fail $line "$keyword names no net"
                }
                foreach net $rest {
                    check_name $line $net port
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
                check_name $line $tag tag
                set pins {}
                foreach pair [lrange $rest 2 end] {
                    if {![regexp {^([A-Za-z][A-Za-z0-9_]*)=([A-Za-z_][A-Za-z0-9_]*)$} $pair -> formal actual]} {
                        fail $line "'$pair' is not formal=actual"
                    }
                    if {[dict exists $pins $formal]} {
                        fail $line "pin $formal given twice"
                    }
                    check_name $line $actual net
                    dict set pins $formal $actual
                }
                dict lappend netlist instances [list $line $model $tag $pins]
            }
            .end {
                if {[llength $rest] != 0} {
                    fail $line ".end takes no words: $words"
                }
                if {[llength [dict get $netlist instances]] == 0} {
                    fail [dict get $netlist line] "model [dict get $netlist model] has no .subckt line"
                }
                lappend models $netlist
                set netlist ""
            }
            default {
                fail $line "unknown line '$keyword'"
            }
        }
    }
    if {$netlist ne ""} {
        fail [dict get $netlist line] "model [dict get $netlist model] has no .end line"
    }
    if {[llength $models] == 0} {
        fail "" "no .model line"
    }
    return $models
}

# Language that reserves a name, or nothing
proc blif2v::reserved_by {name} {
    variable keywords
    variable systemverilog_keywords
    if {$name in $keywords} {
        return Verilog
    }
    if {$name in $systemverilog_keywords} {
        return SystemVerilog
    }
    return ""
}

proc blif2v::check_keyword {line name what} {
    set language [reserved_by $name]
    if {$language ne ""} {
        fail $line "$what name '$name' is a $language keyword"
    }
}

# A net, port or tag must be a plain Verilog name. A net or port must not
# be a keyword nor take the name of a rail.
proc blif2v::check_name {line name {what tag}} {
    variable rails
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail $line "'$name' is not a plain net or tag name"
    }
    if {$what eq "tag"} {
        return
    }
    check_keyword $line $name $what
    set rail [string toupper $name]
    if {$rail in $rails} {
        fail $line "$what name '$name' is the supply rail $rail"
    }
    if {$rail eq "GND"} {
        fail $line "$what name '$name' is node 0 of SPICE, which would short it to ground"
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

# Returns the model with each instance as {line kind target name pins
# inputs outputs}, checked. Kind is cell or model, and target the library
# cell or the model of the file. Models maps each model of the file to its
# netlist.
proc blif2v::resolve {netlist library models} {
    set drivers [dict create]
    foreach net [dict get $netlist inputs] {
        dict set drivers $net "the input port"
    }

    set resolved {}
    set names [dict create]
    foreach instance [dict get $netlist instances] {
        lassign $instance line model tag pins
        if {[dict exists $models $model]} {
            set kind model
            set target $model
            set inputs [dict get $models $model inputs]
            set outputs [dict get $models $model outputs]
            set owner "model $model"
        } else {
            set kind cell
            set target [cell_for $line $model $library]
            set inputs [cells::inputs $target]
            set outputs [cells::outputs $target]
            set owner $model
        }
        foreach formal [dict keys $pins] {
            if {$formal in $inputs || $formal in $outputs} {
                continue
            }
            if {$kind eq "model"} {
                fail $line "unknown pin '$formal' of model $model (ports [join [concat $inputs $outputs] {, }])"
            }
            fail $line "unknown pin '$formal' of $model (cell $target has [join [concat $inputs $outputs] {, }])"
        }
        foreach formal [concat $inputs $outputs] {
            if {![dict exists $pins $formal]} {
                fail $line "pin $formal of $owner is not connected"
            }
        }
        foreach formal $outputs {
            set net [dict get $pins $formal]
            if {[dict exists $drivers $net]} {
                fail $line "net $net driven twice: by $model (tag $tag) and by [dict get $drivers $net]"
            }
            dict set drivers $net "$model (tag $tag) on line $line"
        }
        if {$kind eq "model"} {
            set name u_$tag
        } else {
            set name u_${tag}_[dict get $pins [lindex $outputs 0]]
        }
        if {[dict exists $names $name]} {
            fail $line "instance name $name given twice"
        }
        dict set names $name $line
        lappend resolved [list $line $kind $target $name $pins $inputs $outputs]
    }

    # every net read is driven, and every output
    foreach instance $resolved {
        lassign $instance line kind target name pins inputs
        foreach formal $inputs {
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

    # CDL readers fold case, so two names that differ only in case are one
    set nets {}
    dict for {net line} [dict get $netlist lines] {
        lappend nets $net $line
    }
    foreach instance $resolved {
        lassign $instance line kind target name pins
        foreach net [dict values $pins] {
            lappend nets $net $line
        }
    }
    unique_in_cdl net $nets
    unique_in_cdl instance $names

    dict set netlist instances $resolved
    return $netlist
}

# Stops on the second of two names, given as name and line pairs, that
# differ only in case.
proc blif2v::unique_in_cdl {what pairs} {
    set folded [dict create]
    foreach {name line} $pairs {
        set key [string tolower $name]
        if {![dict exists $folded $key]} {
            dict set folded $key [list $name $line]
            continue
        }
        lassign [dict get $folded $key] first first_line
        if {$first ne $name} {
            fail $line "$what $name and $what $first of line $first_line differ only in case, which CDL ignores"
        }
    }
}

# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

# Stops on a model that instantiates itself, directly or through others,
# at the .subckt line that closes the loop.
proc blif2v::check_loops {models} {
    set state [dict create]
    foreach model [dict keys $models] {
        visit $models $model {} state
    }
}

proc blif2v::visit {models model path state_name} {
    upvar 1 $state_name state
    if {[dict exists $state $model]} {
        return
    }
    dict set state $model open
    lappend path $model
    foreach instance [dict get $models $model instances] {
        lassign $instance line kind target
        if {$kind ne "model"} {
            continue
        }
        if {[dict exists $state $target] && [dict get $state $target] eq "open"} {
            set loop [lrange $path [lsearch -exact $path $target] end]
            fail $line "model $target instantiates itself: [join [concat $loop $target] { -> }]"
        }
        visit $models $target $path state
    }
    dict set state $model done
}

# The model that -top names, or the one model that no other instantiates
proc blif2v::top_model {models top} {
    if {$top ne ""} {
        if {![dict exists $models $top]} {
            fail "" "no model $top"
        }
        return $top
    }
    set used {}
    dict for {model netlist} $models {
        foreach instance [dict get $netlist instances] {
            lassign $instance line kind target
            if {$kind eq "model"} {
                lappend used $target
            }
        }
    }
    set roots {}
    foreach model [dict keys $models] {
        if {$model ni $used} {
            lappend roots $model
        }
    }
    if {[llength $roots] != 1} {
        fail "" "models [join $roots {, }] are instantiated by no other model; name the top with -top"
    }
    return [lindex $roots 0]
}

# Models that the top reaches, each before the first model that uses it
proc blif2v::written_order {models model {order {}}} {
    foreach instance [dict get $models $model instances] {
        lassign $instance line kind target
        if {$kind eq "model" && $target ni $order} {
            set order [written_order $models $target $order]
        }
    }
    lappend order $model
    return $order
}

# Every model written under its own name is a plain module name, neither a
# keyword nor a cell, and the top's module name is not taken.
proc blif2v::check_module_names {models order top module} {
    set pairs [list $module [dict get $models $top line]]
    foreach model $order {
        if {$model eq $top} {
            continue
        }
        set line [dict get $models $model line]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $model]} {
            fail $line "model name '$model' is not a plain module name"
        }
        check_keyword $line $model model
        if {$model in [cells::names] || [regexp {^g[0-9]+(?:w[0-9]+)?x[0-9]+$} $model]} {
            fail $line "model name '$model' is the name of a cell or of ATN_OPT's gate models"
        }
        if {$model eq $module} {
            fail $line "model name '$model' is the top's module name"
        }
        lappend pairs $model $line
    }
    unique_in_cdl model $pairs
}

# Nets of a model that are neither inputs nor outputs, in the order first
# driven
proc blif2v::wires {netlist} {
    set ports [concat [dict get $netlist inputs] [dict get $netlist outputs]]
    set result {}
    foreach instance [dict get $netlist instances] {
        lassign $instance line kind target name pins inputs outputs
        foreach formal $outputs {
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

proc blif2v::header {comment module blif hierarchical} {
    set rule [string repeat = 78]
    set lines [list \
        "$comment $rule" \
        "$comment $module   dual-rail block from ATN_OPT's netlist" \
        "$comment $rule" \
        "$comment Generated by tcl/block/blif2v.tcl from $blif; do not edit."]
    if {$hierarchical} {
        lappend lines \
            "$comment Cell instances are named u_TAG_NET after ATN_OPT's block tag and" \
            "$comment the output net, submodel instances u_TAG."
    } else {
        lappend lines \
            "$comment Instances are named u_TAG_NET after ATN_OPT's block tag and the" \
            "$comment output net."
    }
    return [join $lines \n]
}

proc blif2v::verilog_module {netlist module} {
    set inputs [dict get $netlist inputs]
    set outputs [dict get $netlist outputs]
    set lines [list "module $module ([join [concat $inputs $outputs] {, }]);"]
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
        lassign $instance line kind target name pins inputs outputs
        set connections {}
        foreach formal [concat $inputs $outputs] {
            lappend connections ".$formal\([dict get $pins $formal]\)"
        }
        lappend lines "    $target $name ([join $connections {, }]);"
    }
    lappend lines "endmodule"
    return $lines
}

proc blif2v::cdl_subcircuit {netlist module cdl_dir} {
    set ports [concat [dict get $netlist inputs] [dict get $netlist outputs] VPWR VGND]
    set wells {VPB VPWR VNB VGND}
    set lines [list ".SUBCKT $module [join $ports]"]
    foreach instance [dict get $netlist instances] {
        lassign $instance line kind target name pins inputs outputs
        if {$kind eq "model"} {
            set order [concat $inputs $outputs VPWR VGND]
        } else {
            set order [cdl_ports $cdl_dir $target]
        }
        set nets {}
        foreach port $order {
            if {[dict exists $pins $port]} {
                lappend nets [dict get $pins $port]
            } elseif {[dict exists $wells $port]} {
                lappend nets [dict get $wells $port]
            } elseif {$port in {VPWR VGND}} {
                lappend nets $port
            } else {
                error "blif2v.tcl: port $port of cdl/$target.cdl is neither a pin of $target nor a supply"
            }
        }
        lappend lines "X$name [join $nets] $target"
    }
    lappend lines ".ENDS"
    return $lines
}

# The models in order, the top renamed to MODULE, under one header
proc blif2v::write_text {comment models order top module blif writer args} {
    set lines [list [header $comment $module $blif [expr {[llength $order] > 1}]]]
    foreach model $order {
        set name [expr {$model eq $top ? $module : $model}]
        lappend lines "" {*}[$writer [dict get $models $model] $name {*}$args]
    }
    lappend lines ""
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
    set top ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -config { set config $value }
            -cdl    { set cdl_dir $value }
            -top    { set top $value }
            default { error "blif2v.tcl: unknown option $option" }
        }
    }
    if {[llength $argv] != 3} {
        error "usage: tclsh tcl/block/blif2v.tcl ?-config TOML? ?-cdl DIR? ?-top MODEL? BLIF MODULE OUTDIR"
    }
    lassign $argv blif module outdir
    set source $blif
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $module]} {
        error "blif2v.tcl: '$module' is not a module name"
    }
    set language [reserved_by $module]
    if {$language ne ""} {
        error "blif2v.tcl: module name '$module' is a $language keyword"
    }
    if {$module in [cells::names]} {
        error "blif2v.tcl: module name '$module' is the name of a cell"
    }
    if {![file readable $blif]} {
        error "blif2v.tcl: cannot read $blif"
    }
    set handle [open $blif]
    set text [read $handle]
    close $handle

    # every model checked, whether the top reaches it or not
    set parsed [dict create]
    foreach netlist [parse $text] {
        dict set parsed [dict get $netlist model] $netlist
    }
    set library [config::cells $config]
    set models [dict create]
    dict for {model netlist} $parsed {
        dict set models $model [resolve $netlist $library $parsed]
    }
    check_loops $models
    set top [top_model $models $top]
    set order [written_order $models $top]
    check_module_names $models $order $top $module

    set verilog [write_text // $models $order $top $module $blif verilog_module]
    set cdl [write_text * $models $order $top $module $blif cdl_subcircuit $cdl_dir]
    file mkdir $outdir
    write_files [list [file join $outdir $module.v] $verilog [file join $outdir $module.cdl] $cdl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {blif2v::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
