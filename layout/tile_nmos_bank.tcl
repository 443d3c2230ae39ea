# Tiles the NMOS mirror bank and its cascode row into build/gds/nmos_bank.gds.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tile_nmos_bank.tcl
# GROUPS_DESIGN and GROUPS_GDS name another design source and output, for the tests.

set cell nmos_bank
source layout/group_tiler.tcl

# Leaf geometry in um, read off the unit's .mag file (its dummy has the same outline). The
# origin is the channel's lower left corner, with the gate strip below it and the tie strip
# along the top; contact is the height of the source and drain metal.
set leaves {
    hvn_unit_10u {width 11.80 bottom -0.80 top 1.60 source {0.40 0.70} drain {11.10 11.40}
        contact {0.05 0.45} gate_x {0.92 10.88} gate_y {-0.69 -0.39}
        tie_diffusion 1.10 tie_metal 1.20}
    hvn_unit_3u {width 4.80 bottom -0.80 top 6.10 source {0.40 0.70} drain {4.10 4.40}
        contact {0.15 4.85} gate_x {0.92 3.88} gate_y {-0.69 -0.39}
        tie_diffusion 5.60 tie_metal 5.70}
}
set piece_length 2.40
set ring_width 0.60

# Metal2 buses and Metal3 joins, 0.3 um wide at a 0.6 um pitch, the narrowest that the vias
# allow, to keep OUT's wiring small
set track_width 0.30
set bus_pitch 0.60
set column_pitch 0.70
set column_offset 0.80
set bottom_clearance 0.60
set over_finger_pitch 1.20
set over_finger_inset 0.45

# OUT loads the second stage, so its channel buses keep 1.2 um from their neighbours. This
# halves OUT's wiring for two more ring pieces of height, and wider gaps gain little.
set spaced_nets {OUT}
set spaced_gap 1.20

set half [expr {$track_width / 2.0}]

