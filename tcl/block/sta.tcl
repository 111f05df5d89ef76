# ==============================================================================
# sta.tcl   timing and power of a routed block in OpenSTA
# ==============================================================================

proc setting {name {default ""}} {
    if {![info exists ::env($name)]} {
        if {$default ne ""} {
            return $default
        }
        puts "\[ERROR STA-OWN\] $name is not set"
        exit 1
    }
    return $::env($name)
}

proc stop {message} {
    puts "\[ERROR STA-OWN\] $message"
    exit 1
}

set top        [setting STA_TOP]
set netlist    [setting STA_NETLIST]
set liberty    [setting STA_LIBERTY]
set spef       [setting STA_SPEF]
set outdir     [setting STA_OUT]
set max_delay  [setting STA_MAX_DELAY]
set load_pin   [setting STA_LOAD_PIN]
set slew       [setting STA_INPUT_SLEW]
set disabled   [setting STA_DISABLE none]
set vcd        [setting STA_VCD none]
set scope      [setting STA_SCOPE none]
set period     [setting STA_PERIOD none]

# Supply ports that the routed netlist keeps
set supplies {VPWR VGND}

# Pins that no VCD can annotate: the statetable's internal node and the
# supplies
set unannotated_allowed {{^VPWR$} {^VGND$} {/IQ$}}

foreach path [list $netlist $liberty $spef] {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
}

# Text that a report prints, caught
proc caught {command} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $command} message]
    set text [sta::redirect_string_end]
    if {$status} {
        stop "$command: $message"
    }
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $liberty
read_verilog $netlist
link_design $top
read_spef $spef

set inputs {}
foreach port [get_ports -filter "direction == input"] {
    if {[get_name $port] ni $supplies} {
        lappend inputs $port
    }
}
set outputs {}
foreach port [get_ports -filter "direction == output"] {
    if {[get_name $port] ni $supplies} {
        lappend outputs $port
    }
}
if {[llength $inputs] == 0 || [llength $outputs] == 0} {
    stop "$top has [llength $inputs] data inputs and [llength $outputs] outputs"
}

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

# Every output sees one input of the load cell outside the block.
lassign [split $load_pin /] load_cell load_pin_name
set pins [get_lib_pins -quiet */$load_cell/$load_pin_name]
if {[llength $pins] != 1} {
    stop "no pin $load_pin_name of $load_cell in $liberty"
}
set load [get_property [lindex $pins 0] capacitance]

set_input_transition $slew $inputs
set_load $load $outputs
set_max_delay $max_delay -from $inputs -to $outputs

# A C-element that acknowledges its own block closes a loop, cut at its
# acknowledge input.
if {$disabled ne "none"} {
    foreach pin $disabled {
        set found [get_pins -quiet $pin]
        if {[llength $found] != 1} {
            stop "no pin $pin to cut a loop at"
        }
        set_disable_timing $found
    }
}

# OpenSTA cuts a loop that nothing cuts at a place of its own choosing, and
# says so only in its list of disabled edges.
set loops {}
foreach line [split [caught {report_disabled_edges}] \n] {
    set words [regexp -all -inline {[^ ,]+} $line]
    if {"loop" in $words && "constraint" ni $words} {
        lappend loops [join [lrange $words 0 2]]
    }
}
if {[llength $loops] > 0} {
    stop "the block closes a loop that OpenSTA cut at [join $loops {, }]; name the acknowledge input of its C-element with -disable"
}

# The supply ports are bidirectional, so OpenSTA lists them among the
# unconstrained endpoints. Any other endpoint there is an output that no
# data input reaches.
set unconstrained {}
foreach line [split [caught {check_setup -verbose -unconstrained_endpoints}] \n] {
    set line [string trim $line]
    if {$line eq "" || [regexp {^Warning: There (is|are) [0-9]+ unconstrained endpoints?\.$} $line]} {
        continue
    }
    if {$line ni $supplies} {
        lappend unconstrained $line
    }
}
if {[llength $unconstrained] > 0} {
    stop "unconstrained endpoints: [join $unconstrained {, }]"
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

set report [format "max_delay %s ns from every data input, load %.4f pF (%s), input slew %s ns\n\n" \
    $max_delay $load $load_pin $slew]
set summary {}
foreach port [lsort -command {apply {{a b} {string compare [get_name $a] [get_name $b]}}} $outputs] {
    set name [get_name $port]
    set path [caught {report_checks -to $port -path_delay max -fields {slew cap input_pins} \
                         -digits 4}]
    if {![regexp {\n\s*(-?[0-9.]+)\s+data arrival time} $path -> arrival]} {
        stop "output $name is reached from no data input, so it is unconstrained"
    }
    append report $path
    lappend summary [format "sta: arrival %-12s %.4f ns" $name $arrival]
}
write_text [file join $outdir timing.rpt] $report

# ------------------------------------------------------------------------------
# Power from the block's own testbench
# ------------------------------------------------------------------------------

# read_vcd needs a clock, though no block has one, so a virtual clock of
# the stated period is made first.
if {$vcd ne "none"} {
    if {![file readable $vcd]} {
        stop "cannot read $vcd"
    }
    create_clock -name virtual -period $period
    read_vcd -scope $scope $vcd
    set annotation [caught {report_activity_annotation -report_unannotated}]
    set listed 0
    set stray {}
    foreach line [split $annotation \n] {
        set line [string trim $line]
        if {$line eq "Unannotated pins:"} {
            set listed 1
            continue
        }
        if {!$listed || $line eq ""} {
            continue
        }
        set allowed 0
        foreach pattern $unannotated_allowed {
            if {[regexp $pattern $line]} {
                set allowed 1
            }
        }
        if {!$allowed} {
            lappend stray $line
        }
    }
    if {![regexp {\nvcd\s+([0-9]+)} \n$annotation -> annotated] || $annotated == 0} {
        stop "the VCD annotated no pin:\n$annotation"
    }
    if {[llength $stray] > 0} {
        stop "[llength $stray] pins are not annotated by $vcd: [lrange $stray 0 9]"
    }
    set power [caught {report_power -digits 4}]
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $power -> internal switching leakage total]} {
        stop "no total in the power report"
    }
    write_text [file join $outdir power.rpt] "$annotation\n$power"
    lappend summary [format "sta: power %s W (internal %s, switching %s, leakage %s), %s pins annotated" \
        $total $internal $switching $leakage $annotated]
}

foreach line $summary {
    puts $line
}
