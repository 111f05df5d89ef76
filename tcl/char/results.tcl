# ==============================================================================
# results.tcl   measurements read back from the ngspice log
# ==============================================================================

namespace eval results {

    # Any of these words fails the run, warnings included.
    variable error_pattern {(?i)error|fail|out of interval|could not|cannot|can't|singular|abort|interrupt|too small|no such|not found|unknown|undefined|invalid|converge|nan\M|inf\M}

    # Lines that ngspice prints on every healthy run
    variable benign_patterns {
        {^Checking parameters for BSIM [0-9.]+ model \S+$}
        {^Warning: \w+ = \S+ is (negative|not positive|larger than|smaller than)\M}
        {^Note: Compatibility modes selected: [a-z ]+$}
        {^Note: Simulation executed from \.control section\s*$}
        {^Circuit: \* }
        {^Doing analysis at TEMP = \S+ and TNOM = \S+$}
        {^Using .+ as Direct Linear Solver$}
        {^Reference value : +\S+$}
        {^No\. of Data Rows : \d+$}
        {^point _\d+ slew \S+ ramp \S+ stop \S+$}
        {^option SCALE: Scale is set to \S+ for instance and model parameters$}
        {^binary raw file\b}
        {^Total analysis time}
    }

    # Lines that the static states' operating point may print. They are
    # read only after the title of that circuit, and tables::held_states
    # then checks that every state held.
    variable static_title    {^Circuit: \* .*, static states$}
    variable static_patterns {
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
    }
}

# Returns a dict of name -> value for exactly the expected names. Raises an
# error for an error line, an unread line, a missing or repeated name and a
# value that is not a finite number.
proc results::read_log {text expected} {
    variable error_pattern
    variable benign_patterns
    variable static_title
    variable static_patterns

    set wanted [dict create]
    foreach name $expected {
        dict set wanted [string tolower $name] 1
    }

    set values [dict create]
    set problems {}
    set number 0
    set patterns $benign_patterns
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp $static_title $line]} {
            set patterns [concat $benign_patterns $static_patterns]
        }
        if {[regexp $error_pattern $line]} {
            lappend problems "line $number: $line"
            continue
        }
        if {[regexp {^(\w+)\s*=\s*(\S+)(\s+(targ|from|at)=.*)?$} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $wanted $name]} {
                if {[dict exists $values $name]} {
                    lappend problems "line $number: $name measured twice"
                } elseif {![string is double -strict $value] || [catch {expr {$value * 1.0}} checked]
                        || $checked != $checked} {
                    lappend problems "line $number: $name is not a number: $value"
                } else {
                    dict set values $name $value
                }
                continue
            }
        }
        set benign 0
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                set benign 1
                break
            }
        }
        if {!$benign} {
            lappend problems "line $number: unread: $line"
        }
    }

    foreach name [dict keys $wanted] {
        if {![dict exists $values $name]} {
            lappend problems "missing measurement: $name"
        }
    }
    if {[llength $problems] > 0} {
        set shown [lrange $problems 0 19]
        if {[llength $problems] > 20} {
            lappend shown "... and [expr {[llength $problems] - 20}] more"
        }
        error "ngspice log: [llength $problems] problems\n[join $shown \n]"
    }
    return $values
}
