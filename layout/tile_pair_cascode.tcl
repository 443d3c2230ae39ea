# Tiles the input pair and the NMOS cascodes from the leaf cells into build/gds/pair_cascode.gds.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tile_pair_cascode.tcl
# GROUPS_DESIGN and GROUPS_GDS name another design source and output, for the tests.

set cell pair_cascode
source layout/group_tiler.tcl
set pair [dict get $cell_groups pair]
set cascode [dict get $cell_groups cascode_n]

# Group checks
set pair_rows [dict get $pair rows]
if {[llength $pair_rows] % 2} {
    refuse "$design_path: the pair has [llength $pair_rows] rows ([join $pair_rows /]), and the tiler places them in flipped pairs, so it needs an even number"
}
if {[llength [dict get $cascode rows]] != 1} {
    refuse "$design_path: the cascodes come in [llength [dict get $cascode rows]] rows, and the tiler places one"
}
set cascode_row [lindex [dict get $cascode rows] 0]
foreach group {pair cascode_n} {
    set spec [dict get $cell_groups $group]
    if {[dict get $spec unit] ne "hvn_unit_3u" || [dict get $spec dummy] ne "hvn_dummy_3u"} {
        refuse "$design_path: group $group uses [dict get $spec unit] and [dict get $spec dummy], and the tiler knows the geometry of hvn_unit_3u and hvn_dummy_3u only"
    }
}

# Nets of each letter, as drain, gate and source
foreach {group spec} [list pair $pair cascode $cascode] {
    dict for {letter device} [dict get $spec devices] {
        lassign $device - drain($group,$letter) gate($group,$letter) source($group,$letter)
    }
}
if {$source(pair,A) ne $source(pair,B) || $gate(cascode,A) ne $gate(cascode,B)
    || $source(cascode,A) ne $drain(pair,A) || $source(cascode,B) ne $drain(pair,B)} {
    refuse "the pair and the cascodes are not wired as the tiler draws them"
}

# Leaf geometry in um, read off hvn_unit_3u.mag
set pitch 4.80
set tie_top 6.10
set tie_metal {5.70 6.10}
set source_strip {0.40 0.70}
set drain_strip {4.10 4.40}
set strip_end 4.85
set gate_strip {-0.69 -0.39}
set gate_metal {0.92 3.88}
set ring_width 0.60

proc via {type x y} {
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
}

proc middle {span} {
    expr {([lindex $span 0] + [lindex $span 1]) / 2.0}
}

# A y of the leaf, in a row placed at ORIGIN as drawn (sense 1) or flipped (sense -1)
proc row_y {origin sense y} {
    expr {$origin + $sense * $y}
}

load pair_cascode

# Floorplan: the cascode row along the bottom with its gate strips facing the ring, and
# above it the pair rows in flipped pairs with both gate strips facing a channel
set pair_columns [expr {[string length [lindex $pair_rows 0]] + 2}]
set cascode_columns [expr {[string length $cascode_row] + 2}]
set width [expr {max($pair_columns, $cascode_columns) * $pitch}]
set pair_x [expr {($width - $pair_columns * $pitch) / 2.0}]
set cascode_x [expr {($width - $cascode_columns * $pitch) / 2.0}]
set cascode_band 7.20
set cascode_origin [expr {$cascode_band - $tie_top}]
set double_height [expr {2 * $tie_top + 4.60}]
set doubles [expr {[llength $pair_rows] / 2}]
set height [expr {$cascode_band + $doubles * $double_height}]

# Each row as {letters origin sense x}, top row first, and each pair's channel
set rows {}
set channels {}
for {set double 0} {$double < $doubles} {incr double} {
    set bottom [expr {$cascode_band + ($doubles - 1 - $double) * $double_height}]
    lappend rows [list [lindex $pair_rows [expr {2 * $double}]] [expr {$bottom + $double_height - $tie_top}] 1 $pair_x]
    lappend rows [list [lindex $pair_rows [expr {2 * $double + 1}]] [expr {$bottom + $tie_top}] -1 $pair_x]
    lappend channels [expr {$bottom + $double_height - $tie_top}]
}

# Metal3 joins outside the ring, mirrored: A's drain, the common source and A's gate on
# the left, B's on the right
set join_x(d,A) [expr {-$ring_width - 1.20}]
set join_x(S,A) [expr {-$ring_width - 2.20}]
set join_x(G,A) [expr {-$ring_width - 3.20}]
foreach kind {d S G} {
    set join_x($kind,B) [expr {$width - $join_x($kind,A)}]
}

