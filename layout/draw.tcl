# Drawing in Magic with coordinates in um, for the tilers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

proc place {cell orientation x y} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    select clear
}

# A port on metal of the cell being drawn
proc pin {name index type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $type
    port make $index
    port class bidirectional
    port use signal
    select clear
}

# A closed ring of tie pieces (2.4 um long, 0.6 um wide) around the box from (0, 0) to
# (WIDTH, HEIGHT), both multiples of the piece length
proc tie_ring {piece corner width height} {
    set length 2.40
    set ring 0.60
    set along [expr {round($width / $length)}]
    set up [expr {round($height / $length)}]
    if {abs($along * $length - $width) > 1e-6 || abs($up * $length - $height) > 1e-6} {
        error "the ring does not close, $width by $height um is no multiple of $length um"
    }
    for {set i 0} {$i < $along} {incr i} {
        place $piece 0 [expr {$i * $length}] [expr {-$ring}]
        place $piece 0 [expr {$i * $length}] $height
    }
    for {set j 0} {$j < $up} {incr j} {
        place $piece 90 [expr {-$ring}] [expr {($j + 1) * $length}]
        place $piece 90 $width [expr {($j + 1) * $length}]
    }
    foreach {x y} [list [expr {-$ring}] [expr {-$ring}] $width [expr {-$ring}] \
                       [expr {-$ring}] $height $width $height] {
        place $corner 0 $x $y
    }
}
