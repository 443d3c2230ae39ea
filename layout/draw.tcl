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