# A rectangle from any two opposite corners
proc area {type x1 y1 x2 y2} {
    rect $type [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc via {type x y} {
    area $type [expr {$x - $::half}] [expr {$y - $::half}] [expr {$x + $::half}] [expr {$y + $::half}]
}

# A track of the bus width along a line, its ends grown by half the width
proc track {type x1 y1 x2 y2} {
    area $type [expr {min($x1, $x2) - $::half}] [expr {min($y1, $y2) - $::half}] \
        [expr {max($x1, $x2) + $::half}] [expr {max($y1, $y2) + $::half}]
}

proc middle {range} {
    expr {([lindex $range 0] + [lindex $range 1]) / 2.0}
}

proc add_unique {list_name value} {
    upvar 1 $list_name values
    if {$value ni $values} {
        lappend values $value
    }
}

# Rows of both groups, top down
set bank [dict get $cell_groups bank]
set cascode [dict get $cell_groups bank_cascode]
if {[llength [dict get $bank rows]] % 2} {
    refuse "the tiler builds the bank in facing pairs of rows, the design has [llength [dict get $bank rows]]"
}
if {[llength [dict get $cascode rows]] != 1} {
    refuse "the tiler builds one cascode row, the design has [llength [dict get $cascode rows]]"
}
set rows {}
foreach {group style} [list $bank channel $cascode over] {
    if {![dict exists $leaves [dict get $group unit]]} {
        refuse "no geometry for leaf [dict get $group unit]"
    }
    dict for {letter device} [dict get $group devices] {
        if {[lindex $device 4] ne "VSS"} {
            refuse "device [lindex $device 0] has its bulk on [lindex $device 4], the tiler ties every bulk to VSS"
        }
    }
    foreach letters [dict get $group rows] {
        lappend rows [dict create group $group style $style letters [concat D [split $letters ""] D]]
    }
}

# Gate and bus nets of each row
set row_count [llength $rows]
for {set row 0} {$row < $row_count} {incr row} {
    set group [dict get [lindex $rows $row] group]
    set gates {}
    set nets {}
    foreach letter [dict get [lindex $rows $row] letters] {
        if {$letter eq "D"} {
            continue
        }
        lassign [dict get $group devices $letter] device drain gate source
        add_unique gates $gate
        foreach net [list $drain $source] {
            if {$net ne "VSS"} {
                add_unique nets $net
            }
        }
    }
    if {[llength $gates] != 1} {
        refuse "row [expr {$row + 1}] holds the gates [join $gates {, }], the tiler draws one gate line a row"
    }
    lset rows $row [dict merge [lindex $rows $row] [dict create gate [lindex $gates 0] nets $nets]]
}

proc connections {row net} {
    set group [dict get $row group]
    set count 0
    foreach letter [dict get $row letters] {
        if {$letter ne "D"} {
            lassign [dict get $group devices $letter] device drain gate source
            incr count [expr {($drain eq $net) + ($source eq $net)}]
        }
    }
    return $count
}

# Channel buses of each facing pair, top down: the upper row's, then one net shared by both
# (the one with the most contacts), then the lower row's
set channels {}
for {set row 0} {$row < [llength [dict get $bank rows]]} {incr row 2} {
    set upper [lindex $rows $row]
    set lower [lindex $rows [expr {$row + 1}]]
    set shared {}
    set most 0
    foreach net [dict get $upper nets] {
        if {$net in [dict get $lower nets]} {
            set count [expr {[connections $upper $net] + [connections $lower $net]}]
            if {$count > $most} {
                set shared $net
                set most $count
            }
        }
    }
    set buses {}
    foreach net [dict get $upper nets] {
        if {$net ne $shared} {
            lappend buses [list $net upper]
        }
    }
    if {$shared ne ""} {
        lappend buses [list $shared both]
    }
    foreach net [dict get $lower nets] {
        if {$net ne $shared} {
            lappend buses [list $net lower]
        }
    }

    # offsets of the bus centres below the upper row's gate line, the lower row's gate line last
    set offsets {}
    set offset 0.0
    set previous [dict get $upper gate]
    foreach net [concat [lmap entry $buses {lindex $entry 0}] [list [dict get $lower gate]]] {
        set offset [expr {$offset - $bus_pitch}]
        if {$previous in $spaced_nets || $net in $spaced_nets} {
            set offset [expr {$offset - $spaced_gap + $bus_pitch - $track_width}]
        }
        lappend offsets $offset
        set previous $net
    }
    lappend channels [dict create upper $row buses $buses offsets $offsets]
}

# Row origins, top down from the top of the ring's inside. A facing pair leaves its channel
# between the gate strips; pairs and the cascode row abut tie strip to tie strip.
set top 0.0
set origins {}
set channel_index 0
for {set row 0} {$row < $row_count} {incr row} {
    set geometry [dict get $leaves [dict get [lindex $rows $row] group unit]]
    if {$row % 2 == 0 || [dict get [lindex $rows $row] style] eq "over"} {
        set origin [expr {$top - [dict get $geometry top]}]
        lappend origins $origin
        set sense 1
    } else {
        set gate_middle [middle [dict get $geometry gate_y]]
        set lower_gate [lindex [dict get [lindex $channels $channel_index] offsets] end]
        set origin [expr {[lindex $origins end] + 2 * $gate_middle + $lower_gate}]
        lappend origins $origin
        incr channel_index
        set sense -1
        set top [expr {$origin - [dict get $geometry top]}]
    }
    lset rows $row [dict merge [lindex $rows $row] [dict create sense $sense]]
}
set lowest [lindex $rows end]
set depth [expr {$bottom_clearance - [lindex $origins end] - [dict get $leaves [dict get $lowest group unit] bottom]}]
set height [expr {ceil($depth / $piece_length - 1e-9) * $piece_length}]

# Width of whole ring pieces
set row_width 0.0
foreach row $rows {
    set pitch [dict get $leaves [dict get $row group unit] width]
    set row_width [expr {max($row_width, [llength [dict get $row letters]] * $pitch)}]
}
set width [expr {ceil($row_width / $piece_length - 1e-9) * $piece_length}]
set margin [expr {floor(($width - $row_width) / 2.0 * 100.0 + 1e-6) / 100.0}]

for {set row 0} {$row < $row_count} {incr row} {
    lset rows $row [dict merge [lindex $rows $row] [dict create origin [expr {[lindex $origins $row] + $height}]]]
}

proc row_y {row y} {
    expr {[dict get $row origin] + [dict get $row sense] * $y}
}

# Bus heights
set buses {}
proc add_bus {net y} {
    lappend ::buses [dict create net $net y $y xs {}]
    return [expr {[llength $::buses] - 1}]
}
for {set row 0} {$row < $row_count} {incr row} {
    set entry [lindex $rows $row]
    set geometry [dict get $leaves [dict get $entry group unit]]
    set bus_of [dict create]
    dict set bus_of gate [add_bus [dict get $entry gate] [row_y $entry [middle [dict get $geometry gate_y]]]]
    if {[dict get $entry style] eq "over"} {
        set contact [dict get $geometry contact]
        set nets [dict get $entry nets]
        set first [expr {[lindex $contact 0] + $over_finger_inset}]
        if {$first + ([llength $nets] - 1) * $over_finger_pitch > [lindex $contact 1] - $over_finger_inset + 1e-9} {
            refuse "row [expr {$row + 1}] holds [llength $nets] source and drain nets, more than fit over its fingers"
        }
        set index 0
        foreach net $nets {
            dict set bus_of $net [add_bus $net [row_y $entry [expr {$first + $index * $over_finger_pitch}]]]
            incr index
        }
    }
    lset rows $row [dict merge $entry [dict create buses $bus_of]]
}
foreach channel $channels {
    set upper [lindex $rows [dict get $channel upper]]
    set lower_index [expr {[dict get $channel upper] + 1}]
    set lower [lindex $rows $lower_index]
    set gate_middle [middle [dict get $leaves [dict get $upper group unit] gate_y]]
    set gate_y [row_y $upper $gate_middle]
    set upper_buses [dict get $upper buses]
    set lower_buses [dict get $lower buses]
    foreach entry [dict get $channel buses] offset [lrange [dict get $channel offsets] 0 end-1] {
        lassign $entry net owner
        set bus [add_bus $net [expr {$gate_y + $offset}]]
        if {$owner ne "lower"} {
            dict set upper_buses $net $bus
        }
        if {$owner ne "upper"} {
            dict set lower_buses $net $bus
        }
    }
    lset rows [dict get $channel upper] [dict merge $upper [dict create buses $upper_buses]]
    lset rows $lower_index [dict merge $lower [dict create buses $lower_buses]]
}

proc connect {bus x} {
    set entry [lindex $::buses $bus]
    dict lappend entry xs $x
    lset ::buses $bus $entry
}

load nmos_bank

# Fingers, straps and taps
foreach entry $rows {
    set geometry [dict get $leaves [dict get $entry group unit]]
    set group [dict get $entry group]
    set pitch [dict get $geometry width]
    set orientation [expr {[dict get $entry sense] > 0 ? 0 : "v"}]
    set contact [dict get $geometry contact]
    set column 0
    foreach letter [dict get $entry letters] {
        set x [expr {$margin + $column * $pitch}]
        incr column
        if {$letter eq "D"} {
            place [dict get $group dummy] $orientation $x [dict get $entry origin]
            set terminals [list source VSS]
        } else {
            place [dict get $group unit] $orientation $x [dict get $entry origin]
            lassign [dict get $group devices $letter] device drain gate source
            set terminals [list source $source drain $drain]
            set gate_x [expr {$x + [middle [dict get $geometry gate_x]]}]
            via via1 $gate_x [row_y $entry [middle [dict get $geometry gate_y]]]
            connect [dict get $entry buses gate] $gate_x
        }
        foreach {side net} $terminals {
            set strip_x [expr {$x + [middle [dict get $geometry $side]]}]
            if {$net eq "VSS"} {
                area metal1 [expr {$strip_x - $half}] [row_y $entry [lindex $contact 1]] \
                    [expr {$strip_x + $half}] [row_y $entry [dict get $geometry tie_metal]]
                continue
            }
            set bus [dict get $entry buses $net]
            set bus_y [dict get [lindex $buses $bus] y]
            if {[dict get $entry style] eq "channel"} {
                track metal1 $strip_x [row_y $entry [lindex $contact 0]] $strip_x $bus_y
            }
            via via1 $strip_x $bus_y
            connect $bus $strip_x
        }
    }

    # tie strip out to the ring
    set row_right [expr {$margin + [llength [dict get $entry letters]] * $pitch}]
    set ends [list 0 $margin]
    if {$width - $row_right < $margin + 1e-6} {
        lappend ends $row_right $width
    }
    foreach {x1 x2} $ends {
        if {$x2 - $x1 < 1e-6} {
            continue
        }
        area hvpsubdiff $x1 [row_y $entry [dict get $geometry tie_diffusion]] $x2 [row_y $entry [dict get $geometry top]]
        area metal1 $x1 [row_y $entry [dict get $geometry tie_metal]] $x2 [row_y $entry [dict get $geometry top]]
    }
}

# Joins outside the ring: nets of the cascode row on the left, the others on the right. A net
# with several buses joins them on a Metal3 column of its own, and a net with one bus ends it
# just past the ring, clear of the columns.
set cascode_nets [concat [dict get [lindex $rows end] gate] [dict get [lindex $rows end] nets]]
set bus_count [dict create]
foreach bus $buses {
    dict incr bus_count [dict get $bus net]
}
set column_x [dict create]
set columns {left 0 right 0}
foreach entry $rows {
    foreach net [concat [dict get $entry gate] [dict get $entry nets]] {
        if {[dict exists $column_x $net] || [dict get $bus_count $net] < 2} {
            continue
        }
        set side [expr {$net in $cascode_nets ? "left" : "right"}]
        set offset [expr {$ring_width + $column_offset + [dict get $columns $side] * $column_pitch}]
        dict set column_x $net [expr {$side eq "left" ? -$offset : $width + $offset}]
        dict incr columns $side
    }
}
dict for {net count} $bus_count {
    if {$count == 1} {
        set offset [expr {$ring_width + $half}]
        dict set column_x $net [expr {$net in $cascode_nets ? -$offset : $width + $offset}]
    }
}

set pins [dict create]
dict for {net x} $column_x {
    set heights {}
    foreach bus $buses {
        if {[dict get $bus net] ne $net} {
            continue
        }
        set xs [concat [dict get $bus xs] $x]
        set y [dict get $bus y]
        track metal2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        lappend heights $y
        dict set pins $net [list metal2 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + $half}]]
    }
    if {[llength $heights] > 1} {
        foreach y $heights {
            via via2 $x $y
        }
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        track metal3 $x $low $x $high
        dict set pins $net [list metal3 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]]
    }
}

# Substrate-tie ring
if {[catch {tie_ring ptap_piece ptap_corner $width $height} message]} {
    refuse $message
}

# Ports, on metal of this cell
set index 0
foreach port [groups::ports nmos_bank] {
    incr index
    if {$port eq "VSS"} {
        rect metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
        pin VSS $index metal1 [expr {-$ring_width}] [expr {-$ring_width}] 0 0
        continue
    }
    if {![dict exists $pins $port]} {
        refuse "port $port reaches no device of the bank"
    }
    pin $port $index {*}[dict get $pins $port]
}
# Labels on the internal nets
dict for {net shape} $pins {
    if {$net ni [groups::ports nmos_bank]} {
        box [um [lindex $shape 1]] [um [lindex $shape 2]] [um [lindex $shape 3]] [um [lindex $shape 4]]
        label $net FreeSans 0.1um 0 0 0 c [lindex $shape 0]
        select clear
    }
}
puts "tile_nmos_bank: ring inside $width by $height um"

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
