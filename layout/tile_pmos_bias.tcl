# Tiles the PMOS bias diodes and sources into build/gds/pmos_bias.gds.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tile_pmos_bias.tcl
# GROUPS_DESIGN and GROUPS_GDS name another design source and output, for the tests.

set cell pmos_bias
source layout/group_tiler.tcl

# Leaf geometry in um, read off hvp_unit_10u.mag (its dummy has the same outline). The origin
# is the channel's lower left corner, with the gate strip below it and the ntap strip along
# the top; contact is the height of the source and drain metal.
set leaves {
    hvp_unit_10u {dummy hvp_dummy_10u width 10.90 bottom -0.80 top 1.23
        source {0.11 0.41} drain {10.49 10.79} contact {-0.01 0.31}
        gate_x {0.47 10.43} gate_y {-0.69 -0.39} tie_diffusion 0.73 tie_metal 0.83}
}
set supply VDD
set piece_length 2.40
set ring_width 0.60

# NWell beyond thick-oxide P+ and ntaps (NW.e1), and PWell between wells of two nets (NW.b1)
set well_margin 0.62
set well_gap 1.80

# Metal2 stubs from the fingers and Metal3 buses, 0.3 um wide at a 0.6 um bus pitch
set track_width 0.30
set bus_pitch 0.60
set bottom_clearance 0.30

set half [expr {$track_width / 2.0}]

proc via {type x y} {
    rect $type [expr {$x - $::half}] [expr {$y - $::half}] [expr {$x + $::half}] [expr {$y + $::half}]
}

proc middle {range} {
    expr {([lindex $range 0] + [lindex $range 1]) / 2.0}
}

proc whole_pieces {length} {
    expr {ceil($length / $::piece_length - 1e-9) * $::piece_length}
}

# A value in um rounded down to the 10 nm grid
proc on_grid {value} {
    expr {floor($value * 100.0 + 1e-6) / 100.0}
}

# Groups: one in the VDD well, one in a well of its own tied to its bulk
set well_group {}
set island_group {}
dict for {name group} $cell_groups {
    set unit [dict get $group unit]
    if {![dict exists $leaves $unit] || [dict get $leaves $unit dummy] ne [dict get $group dummy]} {
        refuse "group $name uses $unit and [dict get $group dummy], and the tiler knows the geometry of hvp_unit_10u and hvp_dummy_10u only"
    }
    if {[llength [dict get $group rows]] != 1} {
        refuse "group $name has [llength [dict get $group rows]] rows ([join [dict get $group rows] /]), and the tiler draws one row a group"
    }
    if {[dict get $group bulk] eq $supply} {
        lappend well_group $name
    } else {
        lappend island_group $name
    }
}
if {[llength $well_group] != 1 || [llength $island_group] != 1} {
    refuse "the tiler draws one group with its bulk on $supply and one in a well of its own, the design has [llength $well_group] and [llength $island_group]"
}
set island_bulk [dict get $cell_groups $island_group bulk]

proc add_unique {list_name value} {
    upvar 1 $list_name values
    if {$value ni $values} {
        lappend values $value
    }
}

# Each row's places with their terminals. A source or drain on the row's bulk is strapped to
# the row's tie strip, every other terminal gets a bus.
set rows {}
foreach name [list $well_group $island_group] {
    set group [dict get $cell_groups $name]
    set bulk [dict get $group bulk]
    set places {}
    set nets {}
    foreach letter [concat D [split [lindex [dict get $group rows] 0] ""] D] {
        if {$letter eq "D"} {
            lappend places [dict create letter D straps {source drain} stubs {}]
            continue
        }
        lassign [dict get $group devices $letter] device drain gate source
        if {$gate eq $bulk || $gate eq $supply} {
            refuse "$device has its gate on $gate, and the tiler ties no gate to a well"
        }
        set straps {}
        set stubs [list gate $gate]
        foreach side {source drain} net [list $source $drain] {
            if {$net eq $bulk} {
                lappend straps $side
            } elseif {$net eq $supply} {
                refuse "$device in the well of $bulk has its $side on $supply, which the tiler draws only as the outer ring"
            } else {
                lappend stubs $side $net
            }
        }
        foreach {side net} $stubs {
            add_unique nets $net
        }
        lappend places [dict create letter $letter straps $straps stubs $stubs]
    }
    lappend rows [dict create group $group bulk $bulk places $places nets $nets]
}
lassign $rows well_row island_row

