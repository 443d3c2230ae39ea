# Reading a design source, and the input pair's common-centroid pattern

namespace eval pair {}

proc pair::fail {path message} {
    error "$path: $message"
}

# The value of VARIABLE after a design source runs in a safe interpreter
proc pair::read_source {path variable} {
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
    if {![$reader eval [list info exists $variable]]} {
        interp delete $reader
        pair::fail $path "sets no $variable dict"
    }
    set value [$reader eval [list set $variable]]
    interp delete $reader
    return $value
}

# ROWS must hold FINGERS of each side A and B, in rows of one length, about one centroid
proc pair::check {path fingers rows} {
    if {[llength $rows] < 1} {
        pair::fail $path "the pattern holds no rows"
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

# Instance lines of the pattern ROWS with a dummy at each row end. PREFIX maps each of
# A, B and D to the start of its instance names, NETS to its drain, gate, source and bulk.
proc pair::instances {rows prefix nets device} {
    set lines {}
    set row_number 0
    foreach row $rows {
        incr row_number
        set column 0
        foreach side [concat D [split $row ""] D] {
            lappend lines "[dict get $prefix $side]_r${row_number}c${column} [dict get $nets $side] $device"
            incr column
        }
    }
    return $lines
}
