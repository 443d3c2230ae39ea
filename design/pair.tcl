# Reading and checking a common-centroid pair design (design/input_pair.tcl)

namespace eval pair {}

proc pair::fail {path message} {
    error "$path: $message"
}

proc pair::load {path} {
    if {![file readable $path]} {
        pair::fail $path "design source not found"
    }
    set reader [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        pair::fail $path "does not read as Tcl: $message"
    }
    if {![$reader eval {info exists input_pair}]} {
        interp delete $reader
        pair::fail $path "sets no input_pair dict"
    }
    set design [$reader eval {set input_pair}]
    interp delete $reader
    pair::check $path $design
    return $design
}

proc pair::check {path design} {
    if {[catch {dict size $design}]} {
        pair::fail $path "input_pair is not a dict"
    }
    foreach key {unit dummy w l fingers rows} {
        if {![dict exists $design $key]} {
            pair::fail $path "key '$key' is missing"
        }
    }
    foreach key {w l} {
        set value [dict get $design $key]
        if {![string is double -strict $value] || $value <= 0} {
            pair::fail $path "$key must be a positive number of microns, not '$value'"
        }
    }
    set fingers [dict get $design fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        pair::fail $path "fingers must be a positive whole number, not '$fingers'"
    }
    set rows [dict get $design rows]
    if {[llength $rows] < 1} {
        pair::fail $path "rows is empty"
    }
    set length [string length [lindex $rows 0]]
    set count(A) 0
    set count(B) 0
    foreach row $rows {
        if {![regexp {^[AB]+$} $row]} {
            pair::fail $path "row '$row' holds a letter other than A and B"
        }
        if {[string length $row] != $length} {
            pair::fail $path "rows differ in length"
        }
        foreach side [split $row ""] {
            incr count($side)
        }
    }
    foreach side {A B} {
        if {$count($side) != $fingers} {
            pair::fail $path "the rows hold $count($side) fingers of $side, not $fingers"
        }
    }
    pair::check_centroid $path $rows
}

# Both sides must share one centroid, in finger pitches from the middle.
proc pair::check_centroid {path rows} {
    set sum(A,x) 0
    set sum(A,y) 0
    set sum(B,x) 0
    set sum(B,y) 0
    set row_index 0
    foreach row $rows {
        set column 0
        foreach side [split $row ""] {
            incr sum($side,x) $column
            incr sum($side,y) $row_index
            incr column
        }
        incr row_index
    }
    if {$sum(A,x) != $sum(B,x) || $sum(A,y) != $sum(B,y)} {
        pair::fail $path "the pattern [join $rows /] is not common-centroid"
    }
}
