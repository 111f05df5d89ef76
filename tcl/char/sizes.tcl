# ==============================================================================
# sizes.tcl   operating point of every CDL device size
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# ------------------------------------------------------------------------------
# Corners, as the characteriser has them
# ------------------------------------------------------------------------------

set corners {}
foreach {name process supply temperature suffix} $setup::corners {
    lappend corners $name [format %.2f $supply] $temperature
}

# ------------------------------------------------------------------------------
# Log line classes
# ------------------------------------------------------------------------------

# Any line with one of these words fails its corner, warnings included
# ("Warning: singular matrix" is such a line).
set error_pattern {(?i)error|fatal|could not|cannot|can't|singular|fail|abort|interrupt}
append error_pattern {|no such|not found|unknown|undefined|invalid|too small|converge}

# BSIM4 parameter warnings ("Warning: Eta0 = -0.0286 is negative.") come
# with the kit's own ss and ff models on ordinary sizes, so only these are
# let through, and only when no error word appears.
set benign_patterns {
    {^Checking parameters for BSIM [0-9.]+ model \S+$}
    {^Warning: \w+ = \S+ is (negative|not positive|larger than|smaller than)\M}
    {^Note: Compatibility modes selected: [a-z ]+$}
    {^Note: Simulation executed from \.control section$}
    {^Circuit: \* }
    {^option SCALE: Scale is set to \S+ for instance and model parameters$}
    {^Doing analysis at TEMP = \S+ and TNOM = \S+$}
    {^Using .+ as Direct Linear Solver$}
    {^Reference value : +\S+$}
    {^No\. of Data Rows : 1$}
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc usage_error {message} {
    puts stderr "sizes.tcl: $message"
    exit 2
}

proc size_number {text} {
    return [format %.6g $text]
}

proc size_label {key} {
    lassign $key model width length
    return "$model W $width L $length"
}

proc positive_number {text} {
    return [expr {[regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $text] && $text > 0}]
}

# ------------------------------------------------------------------------------
# CDL reader
# ------------------------------------------------------------------------------

# Joins "+" continuations and returns {line text} pairs of the logical
# lines, with the number of the line that opened each.
proc logical_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set raw [string trimright $raw "\r\t "]
        set trimmed [string trimleft $raw]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $lines] == 0} {
                lappend lines [list $number $trimmed]
                continue
            }
            set last [lindex $lines end]
            lset lines end 1 "[lindex $last 1] [string range $trimmed 1 end]"
            continue
        }
        lappend lines [list $number $trimmed]
    }
    return $lines
}

# Returns {model width length} of one device line, or raises the reason.
proc parse_device {text} {
    regsub -all {\s*=\s*} $text = text
    set words [regexp -all -inline {\S+} $text]

    set positional {}
    set parameters [dict create]
    foreach word $words {
        if {[string first = $word] < 0} {
            if {[dict size $parameters] > 0} {
                error "word '$word' after the parameters"
            }
            lappend positional $word
            continue
        }
        set pair [split $word =]
        if {[llength $pair] != 2} {
            error "garbled parameter '$word'"
        }
        lassign $pair key value
        set key [string tolower $key]
        if {$key ni {w l m}} {
            error "unknown parameter '$key' (only w, l and m)"
        }
        if {[dict exists $parameters $key]} {
            error "parameter '$key' given twice"
        }
        dict set parameters $key $value
    }

    if {[llength $positional] != 6} {
        set count [expr {[llength $positional] - 2}]
        error "expected four nets and a model, found $count nets"
    }
    set model [string tolower [lindex $positional end]]
    if {![regexp {^sky130_fd_pr__[np]fet_[a-z0-9_]+$} $model]} {
        error "model '[lindex $positional end]' is not a sky130_fd_pr__ nfet or pfet"
    }

    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "missing $key="
        }
        if {![positive_number [dict get $parameters $key]]} {
            error "$key='[dict get $parameters $key]' is not a positive number in um"
        }
    }
    if {[dict exists $parameters m] && ![positive_number [dict get $parameters m]]} {
        error "m='[dict get $parameters m]' is not a positive number"
    }

    return [list $model [size_number [dict get $parameters w]] \
        [size_number [dict get $parameters l]]]
}

