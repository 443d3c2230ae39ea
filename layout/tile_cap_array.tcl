# Tiles the capacitor array (C3, C1, C2 and dummies) from cmim_unit into build/gds/cap_array.gds.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tile_cap_array.tcl
# CAP_DESIGN and CAP_GDS name another design source and output, for the tests.

set cell cap_array
set prefix CAP
source layout/tiler.tcl
source design/passives.tcl
if {[catch {passives::load_for_leaf $design_path cmim} design]} {
    refuse $design
}
set unit [dict get $design leaves cmim]
set grid [passives::grid $design]

# Leaf geometry in um, read off cmim_unit.mag; the origin is the MIM's lower left corner
set plate {-0.60 5.60}
set tab {1.50 3.50}
set tab_top 7.60

# Pitches leave 0.8 um of Metal5 between plates and 3.8 um channels between rows, where a
# TopMetal1 bus 1.7 um clear of both rows' top plates fits above one row and a Metal4 bus
# under the next row's Metal5 tabs
set pitch_x 7.00
set pitch_y 10.00
set top_bus {6.50 8.50}
set bottom_bus {-2.50 -0.70}
set via4_area {-2.10 -1.10}
set tie_metal5 {5.60 7.00}
set tie_via {5.80 6.80}
set strap_width 2.00
set strap_space 0.40
set extract_step 7.00
set top_strap_width 2.40
set landing 3.30

proc top_net {kind} {
    return [lindex [dict get $passives::plates $kind] 0]
}

proc bottom_net {kind} {
    return [lindex [dict get $passives::plates $kind] 1]
}

load cap_array
set rows [llength $grid]
set columns [string length [lindex $grid 0]]
foreach row $grid {
    if {[string length $row] != $columns} {
        refuse "the grid's rows differ in length: [join $grid /]"
    }
}
set width_x [expr {($columns - 1) * $pitch_x + 5.0}]
set centre [expr {$width_x / 2.0}]

# The OUT straps stand off so that the cell is a whole number of Magic's extraction steps
# wide (step in the kit's extract section). A hierarchical extraction then cuts the two
# halves alike, and O1 and X read the same wiring; at 74 um they read 0.76 and 0.90 fF
# to the substrate.
set least [expr {$width_x - 2 * ([lindex $plate 0] - $strap_space - $strap_width)}]
set steps [expr {int(ceil($least / $extract_step - 1e-9))}]
set left [expr {$centre - $steps * $extract_step / 2.0}]
set right [expr {2 * $centre - $left}]
set top_edge [expr {($rows - 1) * $pitch_y + $tab_top}]

proc origin_x {column} {
    return [expr {$column * $::pitch_x}]
}

proc origin_y {row} {
    return [expr {($::rows - 1 - $row) * $::pitch_y}]
}

proc kind {row column} {
    return [string index [lindex $::grid $row] $column]
}

# Units, grid row 0 at the top
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place $unit 0 [origin_x $column] [origin_y $row]
    }
}

# Dummies: top plate down to its own bottom plate through TopVia1 beside the MIM
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set kind [kind $row $column]
        if {[top_net $kind] ne [bottom_net $kind]} {
            continue
        }
        set x [origin_x $column]
        set y [origin_y $row]
        rect metal5 [expr {$x + [lindex $tab 0]}] [expr {$y + [lindex $tie_metal5 0]}] \
            [expr {$x + [lindex $tab 1]}] [expr {$y + [lindex $tie_metal5 1]}]
        rect via5 [expr {$x + 2.0}] [expr {$y + [lindex $tie_via 0]}] \
            [expr {$x + 3.0}] [expr {$y + [lindex $tie_via 1]}]
    }
}

# VDD bottom plates joined on Metal5 to their neighbours: the dummy ring, the middle row
# with C1 and C2, and the dummies that pad a short C3 row
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[bottom_net [kind $row $column]] ne "VDD"} {
            continue
        }
        set x [origin_x $column]
        set y [origin_y $row]
        if {$column + 1 < $columns && [bottom_net [kind $row [expr {$column + 1}]]] eq "VDD"} {
            rect metal5 [expr {$x + [lindex $plate 1]}] [expr {$y + [lindex $plate 0]}] \
                [expr {$x + $pitch_x + [lindex $plate 0]}] [expr {$y + [lindex $plate 1]}]
        }
        if {$row + 1 < $rows && [bottom_net [kind [expr {$row + 1}] $column]] eq "VDD"} {
            rect metal5 [expr {$x + [lindex $plate 0]}] [expr {$y - $pitch_y + [lindex $plate 1]}] \
                [expr {$x + [lindex $plate 1]}] [expr {$y + [lindex $plate 0]}]
        }
    }
}

