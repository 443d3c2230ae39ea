# Numbers as a user or a simulator writes them

namespace eval vouch::units {
    variable decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable suffixes {f -15 p -12 n -9 u -6 m -3 k 3 meg 6}
    variable largest 1e300
    variable smallest 1e-300

    # Simulator data: no leading zero that expr would read as octal, and an exponent
    # of at most two digits, so that every value stays finite and nonzero in a double
    variable plain {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]{1,2})?}
}

# True when every element of VALUES is a plain number
proc vouch::units::all_plain {values} {
    variable plain
    regexp "^(?:$plain )*$plain\$" [join $values " "]
}

# Fails on the first element of VALUES that is no plain number, quoting it between BEFORE and AFTER
proc vouch::units::require_plain {values before after} {
    variable plain
    if {![all_plain $values]} {
        set bad [lsearch -inline -not -regexp $values "^$plain\$"]
        error "$before'$bad'$after"
    }
}

# The value of a decimal number, or {} for hex, NaN, Inf, or a value that over- or underflows.
# scan reads 010 as ten, where expr would read it as octal eight.
proc vouch::units::value {text} {
    variable decimal
    variable largest
    variable smallest
    if {![regexp "^$decimal\$" $text] || [scan $text %g%s value rest] != 1} {
        return {}
    }
    if {abs($value) >= $largest || ($value != 0 && abs($value) < $smallest)} {
        return {}
    }
    if {$value == 0 && [regexp {[1-9]} [regsub {[eE].*$} $text {}]]} {
        return {}
    }
    return $value
}

proc vouch::units::is_number {text} {
    expr {[value $text] ne {}}
}

# A plain number, or one with an SI suffix such as 125n
proc vouch::units::number {text what} {
    variable decimal
    variable suffixes
    set text [string trim $text]
    set result [value $text]
    if {$result eq {} && [regexp -nocase "^($decimal)(meg|\[fpnumk\])\$" $text -> mantissa suffix]} {
        set mantissa [value $mantissa]
        if {$mantissa ne {}} {
            # dividing by an exact power of ten keeps 125n at 1.25e-7
            set power [dict get $suffixes [string tolower $suffix]]
            set scaled [expr {$power < 0 ? $mantissa / 10.0 ** -$power : $mantissa * 10.0 ** $power}]
            set result [value $scaled]
        }
    }
    if {$result eq {}} {
        error "$what: '$text' is not a number"
    }
    return $result
}

proc vouch::units::positive {text what} {
    set value [number $text $what]
    if {$value <= 0} {
        error "$what: '$text' must be greater than zero"
    }
    return $value
}
