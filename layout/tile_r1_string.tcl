# Tiles R1's string of rhigh segments into build/gds/r1_string.gds.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tile_r1_string.tcl
# R1_DESIGN and R1_GDS name another design source and output, for the tests.

set cell r1_string
set prefix R1
source layout/tiler.tcl
source design/passives.tcl
if {[catch {passives::load_for_leaf $design_path rhigh} design]} {
    refuse $design
}
set leaf [dict get $design leaves rhigh]
set segments [dict get $design r1]

# Leaf geometry in um, read off rhigh_segment.mag
set leaf_w 1.0
set leaf_l 1.0
set bar_width 1.00
set bar_top 1.86
set pad_bottom {-0.60 -0.10}
set pad_top {1.96 2.46}
set tap_x {1.60 2.20}
set tap_y {0.63 1.23}
set leaf_width 2.20

foreach {size value} [list w $leaf_w l $leaf_l] {
    if {abs([dict get $design rhigh $size] - $value) > 1e-9} {
        refuse "the design's rhigh $size is [dict get $design rhigh $size] um, $leaf draws $value um"
    }
}

# The gap between a tap and the next bar repeats the one between the bar and its own tap,
# so the bar's grown pSD, nSD, EXTBlock and SalBlock keep the same distance on both sides.
set pitch [expr {$leaf_width + ([lindex $tap_x 0] - $bar_width)}]
set row_gap 0.40
set row_pitch [expr {[lindex $pad_top 1] - [lindex $pad_bottom 0] + $row_gap}]
set rail_gap 0.40
set rail_width 0.60
set rail_top [expr {[lindex $pad_bottom 0] - $rail_gap}]
set rail_bottom [expr {$rail_top - $rail_width}]

# Drawn size of a string in rows of COLUMNS segments
proc extent {columns rows} {
    set width [expr {($columns - 1) * $::pitch + $::leaf_width}]
    set height [expr {($rows - 1) * $::row_pitch + [lindex $::pad_top 1] - $::rail_bottom}]
    return [list $width $height]
}

# Rows: an odd count of columns, so every full row ends at a top pad under the next row's
# first segment. The least area whose sides lie within 2.5 to 1 wins, else the squarest.
set best {}
for {set columns 1} {$columns <= $segments} {incr columns} {
    set rows [expr {($segments + $columns - 1) / $columns}]
    if {$rows > 1 && $columns % 2 == 0} {
        continue
    }
    lassign [extent $columns $rows] width height
    set ratio [expr {max($width, $height) / min($width, $height)}]
    set key [list [expr {$ratio > 2.5}] [expr {$ratio > 2.5 ? $ratio : $width * $height}]]
    if {$best eq "" || [lindex $key 0] < [lindex $best 0] ||
        ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
        set best [concat $key $columns $rows]
    }
}
lassign [lrange $best 2 3] columns rows
lassign [extent $columns $rows] width height

load r1_string

# Segments in series: even segments of a row run up from A at the bottom, odd ones are
# flipped and run down, and the rows alternate in direction
set column_top [lrepeat $columns 0]
for {set index 0} {$index < $segments} {incr index} {
    set row [expr {$index / $columns}]
    set step [expr {$index % $columns}]
    set column [expr {$row % 2 ? $columns - 1 - $step : $step}]
    set x [expr {$column * $pitch}]
    set y [expr {$row * $row_pitch}]
    if {$step % 2} {
        place $leaf v $x [expr {$y + $bar_top}]
        set start_pad [list [expr {$y + [lindex $pad_top 0]}] [expr {$y + [lindex $pad_top 1]}]]
        set end_pad [list [expr {$y + [lindex $pad_bottom 0]}] [expr {$y + [lindex $pad_bottom 1]}]]
    } else {
        place $leaf 0 $x $y
        set start_pad [list [expr {$y + [lindex $pad_bottom 0]}] [expr {$y + [lindex $pad_bottom 1]}]]
        set end_pad [list [expr {$y + [lindex $pad_top 0]}] [expr {$y + [lindex $pad_top 1]}]]
    }
    lset column_top $column $y

    # strap from the previous segment's end pad to this one's start pad
    if {$index == 0} {
        set first_pad [concat $x [lindex $start_pad 0] [expr {$x + $bar_width}] [lindex $start_pad 1]]
    } elseif {$step == 0} {
        rect metal2 $x [lindex $previous_pad 0] [expr {$x + $bar_width}] [lindex $start_pad 1]
    } else {
        set left [expr {min($x, $previous_x)}]
        rect metal2 $left [lindex $start_pad 0] [expr {max($x, $previous_x) + $bar_width}] [lindex $start_pad 1]
    }
    set previous_x $x
    set previous_pad $end_pad
}
set last_pad [concat $previous_x [lindex $previous_pad 0] [expr {$previous_x + $bar_width}] [lindex $previous_pad 1]]

# SUB: each column's taps on one Metal1 line down to a rail under the first row
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    set top [lindex $column_top $column]
    rect metal1 [expr {$x + [lindex $tap_x 0]}] $rail_top [expr {$x + [lindex $tap_x 1]}] [expr {$top + [lindex $tap_y 1]}]
}
rect metal1 0 $rail_bottom $width $rail_top

# Ports, on metal of this cell
rect metal2 {*}$first_pad
pin A 1 metal2 {*}$first_pad
rect metal2 {*}$last_pad
pin B 2 metal2 {*}$last_pad
pin SUB 3 metal1 0 $rail_bottom $width $rail_top

puts "tile_r1: $segments segments, $rows by $columns, [format %.2f $width] x [format %.2f $height] um"

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
