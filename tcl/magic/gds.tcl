# ==============================================================================
# gds.tcl   GDS of each cell, written by Magic
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set arguments [view_arguments [info script]]
lassign $arguments magdir outdir

foreach cell [lrange $arguments 2 end] {
    load_cell $magdir $cell
    file delete [file join $outdir $cell.gds]
    gds write [file join $outdir $cell.gds]
    if {![file exists [file join $outdir $cell.gds]]} {
        puts stderr "Magic wrote no GDS for $cell"
        exit 1
    }
}
quit -noprompt
