# Start of a device-group tiler: the groups of CELL from the design source, and Magic set up.
# GROUPS_DESIGN and GROUPS_GDS name another design source and output, for the tests.

set design_path [expr {[info exists env(GROUPS_DESIGN)] ? $env(GROUPS_DESIGN) : "design/baseband_amp.tcl"}]
set gds_path [expr {[info exists env(GROUPS_GDS)] ? $env(GROUPS_GDS) : "build/gds/$cell.gds"}]

source design/groups.tcl

proc refuse {message} {
    puts stderr "tile_$::cell: $message"
    exit 1
}

if {[catch {groups::cell $design_path [amp::load $design_path] $cell} cell_groups]} {
    refuse $cell_groups
}

drc off
addpath layout/leaf
source layout/draw.tcl
