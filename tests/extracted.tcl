# Finger counts of a layout cell's roles, read back from its extracted netlist

namespace eval extracted {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tolerance 1e-6
}

lappend auto_path $extracted::root
package require vouch
source [file join $extracted::root rules files.tcl]
source [file join $extracted::root design groups.tcl]

# Every MOS finger of subcircuit CELL in the netlist at PATH, flattened, as name, type,
# drain, gate, source, bulk, W and L (um)
proc extracted::devices {path cell} {
    set netlist [vouch::netlist::read [read_file $path netlist] $path]
    refuse_others $netlist
    set parts [vouch::netlist::flatten $netlist $cell]
    foreach instance [dict get $parts external] {
        error "[dict get $instance where]: [dict get $instance name] is an instance of [dict get $instance model], which is neither a MOS of the kit nor a subcircuit here"
    }
    set devices {}
    foreach device [dict get $parts devices] {
        lappend devices {*}[mos $device]
    }
    return $devices
}

# Wiring capacitance joins no nets and is passed over. Every other element fails, a resistor
# too, because it joins pieces of one net, which this read-back does not merge.
proc extracted::refuse_others {netlist} {
    foreach element [dict get $netlist top] {
        error "[dict get $element where]: '[dict get $element line]' outside a subcircuit"
    }
    dict for {name circuit} [dict get $netlist circuits] {
        foreach element [dict get $circuit others] {
            set line [dict get $element line]
            set where [dict get $element where]
            if {![string match -nocase c* $line]} {
                error "$where: unknown element or command '$line'"
            }
            if {[llength [regexp -all -inline {\S+} $line]] < 4} {
                error "$where: capacitor line '$line' cannot be read"
            }
        }
    }
}

# One device's fingers: m repeats the finger, and a device of several gate fingers is refused
proc extracted::mos {device} {
    dict with device {}
    set size {}
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "$where: device $name has no $key"
        }
        if {[catch {vouch::units::positive [dict get $params $key] "$where: $key of device $name"} value]} {
            error $value
        }
        lappend size [expr {$value * 1e6}]
    }
    foreach key {ng nf} {
        if {[dict exists $params $key] && [dict get $params $key] ne "1"} {
            error "$where: device $name has $key=[dict get $params $key]; fingers are counted one device each"
        }
    }
    set copies 1
    if {[dict exists $params m]} {
        set copies [dict get $params m]
        if {![string is integer -strict $copies] || $copies < 1} {
            error "$where: device $name has m=$copies, not a whole number of at least 1"
        }
    }
    lrepeat $copies [list $name $model {*}$nets {*}$size]
}

# The roles of a cell's groups as letter (group/letter) to a dict of device, role, type, nets
# (drain, gate and source), fingers, w and l from the design source
proc extracted::role_table {design cell_groups} {
    set table [dict create]
    dict for {group spec} $cell_groups {
        dict for {letter role} [dict get $spec names] {
            lassign [dict get $spec devices $letter] device drain gate source
            set sizes [dict get $design roles $role]
            dict set table $group/$letter [dict create device $device role $role \
                type [dict get $sizes type] nets [list $drain $gate $source] \
                fingers [dict get $sizes fingers] w [dict get $sizes w] l [dict get $sizes l]]
        }
    }
    return $table
}

# The internal nets that DEVICE binds as a finger of ROLE, as design net to extracted net,
# or "no". A port of the cell must meet its own net, and an internal net one that no other
# internal net holds; drain and source may be swapped.
proc extracted::binding {device role ports bound} {
    lassign $device - type drain gate source
    if {$type ne [dict get $role type]} {
        return no
    }
    foreach order [list [list $drain $gate $source] [list $source $gate $drain]] {
        set pairs [dict create]
        set fits 1
        foreach want [dict get $role nets] got $order {
            if {$want in $ports} {
                set fits [expr {$got eq $want}]
            } elseif {$got in $ports} {
                set fits 0
            } else {
                set known [dict merge $bound $pairs]
                if {[dict exists $known $want]} {
                    set fits [expr {[dict get $known $want] eq $got}]
                } else {
                    set fits [expr {$got ni [dict values $known]}]
                    dict set pairs $want $got
                }
            }
            if {!$fits} {
                break
            }
        }
        if {$fits} {
            return [list ok $pairs]
        }
    }
    return no
}

