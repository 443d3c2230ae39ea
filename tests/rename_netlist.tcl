#!/usr/bin/env tclsh
# A copy of a schematic subcircuit with its instances and nets named as an extraction names them

source [file join [file dirname [file dirname [file normalize [info script]]]] rules files.tcl]

namespace eval rename_netlist {
    variable default_seed 24
    variable labelled {o1 x}
    variable terminals {sg13_hv_nmos 4 sg13_hv_pmos 4 cap_cmim 2 rhigh 3}
    variable piece_ohms 1m
}


# The subcircuit of TEXT as a dict: name, pins (as written) and instances, each a dict of
# name, nodes, model and params; SOURCE names the file in every error
proc rename_netlist::parse {text source} {
    variable terminals
    set name {}
    set pins {}
    set instances {}
    set seen {}
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$source:$number"
        set trimmed [string trim $line]
        if {$trimmed eq {} || [string index $trimmed 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set first [string tolower [lindex $words 0]]

        if {[string index $first 0] eq "+"} {
            error "$where: continuation line '$trimmed' cannot be read, write each instance on one line"
        }
        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                error "$where: a second .subckt, only one subcircuit can be renamed"
            }
            if {[llength $words] < 3} {
                error "$where: .subckt with no name or no pins"
            }
            set name [lindex $words 1]
            set pins [lrange $words 2 end]
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside"} {
                error "$where: .ends outside a subcircuit"
            }
            set state after
            continue
        }
        if {$state ne "inside"} {
            error "$where: '$trimmed' outside the subcircuit"
        }
        if {[string index $first 0] ne "x"} {
            error "$where: unknown element '$trimmed', only X instances of [join [dict keys $terminals] {, }] can be renamed"
        }

        set params {}
        while {[llength $words] && [string first = [lindex $words end]] >= 0} {
            set params [linsert $params 0 [lindex $words end]]
            set words [lrange $words 0 end-1]
        }
        set model [lindex $words end]
        if {![dict exists $terminals [string tolower $model]]} {
            error "$where: unknown element '$trimmed', model '$model' is not one of [join [dict keys $terminals] {, }]"
        }
        set nodes [lrange $words 1 end-1]
        set wanted [dict get $terminals [string tolower $model]]
        if {[llength $nodes] != $wanted} {
            error "$where: [lindex $words 0] has [llength $nodes] nodes, $model has $wanted"
        }
        set instance [lindex $words 0]
        if {[dict exists $seen [string tolower $instance]]} {
            error "$where: instance $instance is named twice"
        }
        dict set seen [string tolower $instance] 1
        lappend instances [dict create name $instance nodes $nodes model $model params $params]
    }
    if {$state eq "before"} {
        error "$source: no .subckt"
    }
    if {$state eq "inside"} {
        error "$source: .subckt $name has no .ends"
    }
    if {![llength $instances]} {
        error "$source: .subckt $name holds no instance"
    }
    dict create name $name pins $pins instances $instances
}

proc rename_netlist::shuffle {items} {
    for {set last [expr {[llength $items] - 1}]} {$last > 0} {incr last -1} {
        set other [expr {int(rand() * ($last + 1))}]
        set item [lindex $items $last]
        lset items $last [lindex $items $other]
        lset items $other $item
    }
    return $items
}

# Nets that keep their names, lower case: the pins, the labelled nets and ground
proc rename_netlist::kept_nets {pins} {
    variable labelled
    set kept [dict create 0 1]
    foreach net [concat $pins $labelled] {
        dict set kept [string tolower $net] 1
    }
    return $kept
}

# The renamed copy of TEXT as a dict: text, instances and nets (each old name to new) and
# dummy, the original name of the instance put on the VSS pieces
proc rename_netlist::rename {text source {seed {}}} {
    variable default_seed
    variable piece_ohms
    if {$seed eq {}} {
        set seed $default_seed
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        error "seed '$seed' is not a whole number of at least 0"
    }
    set parsed [parse $text $source]
    set pins [dict get $parsed pins]
    set kept [kept_nets $pins]
    set ground {}
    foreach pin $pins {
        if {[string tolower $pin] eq "vss"} {
            set ground $pin
        }
    }
    if {$ground eq {}} {
        error "$source: .subckt [dict get $parsed name] has no VSS pin for the RC pieces"
    }

    # Shuffled order, then new names
    expr {srand($seed)}
    set instances [shuffle [dict get $parsed instances]]
    set internal {}
    foreach instance [dict get $parsed instances] {
        foreach node [dict get $instance nodes] {
            if {![dict exists $kept [string tolower $node]] && $node ni $internal} {
                lappend internal $node
            }
        }
    }
    set nets {}
    set index 0
    foreach net [shuffle $internal] {
        set name a[incr index]
        if {[dict exists $kept $name]} {
            error "$source: the new net name $name is a pin or a labelled net"
        }
        dict set nets $net $name
    }

    # The first dummy of the new order goes on the pieces
    set dummy {}
    foreach instance $instances {
        set nodes [string tolower [dict get $instance nodes]]
        if {[llength $nodes] == 4 && [lsort -unique $nodes] eq [string tolower $ground]} {
            set dummy [dict get $instance name]
            break
        }
    }
    if {$dummy eq {}} {
        error "$source: no dummy, a MOS with all four terminals on $ground, to put on RC pieces"
    }

    set lines [list \
        "* [dict get $parsed name]: generated by tests/rename_netlist.tcl from $source with seed $seed, do not edit" \
        "* Instances are X0, X1, ... in shuffled order, unlabelled nets are renamed, and one dummy sits on RC pieces of $ground." \
        ".subckt [dict get $parsed name] [join $pins]"]
    set names {}
    set pieces {}
    set index 0
    foreach instance $instances {
        set new X$index
        dict set names [dict get $instance name] $new
        set nodes {}
        foreach node [dict get $instance nodes] {
            if {[dict get $instance name] eq $dummy} {
                set piece ${ground}__[expr {[llength $pieces] + 1}]
                lappend pieces $piece
                lappend nodes $piece
            } elseif {[dict exists $nets $node]} {
                lappend nodes [dict get $nets $node]
            } else {
                lappend nodes $node
            }
        }
        lappend lines [join [list $new {*}$nodes [dict get $instance model] {*}[dict get $instance params]]]
        incr index
    }
    set index 0
    foreach piece $pieces {
        lappend lines "R$index $piece $ground $piece_ohms"
        incr index
    }
    lappend lines .ends
    dict create text "[join $lines \n]\n" instances $names nets $nets dummy $dummy
}

proc rename_netlist::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        puts stderr "usage: tclsh tests/rename_netlist.tcl IN OUT \[SEED\]"
        exit 2
    }
    lassign $arguments input output seed
    if {[catch {
        set renamed [rename [read_file $input "netlist"] $input $seed]
        set channel [open $output w]
        puts -nonewline $channel [dict get $renamed text]
        close $channel
    } message]} {
        puts stderr "rename_netlist: $message"
        exit 1
    }
    puts "$output: [dict size [dict get $renamed instances]] instances and [dict size [dict get $renamed nets]] nets renamed, [dict get $renamed dummy] on the VSS pieces"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rename_netlist::main $argv
}
