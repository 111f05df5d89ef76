# ==============================================================================
# pnr.tcl   placement and routing of a dual-rail block
# ==============================================================================

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "pnr.tcl: $name is not set"
        exit 1
    }
    return $::env($name)
}

set top         [setting PNR_TOP]
set verilog     [setting PNR_VERILOG]
set cell_lefs   [setting PNR_LEF]
set outdir      [setting PNR_OUT]
set utilisation [setting PNR_UTILISATION]
set tap_cell    [setting PNR_TAP]
set fill_cells  [setting PNR_FILL]
set tap_pitch   [setting PNR_TAP_PITCH]
set tech_lef    [setting PNR_TECH_LEF]
set rcx_rules   [setting PNR_RCX_RULES]
set liberty     [setting PNR_LIBERTY]

# Placement density above the share of the core that cells and taps fill,
# for the placer's padding of each cell
set density_margin 0.1

# met4 straps: twice the width and the spacing, the least that pdngen takes
set strap_width     1.6
set strap_pitch_min 3.8
set strap_pitch_max 27.14

# An error line that route.tcl reports, then a stop
proc stop {message} {
    puts "\[ERROR PNR\] $message"
    exit 1
}

# Place of a module's header in the netlists, as FILE:LINE
proc module_place {files name} {
    foreach file $files {
        set number 0
        set channel [open $file]
        while {[gets $channel line] >= 0} {
            incr number
            if {[regexp "^\\s*module\\s+$name\\M" $line]} {
                close $channel
                return $file:$number
            }
        }
        close $channel
    }
    return [join $files ", "]
}

proc microns {value} {
    expr {double($value) / [[ord::get_db_block] getDbUnitsPerMicron]}
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_lef $tech_lef
read_lef lef/obthr12_site.lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_liberty $liberty
foreach file $verilog {
    read_verilog $file
}
link_design $top

set block [ord::get_db_block]
if {[llength [$block getBTerms]] == 0} {
    stop "[module_place $verilog $top]: module $top has no ports"
}
if {[llength [$block getInsts]] == 0} {
    stop "[module_place $verilog $top]: module $top holds no cell"
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Core from the cells and their taps: rows of a square core at the target
# share, each row at least the widest cell and two taps wide, with room for
# the taps that tapcell will put in. Two passes settle the tap count.
set site ""
foreach lib [[ord::get_db] getLibs] {
    if {[set found [$lib findSite obthr12_site]] ne "NULL"} {
        set site $found
    }
}
if {$site eq ""} {
    stop "no site obthr12_site in the LEFs read"
}
set site_width [microns [$site getWidth]]
set row_height [microns [$site getHeight]]
set tap_master [[ord::get_db] findMaster $tap_cell]
set tap_width [microns [$tap_master getWidth]]

set cell_area 0.0
set widest 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set width [microns [$master getWidth]]
    set cell_area [expr {$cell_area + $width * [microns [$master getHeight]]}]
    set widest [expr {max($widest, $width)}]
}
set share [expr {$utilisation / 100.0}]

# tapcell puts the first tap of a row one distance in from its start, so a
# shorter row gets none
set least_width [expr {max($widest + 2 * $tap_width, $tap_pitch / 2.0 + $tap_width)}]

set rows [expr {max(1, int(ceil(sqrt($cell_area / $share) / $row_height)))}]
set core_width $least_width
for {set pass 0} {$pass < 2} {incr pass} {
    # tapcell puts a tap every half pitch in the first and last rows and every
    # pitch in the others
    set per_row [expr {int($core_width / $tap_pitch) + 1}]
    set end_row [expr {int($core_width / ($tap_pitch / 2.0)) + 1}]
    set taps [expr {$rows <= 2 ? $rows * $end_row : 2 * $end_row + ($rows - 2) * $per_row}]
    set needed [expr {($cell_area + $taps * $tap_width * $row_height) / $share}]
    set core_width [expr {max($least_width, $needed / ($rows * $row_height))}]
}
set core_width [expr {ceil($core_width / $site_width - 1e-6) * $site_width}]
set core_height [expr {$rows * $row_height}]

set left 4.14
set bottom 4.08
initialize_floorplan -site obthr12_site \
    -die_area [list 0 0 [expr {$core_width + 2 * $left}] [expr {$core_height + 2 * $bottom}]] \
    -core_area [list $left $bottom [expr {$left + $core_width}] [expr {$bottom + $core_height}]]
if {[llength [$block getRows]] != $rows} {
    stop "the floorplan holds [llength [$block getRows]] rows, $rows were planned"
}

# tracks of the sky130hd technology LEF, on which the cells' pins lie
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# tapcell puts a tap every -distance in the first and last rows and every
# second one elsewhere, offset by one in alternate rows.
tapcell -distance [expr {$tap_pitch / 2.0}] -tapcell_master $tap_cell

# every row must hold a tap
set tapped [dict create]
set tap_area 0.0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tap_cell} {
        dict set tapped [lindex [$inst getLocation] 1] 1
        set tap_area [expr {$tap_area + $tap_width * $row_height}]
    }
}
foreach row [$block getRows] {
    if {![dict exists $tapped [lindex [$row getOrigin] 1]]} {
        stop "row [$row getName] holds no tap after tapcell"
    }
}

