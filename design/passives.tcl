# The capacitor array's unit grid and R1's string, from the amplifier's design source.
# The tilers and cells/gen_passives.tcl both read them, so layout and schematic agree.

source [file join [file dirname [info script]] pair.tcl]

namespace eval passives {
    # Top and bottom plate of each kind of unit; dummies have both plates on VDD
    variable plates {C {NZ OUT} 1 {O1 VDD} 2 {X VDD} D {VDD VDD}}
}

# The cmim unit, rhigh segment and unit counts of a design source, checked
proc passives::load {path} {
    set design [pair::read_source $path amp]
    foreach key {cmim rhigh c3 c1 c2 r1} {
        if {![dict exists $design $key]} {
            pair::fail $path "key '$key' is missing"
        }
    }
    foreach key {c3 c1 c2 r1} {
        set count [dict get $design $key]
        if {![string is integer -strict $count] || $count < 1} {
            pair::fail $path "$key must be a whole number of at least 1, not '$count'"
        }
    }
    foreach key {cmim rhigh} {
        foreach size {w l} {
            set value [expr {[dict exists $design $key $size] ? [dict get $design $key $size] : ""}]
            if {![string is double -strict $value] || $value <= 0} {
                pair::fail $path "$key must give a positive $size in um, not '$value'"
            }
        }
    }
    return $design
}

# Rows of the array from the top, one letter a unit: C for C3, 1 for C1, 2 for C2 and D for a
# dummy. C3 fills a square-ish core, split in two halves about a middle row that holds C1 and
# C2 side by side at its centre, and a ring of dummies closes the whole.
proc passives::grid {design} {
    set c3 [dict get $design c3]
    set c1 [dict get $design c1]
    set c2 [dict get $design c2]
    set columns [expr {max(int(ceil(sqrt($c3))), $c1 + $c2)}]
    if {($columns - $c1 - $c2) % 2} {
        incr columns
    }
    set rows_c3 [expr {int(ceil(double($c3) / $columns))}]

    set core {}
    set left $c3
    for {set row 0} {$row < $rows_c3} {incr row} {
        set units [expr {min($left, $columns)}]
        set pad [expr {$columns - $units}]
        lappend core [string repeat D [expr {$pad / 2}]][string repeat C $units][string repeat D [expr {$pad - $pad / 2}]]
        incr left -$units
    }
    set side [expr {($columns - $c1 - $c2) / 2}]
    set middle [string repeat D $side][string repeat 1 $c1][string repeat 2 $c2][string repeat D $side]
    set upper [expr {($rows_c3 + 1) / 2}]
    set rows [concat [lrange $core 0 [expr {$upper - 1}]] [list $middle] [lrange $core $upper end]]

    set width [expr {$columns + 2}]
    set grid [list [string repeat D $width]]
    foreach row $rows {
        lappend grid D${row}D
    }
    lappend grid [string repeat D $width]
    return $grid
}

# The design source for a tiler of the passive whose leaf KEY (cmim, rhigh) it names
proc passives::load_for_leaf {path key} {
    set design [passives::load $path]
    if {![dict exists $design leaves $key]} {
        error "$path: key 'leaves $key' is missing"
    }
    return $design
}
