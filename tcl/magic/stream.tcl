# ==============================================================================
# stream.tcl   GDS of a routed block from its DEF
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set arguments [script_arguments [info script]]
if {[llength $arguments] < 6} {
    puts stderr "usage: magic -dnull -noconsole -rcfile RC stream.tcl MAGDIR TECHLEF DEF TOP GDS CELL ..."
    exit 2
}
set cells [lassign $arguments magdir tech_lef def top gds]

if {[tech name] ne "sky130A"} {
    puts stderr "Magic runs technology [tech name], not sky130A"
    exit 1
}
foreach path [list $tech_lef $def] {
    if {![file readable $path]} {
        puts stderr "cannot read $path"
        exit 1
    }
}

# The cells come from their own layouts, so each is loaded before the DEF
# names it and its hints are compared with the file.
locking disable
addpath $magdir
foreach cell $cells {
    load_cell $magdir $cell
}

# via definitions of the technology LEF, then the routed block
lef read $tech_lef
cellname create $top
load $top
def read $def
select top cell
if {[cellname list self] ne $top} {
    puts stderr "DEF read gave [cellname list self], expected $top"
    exit 1
}

file delete $gds
gds write $gds
if {![file exists $gds]} {
    puts stderr "Magic wrote no GDS for $top"
    exit 1
}
quit -noprompt
