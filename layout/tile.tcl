# Tiles the input pair from the leaf cells into build/gds/input_pair.gds.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tile.tcl

source design/pair.tcl
if {[catch {pair::load design/input_pair.tcl} design]} {
    puts stderr "tile: $design"
    exit 1
}

drc off
addpath layout/leaf

# Leaf geometry in um, read off hvn_unit_3u.mag
set pitch 4.80
set tie_top 6.10
set source_strip {0.40 0.70}
set drain_strip {4.10 4.40}
set piece_length 2.40
set ring_width 0.60

proc um {value} {
    return [format %.3fum $value]
}

proc rect {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

proc place {cell orientation x y} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    select clear
}

proc pin {name index type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $type
    port make $index
    port class bidirectional
    port use signal
    select clear
}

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

# Bus centres in cell coordinates; the gate buses lie in the channel, in absolute y
array set bus_offset {S 0.80 A 2.50 B 4.20}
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
        via via1 $source_x [expr {$origin + $sense * $bus_offset(S)}]
        via via1 $drain_x [expr {$origin + $sense * $bus_offset($side)}]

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

# Drain and source buses, joined across the rows by Metal3 outside the ring
set join_x(S) [expr {$width + $ring_width + 1.20}]
set join_x(A) [expr {$join_x(S) + 1.00}]
set join_x(B) [expr {$join_x(A) + 1.00}]
foreach side {S A B} {
    set ends {}
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {[lindex $row_origin $row] + [lindex $row_sense $row] * $bus_offset($side)}]
        rect metal2 0.30 [expr {$y - 0.30}] [expr {$join_x($side) + 0.30}] [expr {$y + 0.30}]
        rect via2 [expr {$join_x($side) - 0.20}] [expr {$y - 0.20}] [expr {$join_x($side) + 0.20}] [expr {$y + 0.20}]
        lappend ends $y
    }
    rect metal3 [expr {$join_x($side) - 0.30}] [expr {[lindex $ends 1] - 0.30}] \
        [expr {$join_x($side) + 0.30}] [expr {[lindex $ends 0] + 0.30}]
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
set bottom_y [expr {[lindex $row_origin 1] - $bus_offset(S) - 0.30}]
set top_y [expr {[lindex $row_origin 0] + $bus_offset(S) + 0.30}]
pin D1 1 metal3 [expr {$join_x(A) - 0.30}] $bottom_y [expr {$join_x(A) + 0.30}] $top_y
pin D2 2 metal3 [expr {$join_x(B) - 0.30}] $bottom_y [expr {$join_x(B) + 0.30}] $top_y
pin INP 3 metal2 0.30 [expr {$gate_bus(A) - 0.30}] [expr {$width - 0.30}] [expr {$gate_bus(A) + 0.30}]
pin INN 4 metal2 0.30 [expr {$gate_bus(B) - 0.30}] [expr {$width - 0.30}] [expr {$gate_bus(B) + 0.30}]
pin TAIL 5 metal3 [expr {$join_x(S) - 0.30}] $bottom_y [expr {$join_x(S) + 0.30}] $top_y
rect metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
pin VSS 6 metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0

select top cell
file mkdir build/gds
gds write build/gds/input_pair.gds
quit -noprompt