# C3: a TopMetal1 bus over each row's top plates in the channel above it, and a Metal4 bus
# under its Metal5 tabs in the channel below it
set c3_rows {}
for {set row 0} {$row < $rows} {incr row} {
    set first [string first C [lindex $grid $row]]
    if {$first < 0} {
        continue
    }
    set last [string last C [lindex $grid $row]]
    if {[string range [lindex $grid $row] $first $last] ne [string repeat C [expr {$last - $first + 1}]]} {
        refuse "row $row splits its C3 units: [lindex $grid $row]"
    }
    set bus_left [expr {[origin_x $first] + [lindex $tab 0]}]
    set bus_right [expr {[origin_x $last] + [lindex $tab 1]}]
    if {$bus_left > $centre - 1.0 || $bus_right < $centre + 1.0} {
        refuse "row $row's C3 units do not reach the array's centre: [lindex $grid $row]"
    }
    lappend c3_rows $row
    set y [origin_y $row]
    rect metal6 $bus_left [expr {$y + [lindex $top_bus 0]}] $bus_right [expr {$y + [lindex $top_bus 1]}]
    rect via6 [expr {$centre - 1.0}] [expr {$y + [lindex $top_bus 0]}] \
        [expr {$centre + 1.0}] [expr {$y + [lindex $top_bus 1]}]

    rect metal4 $left [expr {$y + [lindex $bottom_bus 0]}] $right [expr {$y + [lindex $bottom_bus 1]}]
    for {set column $first} {$column <= $last} {incr column} {
        set x [origin_x $column]
        rect via4 [expr {$x + 2.0}] [expr {$y + [lindex $via4_area 0]}] \
            [expr {$x + 3.0}] [expr {$y + [lindex $via4_area 1]}]
    }
}
if {![llength $c3_rows]} {
    refuse "the grid holds no C3 unit"
}

# NZ: one TopMetal2 strap down the array's axis joins the TopMetal1 buses, clear of the
# substrate; OUT: a Metal4 strap outside each side joins the Metal4 buses
set nz_bottom [expr {[origin_y [lindex $c3_rows end]] + [lindex $top_bus 0]}]
rect metal7 [expr {$centre - $top_strap_width / 2}] $nz_bottom [expr {$centre + $top_strap_width / 2}] $top_edge
set out_bottom [expr {[origin_y [lindex $c3_rows end]] + [lindex $bottom_bus 0]}]
set out_top [expr {[origin_y [lindex $c3_rows 0]] + [lindex $bottom_bus 1]}]
foreach x [list $left [expr {$right - $strap_width}]] {
    rect metal4 $x $out_bottom [expr {$x + $strap_width}] $out_top
}

# C1 and C2: a TopMetal1 pad over the tabs, widened away from the axis to a TopVia2, and
# TopMetal2 from there out to the array's side, so the two are mirror images
set signal_pins {}
for {set row 0} {$row < $rows} {incr row} {
    array unset span
    for {set column 0} {$column < $columns} {incr column} {
        set net [top_net [kind $row $column]]
        if {$net in {NZ VDD}} {
            continue
        }
        set x1 [expr {[origin_x $column] + [lindex $tab 0]}]
        set x2 [expr {[origin_x $column] + [lindex $tab 1]}]
        if {[info exists span($net)]} {
            set span($net) [list [expr {min([lindex $span($net) 0], $x1)}] [expr {max([lindex $span($net) 1], $x2)}]]
        } else {
            set span($net) [list $x1 $x2]
        }
    }
    set y [origin_y $row]
    set y1 [expr {$y + [lindex $top_bus 0]}]
    set y2 [expr {$y + [lindex $top_bus 1]}]
    foreach net [lsort [array names span]] {
        lassign $span($net) x1 x2
        if {$x1 < $centre && $x2 > $centre} {
            refuse "$net's units straddle the array's axis in row $row"
        }
        if {$x2 < $centre} {
            set pad_left [expr {$x1 - $landing}]
            rect metal6 $pad_left $y1 $x2 $y2
            rect via6 $pad_left $y1 [expr {$pad_left + 2.0}] $y2
            rect metal7 $left [expr {$y1 - 0.1}] [expr {$pad_left + 2.1}] [expr {$y2 + 0.1}]
            lappend signal_pins $net [list $left [expr {$y1 - 0.1}] [expr {$left + $strap_width}] [expr {$y2 + 0.1}]]
        } else {
            set pad_right [expr {$x2 + $landing}]
            rect metal6 $x1 $y1 $pad_right $y2
            rect via6 [expr {$pad_right - 2.0}] $y1 $pad_right $y2
            rect metal7 [expr {$pad_right - 2.1}] [expr {$y1 - 0.1}] $right [expr {$y2 + 0.1}]
            lappend signal_pins $net [list [expr {$right - $strap_width}] [expr {$y1 - 0.1}] $right [expr {$y2 + 0.1}]]
        }
    }
}

# Ports, on metal of this cell
pin NZ 1 metal7 [expr {$centre - $top_strap_width / 2}] [expr {$top_edge - $strap_width}] \
    [expr {$centre + $top_strap_width / 2}] $top_edge
pin OUT 2 metal4 $left $out_bottom [expr {$left + $strap_width}] [expr {$out_bottom + $strap_width}]
set index 3
foreach net {O1 X} {
    if {![dict exists $signal_pins $net]} {
        refuse "the grid gives $net no unit"
    }
    pin $net $index metal7 {*}[dict get $signal_pins $net]
    incr index
}
# VDD on the ring's Metal5 between the two lowest dummies of the first column
set y1 [expr {[origin_y [expr {$rows - 1}]] + [lindex $plate 1]}]
set y2 [expr {[origin_y [expr {$rows - 2}]] + [lindex $plate 0]}]
rect metal5 [lindex $plate 0] $y1 [lindex $plate 1] $y2
pin VDD 5 metal5 [lindex $plate 0] $y1 [lindex $plate 1] $y2

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
