# Tiler runs on other design sources, through Magic

source tests/magic.tcl
source rules/files.tcl

proc tile {design gds} {
    file delete $gds
    magic_run layout/tile.tcl [list PAIR_DESIGN $design PAIR_GDS $gds]
}

# Device lines of the flat Magic extraction of a tiled pair
proc devices {gds} {
    set folder [file join [tcltest::temporaryDirectory] tile_extract]
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel "gds read [file normalize $gds]"
    puts $channel "load input_pair"
    puts $channel "cd [file normalize $folder]"
    puts $channel "extract all"
    puts $channel "ext2spice hierarchy off"
    puts $channel "ext2spice -o [file normalize $folder]/input_pair.spice"
    puts $channel "quit -noprompt"
    close $channel
    magic_run $script {}
    set text [read_file [file join $folder input_pair.spice] "extracted netlist"]
    return [regexp -all -inline -line {^X\S+ .* sg13_hv_nmos .*$} $text]
}

test tile-fine {a two-finger design tiles into 4 fingers a side and 4 dummies} -body {
    set gds [file join [tcltest::temporaryDirectory] fine.gds]
    lassign [tile tests/cases/pair_fine.tcl $gds] code
    set lines [devices $gds]
    list $code [llength $lines] [llength [lsearch -all -regexp $lines {^X\S+ VSS VSS VSS VSS }]]
} -result {0 12 4}

test tile-three-rows {a three-row design is refused and writes no GDS} -body {
    set gds [file join [tcltest::temporaryDirectory] three.gds]
    lassign [tile tests/cases/pair_three_rows.tcl $gds] code text
    list $code [string match "*tiler builds two rows*" $text] [file exists $gds]
} -result {1 1 0}

test tile-garbled {a garbled design source is refused and writes no GDS} -body {
    set gds [file join [tcltest::temporaryDirectory] garbled.gds]
    lassign [tile tests/cases/pair_garbled.tcl $gds] code text
    list $code [string match "*does not read as Tcl*" $text] [file exists $gds]
} -result {1 1 0}
