# Tiles the PMOS load M5/M6 and its cascodes M7/M8 into build/gds/pmos_load.gds.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tile_pmos_load.tcl
# GROUPS_DESIGN and GROUPS_GDS name another design source and output, for the tests.

set cell pmos_load
source layout/group_tiler.tcl
set load [dict get $cell_groups load]
set cascode [dict get $cell_groups cascode_p]

# Leaf geometry in um, read off the units' .mag files (each dummy has its unit's outline). The
# origin is the channel's lower left corner, with the gate strip below it and the tie strip
# along the top; contact is the height of the source and drain metal.
set leaves {
    hvp_unit_5u {pitch 5.90 bottom -0.80 top 2.93 source {0.11 0.41} drain {5.49 5.79}
        contact {0.15 1.85} gate_x {0.47 5.43} gate_y {-0.69 -0.39}
        tie_diffusion 2.43 tie_metal 2.53}
    hvp_unit_0u5 {pitch 1.40 bottom -0.80 top 5.93 source {0.11 0.41} drain {0.99 1.29}
        contact {0.15 4.85} gate_x {0.47 0.93} gate_y {-0.69 -0.39}
        tie_diffusion 5.43 tie_metal 5.53}
}
set piece_length 2.40
set ring_width 0.60
set side_margin 0.40
set least_gap 0.80
set bottom_clearance 0.30
set track_width 0.30
set half [expr {$track_width / 2.0}]

# Metal2 buses over the cascode row, as heights above its origin. p1 (A) and p2 (B) carry
# on over the load row's drains and X over its gate line. O1 keeps 1 um from X and leaves
# the cell on the left, so no other net runs beside it for more than two fingers.
set bus_height {A 1.00 B 2.00 diode 3.10 output 4.40}

# Group checks
foreach {group unit dummy} {load hvp_unit_5u hvp_dummy_5u cascode_p hvp_unit_0u5 hvp_dummy_0u5} {
    set spec [dict get $cell_groups $group]
    if {[dict get $spec unit] ne $unit || [dict get $spec dummy] ne $dummy} {
        refuse "$design_path: group $group uses [dict get $spec unit] and [dict get $spec dummy], and the tiler draws it with $unit and $dummy only"
    }
    set rows [dict get $spec rows]
    if {[llength $rows] != 1} {
        refuse "$design_path: group $group comes in [llength $rows] rows ([join $rows /]), and the tiler places one"
    }
    if {[string first D [lindex $rows 0]] >= 0} {
        refuse "$design_path: group $group has filler dummies in [lindex $rows 0], which would short its gate line"
    }
    if {[lsort [dict keys [dict get $spec devices]]] ne {A B}} {
        refuse "$design_path: group $group holds the roles [join [dict keys [dict get $spec devices]] {, }], and the tiler draws A and B"
    }
}

# Nets of each letter, as drain, gate, source and bulk
foreach {group spec} [list load $load cascode $cascode] {
    dict for {letter device} [dict get $spec devices] {
        lassign $device - drain($group,$letter) gate($group,$letter) source($group,$letter) bulk($group,$letter)
    }
}
set supply $bulk(load,A)
set wired [expr {$gate(load,A) eq $gate(load,B) && $gate(cascode,A) eq $gate(cascode,B)
    && $source(load,A) eq $supply && $source(load,B) eq $supply
    && $bulk(cascode,A) eq $supply && $drain(load,A) ne $drain(load,B)
    && $source(cascode,A) eq $drain(load,A) && $source(cascode,B) eq $drain(load,B)
    && $drain(cascode,B) eq $gate(load,A) && $drain(cascode,A) ni [list $gate(load,A) $supply]}]
if {!$wired} {
    refuse "$design_path: the load and its cascodes are not wired as the tiler draws them, with each cascode on its own load finger's drain, B's cascode draining onto the load's gates, and the load's sources and every bulk on one net"
}
set net(A) $drain(load,A)
set net(B) $drain(load,B)
set net(diode) $gate(load,A)
set net(output) $drain(cascode,A)