# Metal2 bus from a join column across a row, or across the row alone when COLUMNS is empty
proc bus {y row_x row_width columns} {
    set left [expr {$row_x + 0.30}]
    set right [expr {$row_x + $row_width - 0.30}]
    foreach x $columns {
        set left [expr {min($left, $x - 0.30)}]
        set right [expr {max($right, $x + 0.30)}]
        via2 $x $y
    }
    rect metal2 $left [expr {$y - 0.30}] $right [expr {$y + 0.30}]
}

# Row ends: the outer strips of both end dummies to the tie rail, and the rail to the ring
proc row_ends {origin sense row_x columns} {
    global pitch width strip_end tie_metal source_strip drain_strip
    set strap_low [row_y $origin $sense [expr {$strip_end - 0.05}]]
    set strap_high [row_y $origin $sense [expr {[lindex $tie_metal 0] + 0.05}]]
    set right_x [expr {$row_x + ($columns - 1) * $pitch}]
    foreach {x strip} [list $row_x $source_strip $right_x $drain_strip] {
        rect metal1 [expr {$x + [lindex $strip 0]}] [expr {min($strap_low, $strap_high)}] \
            [expr {$x + [lindex $strip 1]}] [expr {max($strap_low, $strap_high)}]
    }
    if {$row_x > 0} {
        set rail_low [row_y $origin $sense [lindex $tie_metal 0]]
        set rail_high [row_y $origin $sense [lindex $tie_metal 1]]
        set y1 [expr {min($rail_low, $rail_high)}]
        set y2 [expr {max($rail_low, $rail_high)}]
        rect metal1 0 $y1 $row_x $y2
        rect metal1 [expr {$row_x + $columns * $pitch}] $y1 $width $y2
    }
}

# Pair rows. The drains swap bus places between the two rows of a pair, so each drain net
# runs once beside the gate strips and once beside the tie rail, and both load alike.
set pair_offset [list {A 0.80 S 2.50 B 4.20} {B 0.80 S 2.50 A 4.20}]
set gate_tap_x {1.20 3.30}
set row_index 0
foreach row $rows {
    lassign $row letters origin sense row_x
    set offsets [lindex $pair_offset [expr {$row_index % 2}]]
    set channel [lindex $channels [expr {$row_index / 2}]]
    set gate_bus(A) [expr {$channel - 1.70}]
    set gate_bus(B) [expr {$channel - 2.70}]
    set edge [row_y $origin $sense [lindex $gate_strip 1]]
    set column 0
    foreach letter [concat D [split $letters ""] D] {
        set x [expr {$row_x + $column * $pitch}]
        incr column
        if {$letter eq "D"} {
            place [dict get $pair dummy] [expr {$sense > 0 ? 0 : "v"}] $x $origin
            continue
        }
        place [dict get $pair unit] [expr {$sense > 0 ? 0 : "v"}] $x $origin
        via via1 [expr {$x + [middle $source_strip]}] [row_y $origin $sense [dict get $offsets S]]
        via via1 [expr {$x + [middle $drain_strip]}] [row_y $origin $sense [dict get $offsets $letter]]

        # gate strip to its bus in the channel
        set tap_x [expr {$x + [lindex $gate_tap_x [expr {$row_index % 2}]]}]
        set bus_y $gate_bus($letter)
        rect metal1 [expr {$tap_x - 0.15}] [expr {min($edge, $bus_y - 0.15)}] \
            [expr {$tap_x + 0.15}] [expr {max($edge, $bus_y + 0.15)}]
        via via1 $tap_x $bus_y
    }
    row_ends $origin $sense $row_x $pair_columns

    set row_width [expr {$pair_columns * $pitch}]
    bus [row_y $origin $sense [dict get $offsets A]] $row_x $row_width [list $join_x(d,A)]
    bus [row_y $origin $sense [dict get $offsets B]] $row_x $row_width [list $join_x(d,B)]
    bus [row_y $origin $sense [dict get $offsets S]] $row_x $row_width [list $join_x(S,A) $join_x(S,B)]
    foreach letter {A B} {
        lappend join_ys(d,$letter) [row_y $origin $sense [dict get $offsets $letter]]
        lappend join_ys(S,$letter) [row_y $origin $sense [dict get $offsets S]]
    }
    if {$row_index % 2 == 0} {
        bus $gate_bus(A) $row_x $row_width [list $join_x(G,A)]
        bus $gate_bus(B) $row_x $row_width [list $join_x(G,B)]
        lappend join_ys(G,A) $gate_bus(A)
        lappend join_ys(G,B) $gate_bus(B)
    }
    incr row_index
}