# The roles that DEVICE can be under BOUND, as a list of keys and their bindings
proc extracted::candidates {device roles ports bound} {
    set found {}
    dict for {key role} $roles {
        set result [binding $device $role $ports $bound]
        if {$result ne "no"} {
            lappend found $key [lindex $result 1]
        }
    }
    return $found
}

# Internal nets bound by the devices that fit one role alone, each to the extracted net that
# most of them name, until no more nets bind. A stray finger is then outvoted wherever it
# stands in the netlist.
proc extracted::bind {devices roles ports} {
    set bound [dict create]
    while 1 {
        set votes [dict create]
        foreach device $devices {
            set found [candidates $device $roles $ports $bound]
            if {[llength $found] == 2} {
                dict for {want got} [lindex $found 1] {
                    dict incr votes [list $want $got]
                }
            }
        }
        if {![dict size $votes]} {
            return $bound
        }
        set ranked [lsort -integer -decreasing -stride 2 -index 1 [lsort -stride 2 -index 0 $votes]]
        foreach {pair count} $ranked {
            lassign $pair want got
            if {![dict exists $bound $want] && $got ni [dict values $bound]} {
                dict set bound $want $got
            }
        }
    }
}

# Each role's fingers, W and L in a cell's extracted netlist against the design source, as
# rows of device, role, fingers, W and L. Dummies (drain, gate and source on one net) are
# dropped. Fails listing every device that maps to no role or to several, every role with
# another finger count, and every finger of another W or L.
proc extracted::compare {devices design cell_groups ports} {
    variable tolerance
    set roles [role_table $design $cell_groups]
    set active {}
    foreach device $devices {
        lassign $device name type drain gate source
        if {$drain ne $gate || $source ne $gate} {
            lappend active $device
        }
    }

    set bound [bind $active $roles $ports]
    set problems {}
    set counts [dict map {key role} $roles {expr 0}]
    foreach device $active {
        lassign $device name type drain gate source bulk w l
        set fits [lmap {key -} [candidates $device $roles $ports $bound] {set key}]
        if {[llength $fits] == 0} {
            lappend problems "device $name ($type, drain $drain, gate $gate, source $source) maps to no role"
            continue
        }
        if {[llength $fits] > 1} {
            set names [lmap key $fits {dict get $roles $key device}]
            lappend problems "device $name (drain $drain, gate $gate, source $source) fits several roles ([join $names {, }])"
            continue
        }
        set key [lindex $fits 0]
        dict incr counts $key
        set role [dict get $roles $key]
        foreach size {w l} value [list $w $l] {
            set wanted [dict get $role $size]
            if {abs($value - $wanted) > $tolerance * $wanted} {
                lappend problems "device $name of [dict get $role device] has [string toupper $size] [format %g $value] um, not [format %g $wanted]"
            }
        }
    }

    set rows {}
    dict for {key role} $roles {
        set found [dict get $counts $key]
        set device [dict get $role device]
        set fingers [dict get $role fingers]
        if {$found != $fingers} {
            lappend problems "$device ([dict get $role role]) has $found [expr {$found == 1 ? "finger" : "fingers"}] in the netlist and $fingers in the design source"
        }
        lappend rows [list $device [dict get $role role] $found [dict get $role w] [dict get $role l]]
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $rows
}

# The check on one extracted netlist of CELL against the design source at DESIGN_PATH
proc extracted::check {netlist cell design_path} {
    set design [amp::load $design_path]
    set cell_groups [groups::cell $design_path $design $cell]
    compare [devices $netlist $cell] $design $cell_groups [groups::ports $cell]
}
