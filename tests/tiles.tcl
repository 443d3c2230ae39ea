# Group tilers run on other design sources, and what they drew read back

# The tiler of CELL on a design source of TEXT written into FOLDER: its exit code, its output
# and the GDS path
proc tile_cell {cell text folder} {
    set source [write_text [file join $folder design.tcl] $text]
    set gds [file join $folder $cell.gds]
    lassign [magic_run layout/tile_$cell.tcl [list GROUPS_DESIGN $source GROUPS_GDS $gds]] code output
    list $code $output $gds
}

# Device counts of CELL in an extracted NETLIST, keyed drain/gate/source/bulk and W in um,
# in the order of the keys
proc device_counts {netlist cell} {
    set counts {}
    foreach device [extracted::devices $netlist $cell] {
        lassign $device - - drain gate source bulk w
        dict incr counts "$drain/$gate/$source/$bulk [format %g $w]"
    }
    set sorted {}
    foreach key [lsort [dict keys $counts]] {
        dict set sorted $key [dict get $counts $key]
    }
    return $sorted
}

# Width and height in um and area in um2 of a GDS's top cell, over every layer
proc layout_size {gds} {
    if {![file readable $gds]} {
        error "layout $gds not found"
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set; it must name a Python with the klayout module"
    }
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(f"{box.width():.3f} {box.height():.3f}")
}
    set figures [exec $::env(PYTHON_EXE) -c $script $gds]
    if {[llength $figures] != 2 || ![string is double -strict [lindex $figures 0]]
        || ![string is double -strict [lindex $figures 1]]} {
        error "$gds: no size read, '$figures'"
    }
    lassign $figures width height
    list $width $height [expr {$width * $height}]
}