# Cascode row, as drawn. Its sources (the pair's drains) take the outer buses and its
# drains the inner ones, so O1 and X each run between a drain of the pair and each other.
set cascode_offset {sA 0.75 dA 2.00 dB 3.25 sB 4.50}
set column 0
set first_unit {}
foreach letter [concat D [split $cascode_row ""] D] {
    set x [expr {$cascode_x + $column * $pitch}]
    incr column
    if {$letter eq "D"} {
        place [dict get $cascode dummy] 0 $x $cascode_origin
        continue
    }
    place [dict get $cascode unit] 0 $x $cascode_origin
    via via1 [expr {$x + [middle $source_strip]}] [expr {$cascode_origin + [dict get $cascode_offset s$letter]}]
    via via1 [expr {$x + [middle $drain_strip]}] [expr {$cascode_origin + [dict get $cascode_offset d$letter]}]
    if {$first_unit eq {}} {
        set first_unit $x
    }
    set last_unit $x
}
row_ends $cascode_origin 1 $cascode_x $cascode_columns

# The cascode gate strips joined into one Metal1 line, clear of the dummies' strips
set gate_low [expr {$cascode_origin + [lindex $gate_strip 0]}]
set gate_high [expr {$cascode_origin + [lindex $gate_strip 1]}]
rect metal1 [expr {$first_unit + [lindex $gate_metal 0]}] $gate_low \
    [expr {$last_unit + [lindex $gate_metal 1]}] $gate_high

set row_width [expr {$cascode_columns * $pitch}]
foreach letter {A B} {
    set y [expr {$cascode_origin + [dict get $cascode_offset s$letter]}]
    bus $y $cascode_x $row_width [list $join_x(d,$letter)]
    lappend join_ys(d,$letter) $y
    set drain_bus($letter) [expr {$cascode_origin + [dict get $cascode_offset d$letter]}]
    bus $drain_bus($letter) $cascode_x $row_width {}
}

# Join columns
foreach kind {d S G} {
    foreach letter {A B} {
        set ys [lsort -real $join_ys($kind,$letter)]
        set span($kind,$letter) [list [expr {[lindex $ys 0] - 0.30}] [expr {[lindex $ys end] + 0.30}]]
        set x $join_x($kind,$letter)
        rect metal3 [expr {$x - 0.30}] [lindex $span($kind,$letter) 0] [expr {$x + 0.30}] [lindex $span($kind,$letter) 1]
    }
}

# Substrate-tie ring
if {[catch {tie_ring ptap_piece ptap_corner $width $height} message]} {
    refuse $message
}

# Ports on metal of this cell, and the pair's drains named for the extraction
set ports [groups::ports pair_cascode]
proc port_on {name type x1 y1 x2 y2} {
    set index [expr {[lsearch -exact $::ports $name] + 1}]
    if {!$index} {
        refuse "the cell has no port $name"
    }
    pin $name $index $type $x1 $y1 $x2 $y2
}
proc column_box {kind letter} {
    set x $::join_x($kind,$letter)
    list [expr {$x - 0.30}] [lindex $::span($kind,$letter) 0] [expr {$x + 0.30}] [lindex $::span($kind,$letter) 1]
}

port_on $gate(pair,A) metal3 {*}[column_box G A]
port_on $gate(pair,B) metal3 {*}[column_box G B]
foreach letter {A B} {
    port_on $drain(cascode,$letter) metal2 [expr {$cascode_x + 0.30}] [expr {$drain_bus($letter) - 0.30}] \
        [expr {$cascode_x + $row_width - 0.30}] [expr {$drain_bus($letter) + 0.30}]
}
port_on $gate(cascode,A) metal1 [expr {$first_unit + [lindex $gate_metal 0]}] $gate_low \
    [expr {$last_unit + [lindex $gate_metal 1]}] $gate_high
port_on $source(pair,A) metal3 {*}[column_box S B]
rect metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
port_on VSS metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
foreach letter {A B} {
    box {*}[lmap value [column_box d $letter] {um $value}]
    label $drain(pair,$letter) FreeSans 0.1um 0 0 0 c metal3
    select clear
}

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
