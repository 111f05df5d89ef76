# ==============================================================================
# common.tcl   argument handling for the Magic batch scripts
# ==============================================================================

# Magic passes its own options ahead of the script's, so the script's
# arguments are the words after the script's own path.
proc script_arguments {script} {
    global argv
    set index [lsearch -glob $argv *[file tail $script]]
    if {$index < 0} {
        puts stderr "[file tail $script]: cannot find own arguments in: $argv"
        exit 2
    }
    return [lrange $argv [expr {$index + 1}] end]
}

# MAGDIR OUTDIR CELL ..., with OUTDIR made ready
proc view_arguments {script} {
    set arguments [script_arguments $script]
    if {[llength $arguments] < 3} {
        puts stderr "usage: magic -dnull -noconsole -rcfile RC [file tail $script] MAGDIR OUTDIR CELL ..."
        exit 2
    }
    file mkdir [lindex $arguments 1]
    return $arguments
}

# Magic's load makes an empty cell when the file is missing, so the file
# is looked for first. File locking is off because the GDS and LEF runs of one
# cell read it side by side, and a cell opened read-only gets a LEF without
# its header.
proc load_cell {magdir cell} {
    locking disable
    set path [file join $magdir $cell.mag]
    if {![file readable $path]} {
        puts stderr "no layout: $path"
        exit 1
    }
    if {[tech name] ne "sky130A"} {
        puts stderr "Magic runs technology [tech name], not sky130A"
        exit 1
    }
    load [file rootname $path]
    select top cell
    if {[cellname list self] ne $cell} {
        puts stderr "loaded [cellname list self], expected $cell"
        exit 1
    }
    check_mask_hints $path
}

# Magic drops a hint whose value it cannot read, and its warning for one
# comes with good hints too, so each hint is compared with the file.
proc check_mask_hints {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach {line key value} [regexp -all -inline -line {^string (MASKHINTS_\S+) ?(.*)$} $text] {
        set held [property $key]
        if {[llength $value] == 0 || [llength $value] % 4 != 0 || $held ne [join $value " "]} {
            puts stderr "$path: Magic holds '$held' for $key of '$value'"
            exit 1
        }
    }
}
