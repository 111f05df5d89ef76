# ==============================================================================
# route.tcl   places, routes and streams a dual-rail block
# ==============================================================================
#
#   tclsh tcl/block/route.tcl ?-config TOML? ?-lef DIR? ?-liberty FILE? ?-mag DIR?
#                             ?-log DIR? TOP OUTDIR VERILOG ...
#
# The tt Liberty gives the cells timing in OpenROAD and the routed netlist a
# twin without taps and fillers for OpenSTA. Nothing is timing driven, so it
# moves no cell.

set here [file dirname [file normalize [info script]]]
source [file join $here .. cells.tcl]
source [file join $here .. config.tcl]
source [file join $here .. magic log.tcl]

namespace eval route {

    # Share of the core that cells and taps are sized to fill. The probe of
    # architecture section 6 routed up to 88 %, but a block of 60 cells
    # leaves the placer too few free sites to legalise above about 70 %, and
    # at 65 % the 160-cell adder of tests/cases left one met1 spacing fault
    # that took the router five minutes to clear.
    variable utilisation 60

    # Whole g22 cells that fit between two taps of a row
    variable g22_between_taps 3

    # Largest distance from a tap that the kit allows, um
    variable kit_tap_distance 15.0

    # OpenROAD warnings of a good run. Magic writes NOWIREEXTENSIONATPIN
    # into every LEF, and the router skips LEF58 rules it cannot read.
    variable known_warnings {
        {^\[WARNING ODB-0220\] WARNING \(LEFPARS-2008\): NOWIREEXTENSIONATPIN statement is obsolete in version 5\.6 or later\.$}
        {^\[WARNING DRT-0349\] LEF58_ENCLOSURE with no CUTCLASS is not supported\. Skipping for layer (mcon|via|via2|via3|via4)$}
    }

    variable outputs {6_final.odb 6_final.def 6_final.v 6_final_timing.v 6_final.spef 6_final.gds
                      report.txt}
}

proc route::fail {message} {
    error "route.tcl: $message"
}

proc route::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Width of a cell from its LEF SIZE, um
proc route::lef_width {lef_dir cell} {
    set path [file join $lef_dir $cell.lef]
    if {![file readable $path]} {
        fail "no LEF of $cell: $path"
    }
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [read_file $path] -> width height]} {
        fail "$path has no SIZE line"
    }
    return $width
}

# ------------------------------------------------------------------------------
# Log checks
# ------------------------------------------------------------------------------