# Buses top down: the well row's own nets, the island's bulk, which drops onto the island's
# ring, then the nets of both rows and the island's own. The order keeps the two rows' stubs
# apart in y.
set ports [groups::ports $cell]
proc port_order {nets} {
    set ordered [lmap port $::ports {if {$port ni $nets} continue; set port}]
    set others [lmap net $nets {if {$net in $::ports} continue; set net}]
    concat $ordered [lsort $others]
}
set well_nets [dict get $well_row nets]
set island_nets [dict get $island_row nets]
set bus_nets {}
foreach net [port_order $well_nets] {
    if {$net ne $island_bulk && $net ni $island_nets} {
        lappend bus_nets $net
    }
}
lappend bus_nets $island_bulk
foreach net [port_order $island_nets] {
    if {$net in $well_nets} {
        add_unique bus_nets $net
    }
}
foreach net [port_order $island_nets] {
    add_unique bus_nets $net
}
foreach port $ports {
    if {$port ne $supply && $port ni $bus_nets} {
        refuse "port $port reaches no device of the cell"
    }
}

# Width: the well row, or the island with its ring, wells and the PWell around it
set geometry [dict get $leaves hvp_unit_10u]
set pitch [dict get $geometry width]
set well_row_width [expr {[llength [dict get $well_row places]] * $pitch}]
set island_row_width [expr {[llength [dict get $island_row places]] * $pitch}]
set island_width [whole_pieces $island_row_width]
set island_reach [expr {$ring_width + $well_margin + $well_gap}]
set width [tcl::mathfunc::max [whole_pieces $well_row_width] [whole_pieces [expr {$island_width + 2 * ($island_reach + $well_margin)}]]]

# Height: the well row under the top of the ring with the buses below its gate strips, and the
# island below the well row's NWell, clear of it and of the ring's NWell by the PWell gap
set island_height [whole_pieces [expr {[dict get $geometry top] - [dict get $geometry bottom] + $bottom_clearance}]]
set gate_middle [middle [dict get $geometry gate_y]]
set well_fill_depth [expr {[dict get $geometry top] - [dict get $geometry bottom]}]
set island_depth [expr {$well_margin + 2 * $island_reach + $island_height}]
set bus_depth [expr {[dict get $geometry top] - $gate_middle + [llength $bus_nets] * $bus_pitch + $ring_width}]
set height [whole_pieces [expr {max($well_fill_depth + $island_depth, $bus_depth)}]]

set well_origin [expr {$height - [dict get $geometry top]}]
set well_fill_bottom [expr {$well_origin + [dict get $geometry bottom]}]
set slack [expr {$well_fill_bottom - $island_depth}]
set island_top [on_grid [expr {$well_margin + $island_reach + $island_height + $slack / 2.0}]]
set island_x [on_grid [expr {($width - $island_width) / 2.0}]]
set island_origin [expr {$island_top - [dict get $geometry top]}]

dict set well_row origin $well_origin
dict set well_row x [on_grid [expr {($width - $well_row_width) / 2.0}]]
dict set well_row left 0.0
dict set well_row right $width
dict set island_row origin $island_origin
dict set island_row x [on_grid [expr {$island_x + ($island_width - $island_row_width) / 2.0}]]
dict set island_row left $island_x
dict set island_row right [expr {$island_x + $island_width}]
set rows [list $well_row $island_row]

set bus_y [dict create]
set index 0
foreach net $bus_nets {
    incr index
    dict set bus_y $net [expr {$well_origin + $gate_middle - $index * $bus_pitch}]
}

