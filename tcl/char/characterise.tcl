# ==============================================================================
# characterise.tcl   Liberty of one corner from ngspice
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. cells.tcl]
source [file join $here setup.tcl]
source [file join $here deck.tcl]
source [file join $here results.tcl]
source [file join $here tables.tcl]
source [file join $here liberty.tcl]

proc usage {message} {
    puts stderr "characterise.tcl: $message"
    puts stderr "usage: tclsh characterise.tcl simulate CORNER RUNDIR EXTRACTED CELL ..."
    puts stderr "       tclsh characterise.tcl liberty CORNER RUNDIR LEFDIR LIBERTY CELL ..."
    exit 2
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

set stage [lindex $argv 0]
switch -- $stage {
    simulate {
        set count 5
        lassign $argv stage corner_name rundir folder
    }
    liberty {
        set count 6
        lassign $argv stage corner_name rundir folder target
    }
    default {
        usage "unknown stage '$stage', expected simulate or liberty"
    }
}
if {[llength $argv] < $count} {
    usage "expected at least $count arguments"
}
set cells [lrange $argv [expr {$count - 1}] end]
if {[catch {setup::corner $corner_name} corner]} {
    usage $corner
}
foreach cell $cells {
    if {[catch {cells::record $cell} message]} {
        usage $message
    }
}
# The tie joins the Liberty, but a run needs a logic cell for its arcs.
set logic {}
foreach cell $cells {
    if {$cell in [cells::liberty_cells]} {
        lappend logic $cell
    }
}
if {[llength [lmap cell $logic {expr {$cell in [cells::logic_cells] ? $cell : [continue]}}]] == 0} {
    usage "no logic cell among: $cells"
}
set rundir [file normalize $rundir]
set log [file join $rundir ngspice.log]

# ------------------------------------------------------------------------------
# Simulate: deck and one ngspice run
# ------------------------------------------------------------------------------

proc simulate {corner logic rundir extracted log} {
    if {[catch {setup::models} models]} {
        usage $models
    }
    if {[auto_execok ngspice] eq ""} {
        usage "ngspice is not on PATH"
    }

    file mkdir $rundir
    file delete $log
    lassign [deck::write $corner $logic [file normalize $extracted] $models $setup::options] \
        files circuits
    foreach {name text} $files {
        write_text [file join $rundir $name] $text
    }

    # A local .spiceinit shadows the user's own, and ng_nomodcheck stays off
    # so that a size without a valid model stops the run.
    write_text [file join $rundir .spiceinit] "set ngbehavior=hsa\n"

    # Output is line buffered, because a block-buffered measure line was cut
    # in two by the model warnings that ngspice writes unbuffered to stderr.
    set started [clock milliseconds]
    set status [catch {
        exec sh -c {cd "$1" && exec stdbuf -oL ngspice -b char.sp > ngspice.log.tmp 2>&1 < /dev/null} sh $rundir
    } message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        puts stderr "ngspice failed at [dict get $corner name]: $message (log: $log.tmp)"
        exit 1
    }

    # The log is checked before it is kept, so a broken run never stands.
    if {[catch {
        set values [results::read_log [read_text $log.tmp] [tables::expected_names $circuits]]
        tables::held_states $circuits $values
    } message]} {
        puts stderr "characterisation at [dict get $corner name] failed: $message"
        exit 1
    }
    file rename -force $log.tmp $log

    # every arc at every grid point, every quiet edge at the first load
    set edges 0
    foreach circuit $circuits {
        switch -- [dict get $circuit role] {
            arc   { incr edges [expr {$::setup::points * $::setup::points}] }
            quiet { incr edges $::setup::points }
        }
    }
    puts [format "%s: %d cells, %d circuits, %d transients, %d measured edges in %.0f s" \
        [dict get $corner name] [llength $logic] [llength $circuits] \
        [expr {$::setup::points * ($::setup::points + 1)}] $edges $seconds]
}

# ------------------------------------------------------------------------------
# Liberty: tables from the log
# ------------------------------------------------------------------------------

proc liberty {corner logic rundir lefdir log path} {
    if {![file readable $log]} {
        puts stderr "no ngspice log: $log"
        exit 1
    }
    set circuits [deck::circuits $logic]
    if {[catch {
        set values [results::read_log [read_text $log] [tables::expected_names $circuits]]
        set data [tables::build $corner $logic $circuits $values]
        set areas [tables::areas $lefdir $logic]
        set text [libfile::library $corner $logic $data $areas]
    } message]} {
        puts stderr "Liberty at [dict get $corner name] failed: $message"
        exit 1
    }
    write_text [file join $rundir tables.tcl] \
        "# Generated by tcl/char/characterise.tcl at corner [dict get $corner name]; do not edit.\n$data\n"
    file mkdir [file dirname $path]
    write_text $path.tmp $text
    file rename -force $path.tmp $path
}

if {$stage eq "simulate"} {
    simulate $corner $logic $rundir $folder $log
} else {
    liberty $corner $logic $rundir $folder $log $target
}