# target density from what tapcell placed
set core [$block getCoreArea]
set core_area [expr {[microns [$core dx]] * [microns [$core dy]]}]
set filled [expr {($cell_area + $tap_area) / $core_area}]
set density [expr {$filled + $density_margin}]
puts [format "pnr: density %.4f (cells and taps fill %.4f, margin %.2f)" \
          $density $filled $density_margin]
if {$density > 1.0} {
    stop [format "placement density %.4f is above 1: cells and taps fill %.4f of the core" \
              $density $filled]
}

# ------------------------------------------------------------------------------
# Power grid
# ------------------------------------------------------------------------------

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins

# The sky130hd platform's met4 pitch of 27.14 um leaves no strap in a core
# much under 30 um wide, so the pitch is at most half the core width, but
# never below twice the strap width and spacing.
set strap_pitch [expr {max($strap_pitch_min, min($strap_pitch_max, [microns [$core dx]] / 2.0))}]
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 2.0}]
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

global_placement -skip_io -density $density
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $density
detailed_placement
filler_placement $fill_cells
check_placement -verbose

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

set_routing_layers -signal met1-met4
global_route
detailed_route -or_seed 1 -output_drc [file join $outdir 5_route_drc.rpt]

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

write_db [file join $outdir 6_final.odb]
write_def [file join $outdir 6_final.def]
write_verilog [file join $outdir 6_final.v]
write_verilog -remove_cells [concat $tap_cell $fill_cells] [file join $outdir 6_final_timing.v]
write_spef [file join $outdir 6_final.spef]

# Magic's DEF reader warns once for each instance whose name holds the
# hierarchy separator and falls silent after the hundredth, which would hide
# any later warning. Its own DEF therefore takes '_' for '/', and the routed
# netlist and the SPEF above keep the names that a VCD of the netlist holds.
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[string first / $name] >= 0} {
        set flat [string map {/ _} $name]
        if {![$inst rename $flat]} {
            stop "instance $name cannot become $flat for Magic, a name already taken"
        }
    }
}
write_def [file join $outdir magic.def]

# summary lines for the runner
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set counts [dict create]
set logic_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr counts [$master getName]
    if {[$master getName] ni $fill_cells} {
        set logic_area [expr {$logic_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
puts [format "pnr: core %.3f x %.3f um, %.1f um2" \
    [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}] $core_area]
puts [format "pnr: rows %d" [llength [$block getRows]]]
puts [format "pnr: utilisation %.1f %% (cells and taps, no fillers)" [expr {100.0 * $logic_area / $core_area}]]
foreach master [lsort [dict keys $counts]] {
    puts [format "pnr: cells %s %d" $master [dict get $counts $master]]
}