# Adds every device of one file to the sizes dict and returns the list of
# "file:line: reason" errors.
proc read_cdl {path sizes_name} {
    upvar 1 $sizes_name sizes
    if {![file isfile $path] || ![file readable $path]} {
        return [list "$path: cannot read CDL file"]
    }

    set errors {}
    set subcircuit ""
    set opened 0
    foreach entry [logical_lines $path] {
        lassign $entry number text
        set first [lindex [regexp -all -inline {\S+} $text] 0]
        set keyword [string toupper $first]

        if {$keyword eq ".SUBCKT"} {
            if {$subcircuit ne ""} {
                lappend errors "$path:$number: .SUBCKT inside subcircuit $subcircuit"
                continue
            }
            set subcircuit [lindex [regexp -all -inline {\S+} $text] 1]
            set opened $number
            if {$subcircuit eq ""} {
                lappend errors "$path:$number: .SUBCKT without a name"
                set subcircuit "?"
            }
            continue
        }
        if {$keyword eq ".ENDS"} {
            if {$subcircuit eq ""} {
                lappend errors "$path:$number: .ENDS without .SUBCKT"
            }
            set subcircuit ""
            continue
        }

        set kind [string toupper [string index $first 0]]
        if {$kind ni {X M}} {
            lappend errors "$path:$number: not a device line: $text"
            continue
        }
        if {$subcircuit eq ""} {
            lappend errors "$path:$number: device outside a subcircuit: $text"
            continue
        }
        if {[catch {parse_device $text} key]} {
            lappend errors "$path:$number: $key"
            continue
        }
        dict lappend sizes $key "$path:$number"
    }
    if {$subcircuit ne ""} {
        lappend errors "$path:$opened: subcircuit $subcircuit has no .ENDS"
    }
    return $errors
}

# ------------------------------------------------------------------------------
# Deck writer
# ------------------------------------------------------------------------------

proc write_deck {directory corner supply temperature library keys} {
    file mkdir $directory

    # A local .spiceinit shadows the user's own. ng_nomodcheck is left out
    # on purpose, because it skips the BSIM4 check that stops ss on Pclm.
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    close $channel

    set channel [open [file join $directory sizes.sp] w]
    puts $channel "* obthr12 device sizes, corner $corner, $supply V, $temperature C"
    puts $channel ".lib $library $corner"
    puts $channel ".temp $temperature"
    puts $channel ".options itl1=100 gminsteps=10 srcsteps=10"
    puts $channel "vdd vdd 0 $supply"
    puts $channel ""

    # devices, gate on and biased across the rails
    set index 0
    foreach key $keys {
        incr index
        lassign $key model width length
        if {[string match *__nfet_* $model]} {
            set nets "vdd vdd 0 0"
        } else {
            set nets "0 0 vdd vdd"
        }
        puts $channel "xs$index $nets $model w=$width l=$length"
    }

    puts $channel ""
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    set index 0
    foreach key $keys {
        incr index
        lassign $key model width length
        puts $channel "let id$index = @m.xs$index.m$model\[id\]"
        puts $channel "echo size_ok $model $width $length \$&id$index"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

proc collect {corner channel} {
    global output exit_status remaining
    append output($corner) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set exit_status($corner) "exit code [lindex $code 2]"}
            CHILDKILLED {set exit_status($corner) "killed by [lindex $code 2]"}
            default     {set exit_status($corner) "close failed: $message"}
        }
    } else {
        set exit_status($corner) ok
    }
    incr remaining -1
}

# All corners start together, one ngspice thread each, and each ends by
# ngspice's own iteration limits rather than a timeout.
proc run_corners {rundir names} {
    global output exit_status remaining
    set here [pwd]
    set remaining 0
    foreach corner $names {
        set output($corner) ""
        cd [file join $rundir $corner]
        set channel [open |[list stdbuf -oL ngspice -b sizes.sp < /dev/null 2>@1] r]
        cd $here
        fconfigure $channel -blocking 0 -translation binary
        fileevent $channel readable [list collect $corner $channel]
        incr remaining
    }
    while {$remaining > 0} {
        vwait remaining
    }
    foreach corner $names {
        set channel [open [file join $rundir $corner ngspice.log] w]
        fconfigure $channel -translation binary
        puts -nonewline $channel $output($corner)
        close $channel
    }
}

# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

