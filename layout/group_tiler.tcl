# Start of a device-group tiler: Magic set up and the groups of CELL read from the design source

set prefix GROUPS
source layout/tiler.tcl
source design/groups.tcl
if {[catch {groups::cell $design_path [amp::load $design_path] $cell} cell_groups]} {
    refuse $cell_groups
}
