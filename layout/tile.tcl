# Tiles the input pair from the leaf cells into build/gds/input_pair.gds.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tile.tcl
# PAIR_DESIGN and PAIR_GDS name another design source and output, for the tests.

set design_path [expr {[info exists env(PAIR_DESIGN)] ? $env(PAIR_DESIGN) : "design/input_pair.tcl"}]
set gds_path [expr {[info exists env(PAIR_GDS)] ? $env(PAIR_GDS) : "build/gds/input_pair.gds"}]

source design/pair.tcl
if {[catch {pair::load $design_path} design]} {
    puts stderr "tile: $design"
    exit 1
}

drc off
addpath layout/leaf
source layout/draw.tcl

# Leaf geometry in um, read off hvn_unit_3u.mag
set pitch 4.80
set tie_top 6.10
set source_strip {0.40 0.70}
set drain_strip {4.10 4.40}
set piece_length 2.40
set ring_width 0.60

# A via of 0.30 um centred on (x, y)
proc via {type x y} {
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

load input_pair
set rows [dict get $design rows]
if {[llength $rows] != 2} {
    puts stderr "tile: the tiler builds two rows, the design has [llength $rows]"
    exit 1
}
set columns [expr {[string length [lindex $rows 0]] + 2}]
set width [expr {$columns * $pitch}]

# Rows: the top row as drawn, the bottom row flipped so both gate strips face the channel
set bottom_origin $tie_top
set top_origin [expr {$bottom_origin + 4.60}]
set height [expr {$top_origin + $tie_top}]
set row_origin [list $top_origin $bottom_origin]
set row_sense {1 -1}
set row_orientation {0 v}

# Bus centres in cell coordinates. The drains swap places between the rows, so each drain
# net runs once beside the gate strips and once beside the tie rail, and both load alike.
set bus_offset [list {A 0.80 S 2.50 B 4.20} {B 0.80 S 2.50 A 4.20}]
set gate_bus(A) [expr {$top_origin - 1.70}]
set gate_bus(B) [expr {$top_origin - 2.70}]
set gate_strip_edge [list [expr {$top_origin - 0.39}] [expr {$bottom_origin + 0.39}]]
set gate_tap_x {1.20 3.30}
array set net {A D1 B D2 S TAIL}

for {set row 0} {$row < 2} {incr row} {
    set origin [lindex $row_origin $row]
    set sense [lindex $row_sense $row]
    set fingers [concat D [split [lindex $rows $row] ""] D]
    for {set column 0} {$column < $columns} {incr column} {
        set side [lindex $fingers $column]
        set x [expr {$column * $pitch}]
        if {$side eq "D"} {
            place [dict get $design dummy] [lindex $row_orientation $row] $x $origin
            continue
        }
        place [dict get $design unit] [lindex $row_orientation $row] $x $origin

        # source and drain to their buses
        set source_x [expr {$x + ([lindex $source_strip 0] + [lindex $source_strip 1]) / 2.0}]
        set drain_x [expr {$x + ([lindex $drain_strip 0] + [lindex $drain_strip 1]) / 2.0}]
        via via1 $source_x [expr {$origin + $sense * [dict get [lindex $bus_offset $row] S]}]
        via via1 $drain_x [expr {$origin + $sense * [dict get [lindex $bus_offset $row] $side]}]

        # gate strip down or up to its bus
        set tap_x [expr {$x + [lindex $gate_tap_x $row]}]
        set edge [lindex $gate_strip_edge $row]
        set bus_y $gate_bus($side)
        rect metal1 [expr {$tap_x - 0.15}] [expr {min($edge, $bus_y - 0.15)}] \
            [expr {$tap_x + 0.15}] [expr {max($edge, $bus_y + 0.15)}]
        via via1 $tap_x $bus_y
    }

    # dummy gates, sources and drains to the ring
    set jumper_y [expr {$origin + $sense * 2.15}]
    rect metal1 -0.10 [expr {$jumper_y - 0.15}] [expr {[lindex $source_strip 0] + 0.05}] [expr {$jumper_y + 0.15}]
    rect metal1 [expr {$width - $pitch + [lindex $drain_strip 1] - 0.05}] [expr {$jumper_y - 0.15}] \
        [expr {$width + 0.10}] [expr {$jumper_y + 0.15}]
}

# Drain and source buses, joined across the rows by Metal3 outside the ring: D1 on the left,
# D2 on the right and the common source on both sides, so the two drains are mirror images
set inner [expr {$ring_width + 1.20}]
set outer [expr {$ring_width + 2.20}]
set joins [list A [list [expr {-$inner}]] B [list [expr {$width + $inner}]] \
    S [list [expr {-$outer}] [expr {$width + $outer}]]]
foreach side {S A B} {
    set columns_x [dict get $joins $side]
    set left [expr {min(0.30, [lindex $columns_x 0] - 0.30)}]
    set right [expr {max($width - 0.30, [lindex $columns_x end] + 0.30)}]
    set ends {}
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {[lindex $row_origin $row] + [lindex $row_sense $row] * [dict get [lindex $bus_offset $row] $side]}]
        rect metal2 $left [expr {$y - 0.30}] $right [expr {$y + 0.30}]
        foreach x $columns_x {
            rect via2 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
        }
        lappend ends $y
    }
    set span($side) [list [expr {[lindex $ends 1] - 0.30}] [expr {[lindex $ends 0] + 0.30}]]
    foreach x $columns_x {
        rect metal3 [expr {$x - 0.30}] [lindex $span($side) 0] [expr {$x + 0.30}] [lindex $span($side) 1]
    }
}

# Gate buses
foreach side {A B} {
    rect metal2 0.30 [expr {$gate_bus($side) - 0.30}] [expr {$width - 0.30}] [expr {$gate_bus($side) + 0.30}]
}

# Substrate-tie ring of straight pieces and corners
set along [expr {round($width / $piece_length)}]
set up [expr {round($height / $piece_length)}]
if {abs($along * $piece_length - $width) > 1e-6 || abs($up * $piece_length - $height) > 1e-6} {
    puts stderr "tile: the ring does not close, $width by $height um is no multiple of $piece_length um"
    exit 1
}
for {set i 0} {$i < $along} {incr i} {
    place ptap_piece 0 [expr {$i * $piece_length}] [expr {-$ring_width}]
    place ptap_piece 0 [expr {$i * $piece_length}] $height
}
for {set j 0} {$j < $up} {incr j} {
    place ptap_piece 90 [expr {-$ring_width}] [expr {($j + 1) * $piece_length}]
    place ptap_piece 90 $width [expr {($j + 1) * $piece_length}]
}
foreach {x y} [list [expr {-$ring_width}] [expr {-$ring_width}] $width [expr {-$ring_width}] \
                   [expr {-$ring_width}] $height $width $height] {
    place ptap_corner 0 $x $y
}

# Ports, on metal of this cell
proc column_pin {name index side x} {
    lassign $::span($side) y1 y2
    pin $name $index metal3 [expr {$x - 0.30}] $y1 [expr {$x + 0.30}] $y2
}
column_pin D1 1 A [expr {-$inner}]
column_pin D2 2 B [expr {$width + $inner}]
pin INP 3 metal2 0.30 [expr {$gate_bus(A) - 0.30}] [expr {$width - 0.30}] [expr {$gate_bus(A) + 0.30}]
pin INN 4 metal2 0.30 [expr {$gate_bus(B) - 0.30}] [expr {$width - 0.30}] [expr {$gate_bus(B) + 0.30}]
column_pin TAIL 5 S [expr {$width + $outer}]
rect metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
pin VSS 6 metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