# Metal2 stubs as net, x, lower and upper y, from a Via1 on a finger or the island's ring to
# the bus. Neighbouring strips of two fingers leave 0.22 um between their stubs, just over
# Mn.b's 0.21 um.
set stubs {}
set vias {}
set bus_x [dict create]
proc stub {net x y1 y2} {
    lappend ::stubs [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    lappend ::vias $x $y1
    dict lappend ::bus_x $net $x
}

foreach row $rows {
    set column 0
    foreach place [dict get $row places] {
        set x [expr {[dict get $row x] + $column * $pitch}]
        incr column
        foreach {side net} [dict get $place stubs] {
            if {$side eq "gate"} {
                set from_x [expr {$x + [middle [dict get $geometry gate_x]]}]
                set from_y [expr {[dict get $row origin] + $gate_middle}]
            } else {
                set from_x [expr {$x + [middle [dict get $geometry $side]]}]
                set from_y [expr {[dict get $row origin] + [middle [dict get $geometry contact]]}]
            }
            stub $net $from_x $from_y [dict get $bus_y $net]
        }
    }
}
set drop_x [expr {$island_x - $ring_width / 2.0}]
set drop_y [expr {$island_top + $ring_width / 2.0}]
stub $island_bulk $drop_x $drop_y [dict get $bus_y $island_bulk]

# The island's ring is drawn by tie_ring in a cell of its own, placed at the island's corner
if {[catch {
    load pmos_bias_island_ring
    tie_ring ntap_piece ntap_corner $island_width $island_height
} message]} {
    refuse $message
}

load pmos_bias

# Fingers, straps and tie strips
foreach row $rows {
    set group [dict get $row group]
    set origin [dict get $row origin]
    set column 0
    foreach place [dict get $row places] {
        set x [expr {[dict get $row x] + $column * $pitch}]
        incr column
        place [dict get $group [expr {[dict get $place letter] eq "D" ? "dummy" : "unit"}]] 0 $x $origin
        foreach side [dict get $place straps] {
            rect metal1 [expr {$x + [lindex [dict get $geometry $side] 0]}] [expr {$origin + [lindex [dict get $geometry contact] 1] - 0.05}] \
                [expr {$x + [lindex [dict get $geometry $side] 1]}] [expr {$origin + [dict get $geometry tie_metal] + 0.05}]
        }
    }

    # tie strip out to the ring at both ends
    set row_right [expr {[dict get $row x] + [llength [dict get $row places]] * $pitch}]
    foreach {x1 x2} [list [dict get $row left] [dict get $row x] $row_right [dict get $row right]] {
        if {$x2 - $x1 < 1e-6} {
            continue
        }
        rect hvnsubdiff $x1 [expr {$origin + [dict get $geometry tie_diffusion]}] $x2 [expr {$origin + [dict get $geometry top]}]
        rect metal1 $x1 [expr {$origin + [dict get $geometry tie_metal]}] $x2 [expr {$origin + [dict get $geometry top]}]
    }
}

# NWell over the well row out to the ring, and over the whole inside of the island's ring, so
# that no sliver of PWell is left between wells of one net
rect nwell 0 $well_fill_bottom $width $height
rect nwell $island_x [expr {$island_top - $island_height}] [expr {$island_x + $island_width}] $island_top

# Stubs, buses and the island's drop
foreach entry $stubs {
    lassign $entry net x low high
    rect metal2 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
}
foreach {x y} $vias {
    via via1 $x $y
}

# Port buses run across the ring, so the top cell can reach them from either side
set pins [dict create]
foreach net $bus_nets {
    set y [dict get $bus_y $net]
    foreach x [dict get $bus_x $net] {
        via via2 $x $y
    }
    if {$net in $ports} {
        set left [expr {-$ring_width}]
        set right [expr {$width + $ring_width}]
    } else {
        set left [expr {[tcl::mathfunc::min {*}[dict get $bus_x $net]] - $half}]
        set right [expr {[tcl::mathfunc::max {*}[dict get $bus_x $net]] + $half}]
    }
    rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
    dict set pins $net [list metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]]
}

# Tie rings: the island's, on its bulk, inside the outer one on VDD
place pmos_bias_island_ring 0 $island_x [expr {$island_top - $island_height}]
if {[catch {tie_ring ntap_piece ntap_corner $width $height} message]} {
    refuse $message
}

# Ports, on metal of this cell
set index 0
foreach port $ports {
    incr index
    if {$port eq $supply} {
        rect metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
        pin $port $index metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
        continue
    }
    pin $port $index {*}[dict get $pins $port]
}
# Labels on the internal nets
dict for {net shape} $pins {
    if {$net ni $ports} {
        box [um [lindex $shape 1]] [um [lindex $shape 2]] [um [lindex $shape 3]] [um [lindex $shape 4]]
        label $net FreeSans 0.1um 0 0 0 c [lindex $shape 0]
        select clear
    }
}
puts [format "tile_pmos_bias: ring inside %.2f by %.2f um, the island's %.2f by %.2f um" $width $height $island_width $island_height]

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
