# ==============================================================================
# log.tcl   Magic batch runs and the lines of a good log
# ==============================================================================

namespace eval magic_log {

    # Every line that Magic prints on a good run of lef.tcl, gds.tcl or
    # stream.tcl. Any other line fails the run, because Magic goes on after
    # most errors and exits 0. Magic 8.3 revision 629 prints the mask-hint
    # line for a hint of exactly four values, and still paints it, so the
    # line is let through and common.tcl compares every hint that Magic
    # holds with the .mag file.
    variable known_lines {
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

    # Lines of a good stream.tcl run that reads the technology LEF and the
    # block's DEF. The DEF that Magic reads has no '/' in an instance name,
    # because Magic keeps it as its own hierarchy divider and warns for each.
    variable stream_lines {
        {^Reading (LEF|DEF) data from file \S+\.$}
        {^This action cannot be undone\.$}
        {^LEF read, Line [0-9]+ \(Message\): Unknown keyword "(ANTENNAMODEL|ANTENNADIFFSIDEAREARATIO|MINENCLOSEDAREA|MAXIMUMDENSITY|DENSITYCHECKWINDOW|DENSITYCHECKSTEP)" in LEF file; ignoring\.$}
        {^LEF read: Processed [0-9]+ lines\.$}
        {^  Processed [0-9]+ (vias|subcell instances|pins|special nets|nets) total\.$}
        {^DEF read: Processed [0-9]+ lines\.$}
        {^DEF Read: encountered [0-9]+ warnings total\.$}
    }
}

# Runs a Magic script in batch with the sky130A set-up, its output into
# LOGFILE. Returns {status message}.
proc magic_log::run {magicrc script logfile args} {
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc $script {*}$args \
            < /dev/null > $logfile 2>@1
    } message]
    return [list $status $message]
}

# The sky130A set-up file of Magic under PDK_ROOT; raises an error when the
# kit is not there.
proc magic_log::magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $magicrc]} {
        error "no sky130A kit in PDK_ROOT=$env(PDK_ROOT): $magicrc is missing"
    }
    return $magicrc
}

# Lines of LOGFILE that match none of PATTERNS, as "LOGFILE:LINE: text"
proc magic_log::unknown_lines {logfile patterns} {
    set channel [open $logfile r]
    set lines [split [read $channel] \n]
    close $channel

    set problems {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line "\r"]
        set known 0
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            lappend problems "$logfile:$number: $line"
        }
    }
    return $problems
}
