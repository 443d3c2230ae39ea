# Numbers as a user or a simulator writes them

namespace eval vouch::units {
    variable decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
}

# True for a finite decimal number; hex, NaN and Inf are refused
proc vouch::units::is_number {text} {
    variable decimal
    if {![regexp "^$decimal\$" $text]} {
        return 0
    }
    expr {abs(double($text)) < 1e300}
}

# A plain number, or one with an SI suffix such as 125n
proc vouch::units::number {text what} {
    variable decimal
    variable suffixes
    set text [string trim $text]
    if {[is_number $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase "^($decimal)(meg|\[fpnumk\])\$" $text -> mantissa suffix]} {
        return [expr {$mantissa * [dict get $suffixes [string tolower $suffix]]}]
    }
    error "$what: '$text' is not a number"
}

proc vouch::units::positive {text what} {
    set value [number $text $what]
    if {$value <= 0} {
        error "$what: '$text' must be greater than zero"
    }
    return $value
}