# A rectangle from any two opposite corners
proc area {type x1 y1 x2 y2} {
    rect $type [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc via {x y} {
    area via1 [expr {$x - $::half}] [expr {$y - $::half}] [expr {$x + $::half}] [expr {$y + $::half}]
}

proc middle {range} {
    expr {([lindex $range 0] + [lindex $range 1]) / 2.0}
}

# A y of the leaf, in a row placed at ORIGIN as drawn (sense 1) or flipped (sense -1)
proc row_y {origin sense y} {
    expr {$origin + $sense * $y}
}

# Floorplan: the cascode row on the left, its tie strip against the ring's top, and the load
# row flipped on the right, its gate line level with X's bus over the cascodes
set load_leaf [dict get $leaves hvp_unit_5u]
set cascode_leaf [dict get $leaves hvp_unit_0u5]
set load_row [concat D [split [lindex [dict get $load rows] 0] ""] D]
set cascode_row [concat D [split [lindex [dict get $cascode rows] 0] ""] D]
set load_width [expr {[llength $load_row] * [dict get $load_leaf pitch]}]
set cascode_width [expr {[llength $cascode_row] * [dict get $cascode_leaf pitch]}]
set width [expr {ceil((2 * $side_margin + $cascode_width + $least_gap + $load_width) / $piece_length - 1e-9) * $piece_length}]
set span [expr {[dict get $cascode_leaf top] - [dict get $cascode_leaf bottom] + $bottom_clearance}]
set height [expr {ceil($span / $piece_length - 1e-9) * $piece_length}]

set cascode_x $side_margin
set cascode_origin [expr {$height - [dict get $cascode_leaf top]}]
set load_x [expr {$width - $side_margin - $load_width}]
set load_origin [expr {$cascode_origin + [dict get $bus_height diode] + [middle [dict get $load_leaf gate_y]]}]
foreach {kind y} $bus_height {
    set bus_y($kind) [expr {$cascode_origin + $y}]
}

# Every bus via must land on the strips of both rows
foreach {kind origin sense leaf} [list A $load_origin -1 $load_leaf B $load_origin -1 $load_leaf \
        A $cascode_origin 1 $cascode_leaf B $cascode_origin 1 $cascode_leaf \
        diode $cascode_origin 1 $cascode_leaf output $cascode_origin 1 $cascode_leaf] {
    set ends [lmap y [dict get $leaf contact] {row_y $origin $sense $y}]
    if {$bus_y($kind) - $half < [tcl::mathfunc::min {*}$ends] || $bus_y($kind) + $half > [tcl::mathfunc::max {*}$ends]} {
        refuse "the $kind bus at [format %.2f $bus_y($kind)] um misses the strips of a row"
    }
}
if {$load_origin - [dict get $load_leaf top] < $bottom_clearance} {
    refuse "the flipped load row reaches below the ring"
}

load pmos_load

# Metal1 from a strip's end to the row's tie rail
proc strap {origin sense x strip leaf} {
    set y1 [row_y $origin $sense [expr {[lindex [dict get $leaf contact] 1] - 0.05}]]
    set y2 [row_y $origin $sense [expr {[dict get $leaf tie_metal] + 0.05}]]
    area metal1 [expr {$x + [lindex $strip 0]}] $y1 [expr {$x + [lindex $strip 1]}] $y2
}

# Load row, flipped: sources and dummies strapped to the tie rail, drains onto p1 and p2
set pitch [dict get $load_leaf pitch]
set column 0
foreach letter $load_row {
    set x [expr {$load_x + $column * $pitch}]
    set last [expr {$column == [llength $load_row] - 1}]
    incr column
    strap $load_origin -1 $x [dict get $load_leaf source] $load_leaf
    if {$letter eq "D"} {
        place [dict get $load dummy] v $x $load_origin
        if {$last} {
            strap $load_origin -1 $x [dict get $load_leaf drain] $load_leaf
        }
        continue
    }
    place [dict get $load unit] v $x $load_origin
    set drain_x [expr {$x + [middle [dict get $load_leaf drain]]}]
    via $drain_x $bus_y($letter)
    lappend bus_x($letter) $drain_x
    lappend load_gates $x
}

# Cascode row: sources onto p1 and p2, A's drains onto O1 and B's onto X
set pitch [dict get $cascode_leaf pitch]
set column 0
foreach letter $cascode_row {
    set x [expr {$cascode_x + $column * $pitch}]
    set last [expr {$column == [llength $cascode_row] - 1}]
    incr column
    if {$letter eq "D"} {
        place [dict get $cascode dummy] 0 $x $cascode_origin
        strap $cascode_origin 1 $x [dict get $cascode_leaf [expr {$last ? "drain" : "source"}]] $cascode_leaf
        continue
    }
    place [dict get $cascode unit] 0 $x $cascode_origin
    set source_x [expr {$x + [middle [dict get $cascode_leaf source]]}]
    set drain_x [expr {$x + [middle [dict get $cascode_leaf drain]]}]
    set drain_bus [expr {$letter eq "A" ? "output" : "diode"}]
    via $source_x $bus_y($letter)
    via $drain_x $bus_y($drain_bus)
    lappend bus_x($letter) $source_x
    lappend bus_x($drain_bus) $drain_x
    lappend cascode_gates $x
}

# Gate lines in Metal1, clear of the end dummies' strips; X's bus drops onto the load's
# line at its first finger
proc gate_line {xs origin sense leaf} {
    set gate_x [dict get $leaf gate_x]
    set y1 [row_y $origin $sense [lindex [dict get $leaf gate_y] 0]]
    set y2 [row_y $origin $sense [lindex [dict get $leaf gate_y] 1]]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] + [lindex $gate_x 0]}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + [lindex $gate_x 1]}]
    area metal1 $x1 $y1 $x2 $y2
    list metal1 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}
