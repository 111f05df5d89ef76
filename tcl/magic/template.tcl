# ==============================================================================
# template.tcl   abutment box and LEF size against the row template
# ==============================================================================

# Row height and site width in Magic units of 5 nm (magscale 1 2).
set row_height 816
set site_width 92

proc fail {message} {
    puts stderr "template: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Abutment box of a .mag file
# ------------------------------------------------------------------------------

proc mag_box {path} {
    if {![file readable $path]} { fail "no layout: $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    if {[lindex $lines 0] ne "magic" || ![regexp {^magscale 1 2$} [lindex $lines 2]]} {
        fail "$path: not a Magic file with magscale 1 2"
    }
    set boxes [lsearch -all -inline -regexp $lines {^string FIXED_BBOX}]
    if {[llength $boxes] != 1} { fail "$path: [llength $boxes] FIXED_BBOX lines" }
    if {![regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} [lindex $boxes 0] -> x1 y1 x2 y2]} {
        fail "$path: cannot read [lindex $boxes 0]"
    }
    return [list $x1 $y1 $x2 $y2]
}

# ------------------------------------------------------------------------------
# SIZE and SITE of a LEF macro, in Magic units
# ------------------------------------------------------------------------------

proc lef_size {path cell} {
    if {![file readable $path]} { fail "no LEF: $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {![regexp "MACRO $cell\\M(.*?)END $cell\\M" $text -> body]} {
        fail "$path: no MACRO $cell"
    }
    if {![regexp {\n\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $body -> width height]} {
        fail "$path: no SIZE in MACRO $cell"
    }
    if {![regexp {\n\s*SITE (\S+) ;} $body -> site]} {
        fail "$path: no SITE in MACRO $cell"
    }
    return [list [expr {round($width * 200)}] [expr {round($height * 200)}] $site]
}

# ------------------------------------------------------------------------------
# Each cell: tclsh template.tcl MAGDIR LEFDIR CELL ...
# ------------------------------------------------------------------------------

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh template.tcl MAGDIR LEFDIR CELL ..."
    exit 2
}
lassign $argv magdir lefdir
foreach cell [lrange $argv 2 end] {
    lassign [mag_box [file join $magdir $cell.mag]] x1 y1 x2 y2
    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {$x1 != 0 || $y1 != 0} { fail "$cell: abutment box starts at $x1 $y1, not at the origin" }
    if {$height != $row_height} { fail "$cell: abutment box is $height units high, not $row_height" }
    if {$width <= 0 || $width % $site_width != 0} { fail "$cell: width $width is not a whole number of sites" }

    lassign [lef_size [file join $lefdir $cell.lef] $cell] lef_width lef_height site
    if {$lef_width != $width || $lef_height != $height} {
        fail "$cell: LEF SIZE $lef_width x $lef_height units against abutment box $width x $height"
    }
    if {$site ne "obthr12_site"} { fail "$cell: LEF SITE $site" }

    puts [format "%-8s %3d sites  %.2f x %.2f um" $cell [expr {$width / $site_width}] \
        [expr {$width / 200.0}] [expr {$height / 200.0}]]
}
