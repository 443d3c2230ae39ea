# Tiles the second stage (M9) into build/gds/second_stage.gds.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tile_second_stage.tcl
# GROUPS_DESIGN and GROUPS_GDS name another design source and output, for the tests.

set cell second_stage
source layout/group_tiler.tcl

# Leaf geometry in um, read off hvp_unit_1u.mag (its dummy has the same outline). The origin
# is the channel's lower left corner, with the gate strip below it and the ntap strip along
# the top; contact is the height of the source and drain metal.
set leaves {
    hvp_unit_1u {width 1.90 bottom -0.80 top 5.93 source {0.11 0.41} drain {1.49 1.79}
        contact {0.15 4.85} gate_x {0.47 1.43} gate_y {-0.69 -0.39} tie_metal 5.53}
}
set ring_width 0.60
set piece_length 2.40
set track_width 0.30
set half [expr {$track_width / 2.0}]

# Least gaps to the ring: the end dummies' P+ stays 0.51 um from the ring's N+ (the leaf
# keeps 0.43 um from its own ntap strip), and the poly ends 0.47 um above the ring
set side_clearance 0.40
set bottom_clearance 0.47

# OUT's bus runs high over the fingers, away from the O1 gate line
set drain_bus_y 4.50

proc via {x y} {
    rect via1 [expr {$x - $::half}] [expr {$y - $::half}] [expr {$x + $::half}] [expr {$y + $::half}]
}

proc track {type x1 y1 x2 y2} {
    rect $type [expr {min($x1, $x2) - $::half}] [expr {min($y1, $y2) - $::half}] \
        [expr {max($x1, $x2) + $::half}] [expr {max($y1, $y2) + $::half}]
}

proc middle {span} {
    expr {([lindex $span 0] + [lindex $span 1]) / 2.0}
}

# Group checks
if {[dict size $cell_groups] != 1} {
    refuse "the tiler draws one group, the design has [join [dict keys $cell_groups] {, }]"
}
set group [lindex [dict values $cell_groups] 0]
if {[llength [dict get $group rows]] != 1} {
    refuse "the tiler draws one row, the design has [llength [dict get $group rows]] ([join [dict get $group rows] /])"
}
if {![dict exists $leaves [dict get $group unit]]} {
    refuse "no geometry for leaf [dict get $group unit]"
}
set geometry [dict get $leaves [dict get $group unit]]
set bulk [dict get $group bulk]
set gates {}
set drains {}
dict for {letter device} [dict get $group devices] {
    lassign $device name drain gate source
    if {$source ne $bulk} {
        refuse "device $name has its source on $source, and the tiler straps every source to the ring on $bulk"
    }
    if {$gate ni $gates} {
        lappend gates $gate
    }
    if {$drain ni $drains} {
        lappend drains $drain
    }
}
if {[llength $gates] != 1 || [llength $drains] != 1} {
    refuse "the row holds the gates [join $gates {, }] and the drains [join $drains {, }], and the tiler draws one of each"
}
set gate_net [lindex $gates 0]
set drain_net [lindex $drains 0]
if {$drain_net in [list $gate_net $bulk]} {
    refuse "the drains share $drain_net with the gates or the ring"
}

# Floorplan: the row's ntap strip abuts the ring's top side
set letters [concat D [split [lindex [dict get $group rows] 0] ""] D]
set pitch [dict get $geometry width]
set row_width [expr {[llength $letters] * $pitch}]
set width [expr {ceil(($row_width + 2 * $side_clearance) / $piece_length - 1e-9) * $piece_length}]
set margin [expr {floor(($width - $row_width) / 2.0 * 100.0 + 1e-6) / 100.0}]
set depth [expr {$bottom_clearance - [dict get $geometry bottom] + [dict get $geometry top]}]
set height [expr {ceil($depth / $piece_length - 1e-9) * $piece_length}]
set origin [expr {$height - [dict get $geometry top]}]

load second_stage

# Fingers, sources and dummies strapped to the ntap strip
set units {}
set column 0
foreach letter $letters {
    set x [expr {$margin + $column * $pitch}]
    incr column
    if {$letter eq "D"} {
        place [dict get $group dummy] 0 $x $origin
    } else {
        place [dict get $group unit] 0 $x $origin
        lappend units $x
    }
    set strip [dict get $geometry source]
    rect metal1 [expr {$x + [lindex $strip 0]}] [expr {$origin + [lindex [dict get $geometry contact] 1]}] \
        [expr {$x + [lindex $strip 1]}] [expr {$origin + [dict get $geometry tie_metal]}]
}
if {![llength $units]} {
    refuse "the row holds no finger of [dict get $group names]"
}
set first [lindex $units 0]
set last [lindex $units end]

# Gate line: the gate strips joined on Metal1, then on Metal2 over the right dummy and the
# ring, the shortest way out
set gate_y [expr {$origin + [middle [dict get $geometry gate_y]]}]
set gate_low [expr {$origin + [lindex [dict get $geometry gate_y] 0]}]
set gate_high [expr {$origin + [lindex [dict get $geometry gate_y] 1]}]
set gate_right [expr {$last + [lindex [dict get $geometry gate_x] 1]}]
rect metal1 [expr {$first + [lindex [dict get $geometry gate_x] 0]}] $gate_low $gate_right $gate_high
set gate_via [expr {$gate_right - $half}]
via $gate_via $gate_y
set gate_end [expr {$width + $ring_width + $half}]
track metal2 $gate_via $gate_y $gate_end $gate_y
set gate_pin [list metal2 [expr {$gate_via - $half}] [expr {$gate_y - $half}] [expr {$gate_end + $half}] [expr {$gate_y + $half}]]

# Drain bus over the fingers, out past the ring on the left
set drain_y [expr {$origin + $drain_bus_y}]
foreach x $units {
    via [expr {$x + [middle [dict get $geometry drain]]}] $drain_y
}
set drain_end [expr {-$ring_width - $half}]
set drain_right [expr {$last + [middle [dict get $geometry drain]]}]
track metal2 $drain_end $drain_y $drain_right $drain_y
set drain_pin [list metal2 [expr {$drain_end - $half}] [expr {$drain_y - $half}] [expr {$drain_right + $half}] [expr {$drain_y + $half}]]

# One NWell over the ring's inside, so no slivers stay between the fingers' wells and the ring's
rect nwell 0 0 $width $height

if {[catch {tie_ring ntap_piece ntap_corner $width $height} message]} {
    refuse $message
}

# Ports, on metal of this cell
set index 0
foreach port [groups::ports $cell] {
    incr index
    if {$port eq $gate_net} {
        pin $port $index {*}$gate_pin
    } elseif {$port eq $drain_net} {
        pin $port $index {*}$drain_pin
    } elseif {$port eq $bulk} {
        rect metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
        pin $port $index metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
    } else {
        refuse "port $port reaches no device of the row"
    }
}
foreach net [list $gate_net $drain_net $bulk] {
    if {$net ni [groups::ports $cell]} {
        refuse "$net is no port of $cell"
    }
}
puts [format "tile_second_stage: ring inside %.2f by %.2f um" $width $height]

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