set pins [dict create]
dict set pins $net(diode) [gate_line $load_gates $load_origin -1 $load_leaf]
dict set pins $gate(cascode,A) [gate_line $cascode_gates $cascode_origin 1 $cascode_leaf]
set tap_x [expr {[lindex [dict get $pins $net(diode)] 1] + $half}]
via $tap_x $bus_y(diode)
lappend bus_x(diode) $tap_x

# Metal2 buses; O1's runs out over the ring on the left
lappend bus_x(output) [expr {-$ring_width - $half}]
foreach kind {A B diode output} {
    set x1 [expr {[tcl::mathfunc::min {*}$bus_x($kind)] - $half}]
    set x2 [expr {[tcl::mathfunc::max {*}$bus_x($kind)] + $half}]
    area metal2 $x1 [expr {$bus_y($kind) - $half}] $x2 [expr {$bus_y($kind) + $half}]
    set bus_box($kind) [list metal2 $x1 [expr {$bus_y($kind) - $half}] $x2 [expr {$bus_y($kind) + $half}]]
}
dict set pins $net(output) $bus_box(output)

# Tie rails out to the ring: the load's on the right, the cascodes' on the left. The cascodes'
# rail also runs on across the gap between the rows, because without it Magic reports that
# parent and leaves disagree on ThickGateOx there when it writes the GDS.
foreach {x1 x2 origin sense leaf} [list [expr {$load_x + $load_width}] $width $load_origin -1 $load_leaf \
        0 $cascode_x $cascode_origin 1 $cascode_leaf \
        [expr {$cascode_x + $cascode_width}] $load_x $cascode_origin 1 $cascode_leaf] {
    area hvnsubdiff $x1 [row_y $origin $sense [dict get $leaf tie_diffusion]] $x2 [row_y $origin $sense [dict get $leaf top]]
    area metal1 $x1 [row_y $origin $sense [dict get $leaf tie_metal]] $x2 [row_y $origin $sense [dict get $leaf top]]
}

# One NWell over the ring's whole inside, so no sliver is left between the leaves' wells
rect nwell 0 0 $width $height

# NWell-tie ring
if {[catch {tie_ring ntap_piece ntap_corner $width $height} message]} {
    refuse $message
}

# Ports, on metal of this cell, and p1 and p2 named for the extraction
rect metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
dict set pins $supply [list metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0]
set ports [groups::ports pmos_load]
set index 0
foreach port $ports {
    incr index
    if {![dict exists $pins $port]} {
        refuse "port $port reaches no device of the load"
    }
    pin $port $index {*}[dict get $pins $port]
}
foreach kind {A B} {
    if {$net($kind) in $ports} {
        refuse "the load's drain $net($kind) is a port, and the tiler draws it inside"
    }
    box {*}[lmap value [lrange $bus_box($kind) 1 end] {um $value}]
    label $net($kind) FreeSans 0.1um 0 0 0 c metal2
    select clear
}
puts [format "tile_pmos_load: ring inside %.2f by %.2f um" $width $height]

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