# Problems of an OpenROAD log: errors, warnings not known to be harmless, and
# routing violations left after the last iteration. Returns the list of
# problems and the summary lines that pnr.tcl prints.
proc route::openroad_problems {logfile} {
    variable known_warnings
    set problems {}
    set summary {}
    set violations ""
    set wire_length ""
    set number 0
    foreach line [split [read_file $logfile] \n] {
        incr number
        if {[regexp {^\[ERROR|^Error|^\[CRITICAL} $line]} {
            lappend problems "$logfile:$number: $line"
        } elseif {[regexp {^\[WARNING} $line]} {
            set known 0
            foreach pattern $known_warnings {
                if {[regexp $pattern $line]} {
                    set known 1
                }
            }
            if {!$known} {
                lappend problems "$logfile:$number: $line"
            }
        } elseif {[regexp {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $line -> count]} {
            set violations $count
        } elseif {[regexp {^Total wire length = ([0-9.]+) um\.$} $line -> length]} {
            set wire_length $length
        } elseif {[regexp {^pnr: (.*)$} $line -> text]} {
            lappend summary $text
        }
    }
    if {$violations eq ""} {
        lappend problems "$logfile: no detailed routing result"
    } elseif {$violations != 0} {
        lappend problems "$logfile: $violations routing violations left"
    }
    if {$wire_length eq ""} {
        lappend problems "$logfile: no wire length"
    }
    if {[llength $summary] == 0} {
        lappend problems "$logfile: no summary lines from pnr.tcl"
    }
    return [list $problems $summary $wire_length]
}

proc route::report_problems {problems what scratch} {
    file delete -force $scratch
    foreach problem [lrange $problems 0 9] {
        puts stderr "route.tcl: $problem"
    }
    fail $what
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc route::main {argv} {
    variable utilisation
    variable g22_between_taps
    variable kit_tap_distance
    variable outputs
    global env here

    set config signoff/obthr12.toml
    set lef_dir build/lef
    set liberty build/lib/obthr12__tt_025C_1v80.lib
    set mag_dir mag
    set log_dir build/log
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -config  { set config $value }
            -lef     { set lef_dir $value }
            -liberty { set liberty $value }
            -mag     { set mag_dir $value }
            -log     { set log_dir $value }
            default  { fail "unknown option $option" }
        }
    }
    if {[llength $argv] < 3} {
        fail "usage: tclsh tcl/block/route.tcl ?-config TOML? ?-lef DIR? ?-liberty FILE? ?-mag DIR? ?-log DIR? TOP OUTDIR VERILOG ..."
    }
    set verilog [lassign $argv top outdir]

    # kit and inputs
    if {[catch {magic_log::magicrc} magicrc]} {
        fail $magicrc
    }
    set kit [file join $env(PDK_ROOT) sky130A]
    set tech_lef [file join $kit libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set rcx_rules [file join $kit libs.tech openlane rules.openrcx.sky130A.nom.calibre]
    foreach path [concat [list $tech_lef $rcx_rules lef/obthr12_site.lef $liberty] $verilog] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }

    # cells of the library
    set cells [config::cells $config]
    set taps {}
    set fills {}
    set lefs {}
    foreach cell $cells {
        switch -- [cells::kind $cell] {
            tap  { lappend taps $cell }
            fill { lappend fills $cell }
        }
        set lef [file join $lef_dir $cell.lef]
        if {![file readable $lef]} {
            fail "no LEF of $cell: $lef"
        }
        lappend lefs $lef
    }
    if {[llength $taps] != 1} {
        fail "$config lists [llength $taps] tap cells, expected one"
    }
    if {[llength $fills] == 0} {
        fail "$config lists no fill cell"
    }
    set tap [lindex $taps 0]

    # widest fill first, so fill1 only closes odd gaps
    set fills [lsort -command [list apply {{lef_dir a b} {
        expr {[route::lef_width $lef_dir $b] > [route::lef_width $lef_dir $a] ? 1 : -1}
    }} $lef_dir] $fills]

    # tap pitch from the template
    set g22 [lindex [lsort [lsearch -all -inline -regexp $cells {^g22x[0-9]+$}]] 0]
    if {$g22 eq ""} {
        fail "$config lists no g22 cell, whose width sets the tap pitch"
    }
    set tap_pitch [expr {$g22_between_taps * [lef_width $lef_dir $g22] + [lef_width $lef_dir $tap]}]
    if {$tap_pitch > $kit_tap_distance} {
        fail [format "tap pitch %.2f um is over the kit's %.1f um" $tap_pitch $kit_tap_distance]
    }

    # OpenROAD into a scratch folder
    file mkdir $outdir $log_dir
    set scratch [file join $outdir .route.[pid].tmp]
    file delete -force $scratch
    file mkdir $scratch
    set openroad_log [file join $log_dir route_${top}_openroad.log]
    set started [clock milliseconds]
    set status [catch {
        exec env \
            PNR_TOP=$top PNR_VERILOG=$verilog PNR_LEF=$lefs \
            PNR_OUT=$scratch PNR_UTILISATION=$utilisation PNR_TAP=$tap PNR_FILL=$fills \
            PNR_TAP_PITCH=$tap_pitch PNR_TECH_LEF=$tech_lef PNR_RCX_RULES=$rcx_rules \
            PNR_LIBERTY=$liberty \
            openroad -exit -no_init -threads 2 [file join $here pnr.tcl] \
            < /dev/null > $openroad_log 2>@1
    } message]
    set openroad_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    lassign [openroad_problems $openroad_log] problems summary wire_length
    if {$status != 0} {
        lappend problems "OpenROAD failed: [lindex [split $message \n] 0]"
    }
    if {[llength $problems] > 0} {
        report_problems $problems "no routed $top; log in $openroad_log" $scratch
    }

    # Magic streams the GDS from the cells' own layouts
    set magic_log [file join $log_dir route_${top}_magic.log]
    set started [clock milliseconds]
    lassign [magic_log::run $magicrc [file join $here .. magic stream.tcl] $magic_log \
        $mag_dir $tech_lef [file join $scratch magic.def] $top [file join $scratch 6_final.gds] \
        {*}$cells] status message
    set magic_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set problems [magic_log::unknown_lines $magic_log \
        [concat $magic_log::known_lines $magic_log::stream_lines]]
    if {$status != 0} {
        lappend problems "Magic failed: [lindex [split $message \n] 0]"
    }
    if {[llength $problems] > 0} {
        report_problems $problems "no GDS of $top; log in $magic_log" $scratch
    }

    # report
    set lines [list \
        "# Generated by tcl/block/route.tcl from [join $verilog {, }]; do not edit." \
        [format "%-12s %s" block $top]]
    foreach text $summary {
        lappend lines [format "%-12s %s" [lindex $text 0] [lrange $text 1 end]]
    }
    lappend lines \
        [format "%-12s %.2f um, %d %s between taps" "tap pitch" $tap_pitch $g22_between_taps $g22] \
        [format "%-12s %s um" "wire length" $wire_length] \
        [format "%-12s %.1f s" openroad $openroad_seconds] \
        [format "%-12s %.1f s" magic $magic_seconds]
    set handle [open [file join $scratch report.txt] w]
    puts $handle [join $lines \n]
    close $handle

    # results into place
    foreach name $outputs {
        if {![file isfile [file join $scratch $name]]} {
            file delete -force $scratch
            fail "the flow wrote no $name"
        }
    }
    foreach name $outputs {
        file rename -force [file join $scratch $name] [file join $outdir $name]
    }
    file delete -force $scratch
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {route::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
