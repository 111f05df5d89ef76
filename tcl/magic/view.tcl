# ==============================================================================
# view.tcl   runs a Magic view script and checks its log
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here log.tcl]

set extensions {lef lef gds gds}

proc fail {message} {
    puts stderr "view.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Arguments and kit
# ------------------------------------------------------------------------------

if {[llength $argv] < 5 || [lindex $argv 0] ni [dict keys $extensions]} {
    puts stderr "usage: tclsh view.tcl lef|gds MAGDIR OUTDIR LOGFILE CELL ..."
    exit 2
}
lassign $argv view magdir outdir logfile
set cells [lrange $argv 4 end]
set extension [dict get $extensions $view]

if {[catch {magic_log::magicrc} magicrc]} {
    fail $magicrc
}

# ------------------------------------------------------------------------------
# Magic run into a temporary folder
# ------------------------------------------------------------------------------

file mkdir $outdir [file dirname $logfile]
set scratch [file join $outdir .$view.[pid].tmp]
file delete -force $scratch
file mkdir $scratch

set script [file join $here $view.tcl]
lassign [magic_log::run $magicrc $script $logfile $magdir $scratch {*}$cells] status message

# ------------------------------------------------------------------------------
# Log check
# ------------------------------------------------------------------------------

set problems [magic_log::unknown_lines $logfile $magic_log::known_lines]

if {$status != 0 || [llength $problems] > 0} {
    file delete -force $scratch
    if {$status != 0} {
        puts stderr "view.tcl: Magic failed: [lindex [split $message \n] 0]"
    }
    foreach problem [lrange $problems 0 9] {
        puts stderr "view.tcl: $problem"
    }
    set sources {}
    foreach cell $cells {
        lappend sources [file join $magdir $cell.mag]
    }
    fail "no $view written from [join $sources {, }]"
}

# ------------------------------------------------------------------------------
# Views into place
# ------------------------------------------------------------------------------

foreach cell $cells {
    if {![file isfile [file join $scratch $cell.$extension]]} {
        file delete -force $scratch
        fail "Magic wrote no $view for $cell"
    }
}
foreach cell $cells {
    file rename -force [file join $scratch $cell.$extension] [file join $outdir $cell.$extension]
}
file delete -force $scratch
