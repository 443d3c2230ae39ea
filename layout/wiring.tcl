#!/usr/bin/env tclsh
# Wiring capacitance of nets in an extracted netlist.
# usage: tclsh layout/wiring.tcl [-substrate NODE] NETLIST CELL NET [NET...]

namespace eval wiring {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

if {$wiring::root ni $auto_path} {
    lappend auto_path $wiring::root
}
package require vouch
source [file join $wiring::root rules files.tcl]

# The net that NODE is a piece of. With parasitics "rc", Magic splits a net into NET and
# pieces NET__label..., joined by wire resistors.
proc wiring::net_of {node} {
    if {[regexp {^(.+?)__label} $node -> net]} {
        return $net
    }
    return $node
}

# Subcircuit CELL of the netlist at PATH as a dict of its substrate net, its nets and its
# capacitors (first net, second net, fF, where). The substrate is the node that
# "Rsubstrate NODE 0" names; without that line it is tied to a net of the cell, SUBSTRATE
# when given, or else VSS.
proc wiring::read {path cell {substrate {}}} {
    set netlist [vouch::netlist::read [read_file $path netlist] $path]
    if {![dict exists $netlist circuits $cell]} {
        error "$path: no subcircuit $cell"
    }
    set circuit [dict get $netlist circuits $cell]

    set nets [dict create]
    foreach port [dict get $circuit ports] {
        dict set nets [net_of $port] 1
    }
    foreach instance [dict get $circuit instances] {
        foreach node [dict get $instance nets] {
            dict set nets [net_of $node] 1
        }
    }

    set capacitors {}
    set tied {}
    foreach element [dict get $circuit others] {
        set line [dict get $element line]
        set where [dict get $element where]
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            C* {
                if {[llength $words] != 4} {
                    error "$where: capacitor line '$line' does not read as C NODE NODE VALUE"
                }
                lassign $words - first second value
                set farad [vouch::units::number $value "$where: capacitance in '$line'"]
                if {$farad < 0} {
                    error "$where: capacitance in '$line' is negative"
                }
                set first [net_of $first]
                set second [net_of $second]
                dict set nets $first 1
                dict set nets $second 1
                lappend capacitors [list $first $second [expr {$farad * 1e15}] $where]
            }
            Rsubstrate {
                if {[llength $words] < 3 || [lindex $words 2] ne "0"} {
                    error "$where: '$line' does not read as Rsubstrate NODE 0"
                }
                lappend tied [lindex $words 1]
            }
            Rw* {
                # A wire resistor joins two pieces of one net; anything else would merge two nets
                if {[llength $words] != 4} {
                    error "$where: wire resistor line '$line' does not read as R NODE NODE VALUE"
                }
                lassign $words - first second
                if {[net_of $first] ne [net_of $second]} {
                    error "$where: wire resistor '$line' joins $first and $second, which are no pieces of one net"
                }
                dict set nets [net_of $first] 1
            }
            Rfloat* {
                if {[llength $words] != 4} {
                    error "$where: '$line' does not read as R NODE NODE VALUE"
                }
            }
            default {
                error "$where: '$line' is no capacitor, wire resistor or substrate tie"
            }
        }
    }

    set tied [lsort -unique $tied]
    if {[llength $tied] > 1} {
        error "$path: $cell ties the substrate to [join $tied { and }]"
    }
    if {[llength $tied]} {
        set node [lindex $tied 0]
        if {$substrate ne {} && $substrate ne $node} {
            error "$path: the substrate of $cell is $node, not $substrate"
        }
        set substrate $node
    } elseif {$substrate eq {}} {
        set substrate VSS
    }
    if {![dict exists $nets $substrate]} {
        error "$path: $cell has no Rsubstrate line and no net $substrate to tie the substrate to"
    }
    dict create path $path cell $cell substrate $substrate nets [dict keys $nets] capacitors $capacitors
}

# NET's wiring in the netlist that read gave, in fF: the total, the part to the substrate
# (or to ground), each other net's part, and the capacitance between pieces of NET itself,
# which loads nothing and is left out of the total
proc wiring::net {netlist net} {
    if {$net ni [dict get $netlist nets]} {
        error "[dict get $netlist path]: no net $net in [dict get $netlist cell]"
    }
    set substrate [dict get $netlist substrate]
    set to_substrate 0.0
    set others {}
    set same 0.0
    set found 0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second femto
        if {$first ne $net && $second ne $net} {
            continue
        }
        if {$first eq $second} {
            set same [expr {$same + $femto}]
            continue
        }
        incr found
        set other [expr {$first eq $net ? $second : $first}]
        if {$other eq $substrate || $other eq "0"} {
            set to_substrate [expr {$to_substrate + $femto}]
        } else {
            dict set others $other [expr {([dict exists $others $other] ? [dict get $others $other] : 0.0) + $femto}]
        }
    }
    if {!$found} {
        error "[dict get $netlist path] holds no capacitor on $net"
    }
    set sorted {}
    foreach other [lsort [dict keys $others]] {
        dict set sorted $other [dict get $others $other]
    }
    set total [expr {$to_substrate + [tcl::mathop::+ 0.0 {*}[dict values $sorted]]}]
    dict create total $total substrate $to_substrate others $sorted same $same
}

# One line for NET, its other nets largest first
proc wiring::line {cell net wiring substrate} {
    set others [lsort -real -decreasing -stride 2 -index 1 [dict get $wiring others]]
    set parts [lmap {other femto} $others {format "%s %.2f" $other $femto}]
    if {![llength $parts]} {
        set parts none
    }
    format "%s: %s wiring %.2f fF, %.2f fF to the substrate (%s), to other nets %s; %.2f fF between its own pieces left out" \
        $cell $net [dict get $wiring total] [dict get $wiring substrate] $substrate [join $parts {, }] [dict get $wiring same]
}

# The net of WIRINGS (net to wiring) with the largest total, the first named on a tie
proc wiring::largest {wirings} {
    set best {}
    dict for {net wiring} $wirings {
        if {$best eq {} || [dict get $wiring total] > [dict get $wirings $best total]} {
            set best $net
        }
    }
    return $best
}

proc wiring::main {arguments} {
    set substrate {}
    if {[lindex $arguments 0] eq "-substrate"} {
        set arguments [lassign $arguments - substrate]
    }
    if {[llength $arguments] < 3} {
        error "usage: tclsh layout/wiring.tcl \[-substrate NODE\] NETLIST CELL NET \[NET...\]"
    }
    set nets [lassign $arguments path cell]
    set netlist [read $path $cell $substrate]
    set wirings {}
    foreach net $nets {
        dict set wirings $net [net $netlist $net]
    }
    dict for {net wiring} $wirings {
        puts [line $cell $net $wiring [dict get $netlist substrate]]
    }
    set best [largest $wirings]
    puts [format "%s: largest %s, %.2f fF" $cell $best [dict get $wirings $best total]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} message]} {
        puts stderr "wiring: $message"
        exit 1
    }
}
