# ==============================================================================
# setup.tcl   corners, grid and timing of the characteriser
# ==============================================================================

namespace eval setup {

    # --------------------------------------------------------------------------
    # Corners
    # --------------------------------------------------------------------------

    # name   process  vdd    temp  library suffix
    variable corners {
        tt     tt       1.80   25    tt_025C_1v80
        ss     ss       1.60   100   ss_100C_1v60
        ff     ff       1.95   -40   ff_n40C_1v95
        sf     sf       1.80   25    sf_025C_1v80
        fs     fs       1.80   25    fs_025C_1v80
    }

    # Settling time scales with the corner's drive. ss at 100 C is the
    # slowest by about two.
    variable settle_factor {tt 1.0 ss 2.0 ff 1.0 sf 1.3 fs 1.3}

    # --------------------------------------------------------------------------
    # Grid
    # --------------------------------------------------------------------------

    # Seven points each, spaced evenly on a log scale. Transitions are
    # 20 % to 80 % in ns, loads in pF.
    variable slew_first   0.01
    variable slew_last    1.5
    variable load_first   0.0005
    variable load_last    {1 0.1 2 0.2}
    variable points       7

    # Thresholds as a share of the supply
    variable delay_threshold 0.5
    variable slew_low        0.2
    variable slew_high       0.8

    # --------------------------------------------------------------------------
    # Timeline of one transient, ns
    # --------------------------------------------------------------------------

    variable move_at     0.1
    variable move_ramp   0.05
    variable edge_at     1.0
    variable settle_base 1.0
    variable settle_per_fF 0.035
    variable max_step_ps 10

    # Output must end within this share of the supply of its rail
    variable settled_share 0.02

    # Grid point of the pin capacitance, by index
    variable capacitance_point {3 0}

    # Static states settle in a transient to this time, in steps of at most
    # static_step_s, before their leakage is read, s
    variable static_s      1000
    variable static_step_s 1

    # ngspice's own charge and truncation tolerances for that transient, and
    # a current tolerance below the leakage. With the arcs' options its step
    # at the input move fell below the minimum at ff.
    variable static_options {".options chgtol=1e-14 trtol=7 abstol=1e-15"}
}

proc setup::corner {name} {
    variable corners
    foreach {corner process vdd temp suffix} $corners {
        if {$corner eq $name} {
            return [dict create name $corner process $process vdd $vdd \
                temp $temp suffix $suffix]
        }
    }
    error "unknown corner '$name', expected one of: [corner_names]"
}

proc setup::corner_names {} {
    variable corners
    set names {}
    foreach {corner process vdd temp suffix} $corners {
        lappend names $corner
    }
    return $names
}

# The kit's combined models, which load several times faster than
# libs.tech/ngspice
proc setup::models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

proc setup::geometric {first last count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set value [expr {$first * pow(double($last) / $first, double($i) / ($count - 1))}]
        lappend result [format %.6g $value]
    }
    return $result
}

proc setup::slews {} {
    variable slew_first
    variable slew_last
    variable points
    geometric $slew_first $slew_last $points
}

proc setup::loads {drive} {
    variable load_first
    variable load_last
    variable points
    if {![dict exists $load_last $drive]} {
        error "no load axis for drive '$drive'"
    }
    geometric $load_first [dict get $load_last $drive] $points
}

# Full 0 % to 100 % ramp of a straight input edge with this 20 % to 80 %
# transition
proc setup::ramp {slew} {
    variable slew_low
    variable slew_high
    expr {$slew / ($slew_high - $slew_low)}
}

# Window after the input ramp that the output needs, ns. Loads follow the
# x1 axis, so an x2 cell at twice the load gets the same window.
proc setup::settle {corner load_index} {
    variable settle_factor
    variable settle_base
    variable settle_per_fF
    set load [lindex [loads 1] $load_index]
    expr {[dict get $settle_factor $corner] * ($settle_base + $settle_per_fF * $load * 1000.0)}
}

proc setup::stop_time {corner slew_index load_index} {
    variable edge_at
    set slew [lindex [slews] $slew_index]
    expr {$edge_at + [ramp $slew] + [settle $corner $load_index]}
}

# ------------------------------------------------------------------------------
# Simulator options
# ------------------------------------------------------------------------------

# The transient options are those of the decks that signoff's arcs check
# writes, so both measure the same thing. gmin is lowered from ngspice's
# 1e-12 S because at that value most of a cell's leakage is gmin current, and
# signoff/obthr12.toml sets the same for every simulation.
namespace eval setup {
    variable options {
        ".options noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
        ".options gmin=1e-15"
    }
}
