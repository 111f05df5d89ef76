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

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_lef $tech_lef
read_lef lef/obthr12_site.lef
foreach lef $cell_lefs {
    read_lef $lef
}
foreach file $verilog {
    read_verilog $file
}
link_design $top

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

initialize_floorplan -site obthr12_site -utilization $utilisation -aspect_ratio 1 \
    -core_space {4.08 4.08 4.14 4.14}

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
# much under 30 um wide, so the pitch is at most half the core width.
set core [[ord::get_db_block] getCoreArea]
set core_width [expr {[$core dx] / double([[ord::get_db_block] getDbUnitsPerMicron])}]
set strap_pitch [expr {min(27.14, $core_width / 2.0)}]
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 2.0}]
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

global_placement -skip_io -density [expr {$utilisation / 100.0 + 0.1}]
place_pins -hor_layers met3 -ver_layers met2
global_placement -density [expr {$utilisation / 100.0 + 0.1}]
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
write_spef [file join $outdir 6_final.spef]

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
