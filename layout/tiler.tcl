# Start of a tiler: the design source and GDS of CELL, and Magic set up.
# PREFIX_DESIGN and PREFIX_GDS name another design source and output, for the tests.

set design_path [expr {[info exists env(${prefix}_DESIGN)] ? $env(${prefix}_DESIGN) : "design/baseband_amp.tcl"}]
set gds_path [expr {[info exists env(${prefix}_GDS)] ? $env(${prefix}_GDS) : "build/gds/$cell.gds"}]

proc refuse {message} {
    puts stderr "tile_$::cell: $message"
    exit 1
}

drc off
addpath layout/leaf
source layout/draw.tcl
