# Vouch: sizing of weak- and moderate-inversion stages on IHP SG13G2 from the inversion coefficient

package require Tcl 8.6
package provide vouch 0.1

namespace eval vouch {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

foreach part {units kit spice corners grid i0 size sweep} {
    source [file join $vouch::home $part.tcl]
}