# Returns a dict: found (key -> current), culprits (sizes named in bad
# lines) and problems (bad lines).
proc read_log {text keys} {
    global error_pattern benign_patterns

    set known [dict create]
    set instances [dict create]
    set index 0
    foreach key $keys {
        incr index
        dict set known $key 1
        dict set instances $index $key
    }

    set found [dict create]
    set culprits {}
    set printed {}
    set problems {}
    foreach line [split $text "\r\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        if {![regexp $error_pattern $line]} {
            if {[regexp {^size_ok (\S+) (\S+) (\S+) (\S+)$} $line -> model width length current]} {
                set key [list $model $width $length]
                if {[dict exists $known $key] && ![dict exists $found $key]
                        && [string is double -strict $current] && $current != 0} {
                    dict set found $key $current
                    continue
                }
            } else {
                set benign 0
                foreach pattern $benign_patterns {
                    if {[regexp $pattern $line]} {
                        set benign 1
                        break
                    }
                }
                if {$benign} {
                    continue
                }
            }
        }

        # Culprits, by deck instance or by a printed size. An unknown model
        # is named by its instance and a blank ("unknown subckt: xs1 vdd").
        lappend problems $line
        foreach {match index} [regexp -all -inline {(?:^|[^\w])xs([0-9]+)(?:[.:\s]|$)} $line] {
            if {[dict exists $instances $index]} {
                lappend culprits [dict get $instances $index]
            }
        }
        if {[regexp {^size_ok (\S+) (\S+) (\S+)} $line -> model width length]} {
            lappend printed [list $model $width $length]
        }
    }

    # An aborted op still prints a zero for every device, so a printed
    # size is blamed only when no error line named a device.
    if {[llength $culprits] == 0} {
        set culprits $printed
    }
    return [dict create found $found culprits $culprits problems $problems]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[llength $argv] < 2} {
    usage_error "usage: tclsh sizes.tcl RUNDIR CDLFILE ..."
}
set rundir [file normalize [lindex $argv 0]]
set files [lrange $argv 1 end]

# read every CDL
set sizes [dict create]
set errors {}
foreach path $files {
    lappend errors {*}[read_cdl $path sizes]
}
if {[llength $errors] > 0} {
    foreach message $errors {
        puts stderr $message
    }
    exit 2
}
if {[dict size $sizes] == 0} {
    puts "no devices in [llength $files] CDL files"
    exit 0
}

# kit and simulator
if {[catch {setup::models} library]} {
    usage_error $library
}
if {[auto_execok ngspice] eq ""} {
    usage_error "ngspice is not on PATH"
}

set keys [dict keys $sizes]
set keys [lsort -real -index 2 $keys]
set keys [lsort -real -index 1 $keys]
set keys [lsort -dictionary -index 0 $keys]

# decks and runs
set names {}
foreach {corner supply temperature} $corners {
    write_deck [file join $rundir $corner] $corner $supply $temperature $library $keys
    file delete [file join $rundir $corner ngspice.log]
    lappend names $corner
}
set start [clock milliseconds]
run_corners $rundir $names
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# verdict per size and corner
set failed 0
foreach corner $names {
    set result [read_log $output($corner) $keys]
    set found [dict get $result found]
    set culprits [dict get $result culprits]
    set problems [dict get $result problems]
    if {$exit_status($corner) ne "ok"} {
        set problems [linsert $problems 0 "ngspice $exit_status($corner)"]
    }
    set clean [expr {[llength $problems] == 0}]
    set corner_problems($corner) $problems

    foreach key $keys {
        if {$clean && [dict exists $found $key]} {
            set verdict($key,$corner) ok
        } elseif {$clean || $key in $culprits} {
            set verdict($key,$corner) FAIL
            incr failed
        } else {
            set verdict($key,$corner) --
            incr failed
        }
    }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

set model_width 5
foreach key $keys {
    set model_width [expr {max($model_width, [string length [lindex $key 0]])}]
}
set header [format "%-*s  %6s  %6s" $model_width model W L]
foreach corner $names {
    append header [format "  %-4s" $corner]
}
puts "$header  passed"
foreach key $keys {
    lassign $key model width length
    set row [format "%-*s  %6s  %6s" $model_width $model $width $length]
    set passed 0
    foreach corner $names {
        append row [format "  %-4s" $verdict($key,$corner)]
        if {$verdict($key,$corner) eq "ok"} {
            incr passed
        }
    }
    puts "$row  $passed/[llength $names]"
}
puts "[llength $keys] sizes, [llength $names] corners side by side in [format %.1f $seconds] s"

if {$failed == 0} {
    exit 0
}

# failed sizes and corner logs
puts ""
puts "FAIL is a size named by an error, -- a size left unproven by its corner's error."
foreach key $keys {
    set bad {}
    foreach corner $names {
        if {$verdict($key,$corner) eq "FAIL"} {
            lappend bad $corner
        }
    }
    if {[llength $bad] > 0} {
        set places [dict get $sizes $key]
        set others [expr {[llength $places] - 1}]
        set where "used at [lindex $places 0]"
        if {$others > 0} {
            append where " and $others more"
        }
        puts "size failed: [size_label $key] at [join $bad {, }], $where"
    }
}
foreach corner $names {
    if {[llength $corner_problems($corner)] == 0} {
        continue
    }
    puts "$corner: [file join $rundir $corner ngspice.log]"
    foreach line [lrange $corner_problems($corner) 0 7] {
        if {[string length $line] > 150} {
            set line "[string range $line 0 146]..."
        }
        puts "    $line"
    }
}
exit 1
