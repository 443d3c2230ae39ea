# Writes one GDS a leaf cell into build/gds.
addpath layout/leaf
foreach path [lsort [glob layout/leaf/*.mag]] {
    set cell [file rootname [file tail $path]]
    load $cell
    gds write build/gds/$cell.gds
}
quit -noprompt
