# ==============================================================================
# view.tcl   runs a Magic view script and checks its log
# ==============================================================================

set here [file dirname [file normalize [info script]]]

set extensions {lef lef gds gds}

# Every line that Magic prints on a good run of lef.tcl or gds.tcl. Any other
# line fails the view, because Magic goes on after most errors and exits 0.
set known_lines {
    {^$}
    {^Magic [0-9.]+ revision [0-9]+ - Compiled on .*$}
    {^Starting magic under Tcl interpreter$}
    {^Using the terminal as the console\.$}
    {^WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues \[rlim_cur=[0-9]+\]$}
    {^Using NULL graphics device\.$}
    {^Processing system \.magicrc file$}
    {^Switching to (WIRING|NETLIST|PICK|BOX) tool\.$}
    {^Sourcing design \.magicrc for technology sky130A \.\.\.$}
    {^2 Magic internal units = 1 Lambda$}
    {^Input style sky130\(\): scaleFactor=2, multiplier=2$}
    {^The following types are not handled by extraction and will be treated as non-electrical types:$}
    {^ +ubm *$}
    {^Scaled tech values by 2 / 1 to match internal grid scaling$}
    {^Loading sky130A Device Generator Menu \.\.\.$}
    {^Loading "\S+" from command line\.$}
    {^Cell \S+ read from path \S+$}
    {^Generating LEF output \S+ for cell \S+:$}
    {^Diagnostic:  Write LEF header for cell \S+$}
    {^Diagnostic:  Writing LEF output for cell \S+$}
    {^Diagnostic:  Scale value is 0\.005000$}
    {^   Generating output for cell \S+$}
    {^Mask-hint property number of values is not divisible by four\.  Truncated\.$}
}

# Magic 8.3 revision 629 prints the mask-hint line for a hint of exactly four
# values, and still paints it, so the line is let through here and
# common.tcl compares every hint that Magic holds with the .mag file.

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

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file isfile $magicrc]} {
    fail "no sky130A kit in PDK_ROOT=$env(PDK_ROOT): $magicrc is missing"
}

# ------------------------------------------------------------------------------
# Magic run into a temporary folder
# ------------------------------------------------------------------------------

file mkdir $outdir [file dirname $logfile]
set scratch [file join $outdir .$view.[pid].tmp]
file delete -force $scratch
file mkdir $scratch

set script [file join $here $view.tcl]
set status [catch {
    exec magic -dnull -noconsole -rcfile $magicrc $script $magdir $scratch {*}$cells \
        < /dev/null > $logfile 2>@1
} message]

# ------------------------------------------------------------------------------
# Log check
# ------------------------------------------------------------------------------

set channel [open $logfile r]
set lines [split [read $channel] \n]
close $channel

set problems {}
set number 0
foreach line $lines {
    incr number
    set line [string trimright $line "\r"]
    set known 0
    foreach pattern $known_lines {
        if {[regexp $pattern $line]} {
            set known 1
            break
        }
    }
    if {!$known} {
        lappend problems "$logfile:$number: $line"
    }
}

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
