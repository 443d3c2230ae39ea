# Vouch: sizing of weak- and moderate-inversion stages on IHP SG13G2 from the inversion coefficient

package require Tcl 8.6
package provide vouch 0.1

namespace eval vouch {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

# A dict of named fields, as a role or a sweep file gives them: WHAT names it in the errors
proc vouch::check_dict {value keys required what} {
    if {[catch {dict size $value}]} {
        error "$what must be a dict of [join $keys {, }]"
    }
    dict for {key -} $value {
        if {$key ni $keys} {
            error "$what: unknown key '$key' (known: [join $keys {, }])"
        }
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
}

foreach part {units kit spice netlist corners grid i0 size bench pool sweep search study} {
    source [file join $vouch::home $part.tcl]
}
