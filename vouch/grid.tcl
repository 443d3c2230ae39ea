# Exponential ranges at exactly two points per decade

namespace eval vouch::grid {
    variable most 200
}

# start * 10^(k/2) for k = 0, 1, ... up to stop
proc vouch::grid::expo {start stop} {
    set first [vouch::units::number $start "grid start"]
    set last [vouch::units::number $stop "grid stop"]
    if {$first <= 0} {
        error "grid start $start must be greater than zero"
    }
    if {$last < $first} {
        error "grid stop $stop lies below the start $start"
    }
    variable most
    # The end point of a range such as 0.003 to 300 comes out a few ulp high
    set steps [expr {floor(2.0 * (log10($last) - log10($first)) + 1e-9)}]
    if {$steps + 1 > $most} {
        error "grid from $start to $stop has [format %.0f [expr {$steps + 1}]] points, more than $most"
    }
    set steps [expr {int($steps)}]
    set values {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend values [expr {$first * 10.0 ** ($k / 2.0)}]
    }
    return $values
}
