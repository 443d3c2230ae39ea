# Device groups of the amplifier's layout cells, dealt from design/baseband_amp.tcl

source [file join [file dirname [info script]] amp.tcl]

namespace eval groups {
    # Rows of the folded 1/10 mirror bank; one row of 74 fingers would be about 870 um long
    variable bank_rows 6

    # Each cell's ports, and each group's roles with the letter that stands for them in its rows
    variable cells {
        pair_cascode {
            ports {INP INN O1 X VCASC TAIL VSS}
            groups {
                pair {from pattern letters {A {pair M1} B {pair M2}}}
                cascode_n {rows 1 letters {A {cascode_n M3} B {cascode_n M4}}}
            }
            nets {d1 d1 d2 d2 o1 O1 x X vcasc VCASC tail TAIL INP INP INN INN VSS VSS}
        }
        nmos_bank {
            ports {IBIAS VCN OUT TAIL VBPC VSS}
            groups {
                bank {rows bank letters {M {m10 M10} T {tail M11} R {reference M13} S {bias_p_sink M18}}}
                bank_cascode {rows 1 letters {T {tail_cascode M12} R {reference_cascode M14}}}
            }
            nets {t1 t1 r1 r1 tail TAIL vcn VCN vbpc VBPC OUT OUT IBIAS IBIAS VSS VSS}
        }
        pmos_load {
            ports {O1 X VBPC VDD}
            groups {
                load {rows 1 letters {A {load M5} B {load M6}}}
                cascode_p {rows 1 letters {A {cascode_p M7} B {cascode_p M8}}}
            }
            nets {p1 p1 p2 p2 o1 O1 x X vbpc VBPC VDD VDD}
        }
        second_stage {
            ports {O1 OUT VDD}
            groups {
                m9 {rows 1 letters {M {m9 M9}}}
            }
            nets {o1 O1 OUT OUT VDD VDD}
        }
        pmos_bias {
            ports {TAIL VCASC VBPC VCN VSS VDD}
            groups {
                bias_vdd {single 1 letters {C {vbdiff M15} F {vbdiff_source M16} P {bias_p M17} S {cascode_bias_source M20}}}
                bias_vcn {single 1 letters {N {cascode_bias M19}}}
            }
            nets {tail TAIL vcasc VCASC vbpc VBPC vcn VCN VSS VSS VDD VDD}
        }
    }
}

proc groups::fail {where message} {
    error "$where: $message"
}

# Rows of ROWS x COLUMNS letters holding COUNTS (letter to fingers), point-symmetric about
# the grid's centre. Odd counts leave one finger each, placed nearest the centre, and empty
# places are dummies (D). The remaining pairs are dealt in proportion along the rows.
proc groups::deal {where counts rows columns} {
    set total 0
    dict for {letter count} $counts {
        if {![regexp {^[A-CE-Z]$} $letter]} {
            groups::fail $where "'$letter' is no role letter (one capital, not D)"
        }
        if {![string is integer -strict $count] || $count < 1} {
            groups::fail $where "role $letter has '$count' fingers, not a whole number of at least 1"
        }
        incr total $count
    }
    foreach {what value} [list rows $rows columns $columns] {
        if {![string is integer -strict $value] || $value < 1} {
            groups::fail $where "$what must be a whole number of at least 1, not '$value'"
        }
    }
    set places [expr {$rows * $columns}]
    if {$total > $places} {
        groups::fail $where "$total fingers do not fit $rows rows of $columns"
    }
    if {$total < $places} {
        dict set counts D [expr {$places - $total}]
    }

    # In row-major order the place i mirrors onto places - 1 - i
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set halves {}
    for {set i 0} {$i < $places / 2} {incr i} {
        set dy [expr {abs($i / $columns - $centre_row)}]
        set dx [expr {abs($i % $columns - $centre_column)}]
        lappend halves [list $i [expr {max($dx, $dy)}] [expr {$dx * $dx + $dy * $dy}]]
    }
    set nearest [lmap entry [lsort -real -index 2 [lsort -real -index 1 [lsort -integer -index 0 $halves]]] {
        lindex $entry 0
    }]

    set grid [lrepeat $places {}]
    set singles [lmap entry [lsort -integer -index 1 [lsort -index 0 [lmap {letter count} $counts {
        if {$count % 2 == 0 || $letter eq "D"} continue
        list $letter $count
    }]]] {lindex $entry 0}]
    if {[dict exists $counts D] && [dict get $counts D] % 2} {
        lappend singles D
    }
    if {$places % 2} {
        set singles [lassign $singles middle]
        lset grid [expr {$places / 2}] $middle
    }
    set used {}
    foreach {first second} $singles {
        set i [lindex $nearest [llength $used]]
        lappend used $i
        lset grid $i $first
        lset grid [expr {$places - 1 - $i}] $second
    }

    set pairs [dict create]
    set total_pairs 0
    foreach letter [lsort [dict keys $counts]] {
        set count [expr {[dict get $counts $letter] / 2}]
        if {$count} {
            dict set pairs $letter $count
            incr total_pairs $count
        }
    }
    set dealt [dict map {letter count} $pairs {expr 0}]
    set step 0
    for {set i 0} {$i < $places / 2} {incr i} {
        if {$i in $used} {
            continue
        }
        incr step
        set best {}
        set best_need -1e9
        dict for {letter count} $pairs {
            if {[dict get $dealt $letter] >= $count} {
                continue
            }
            set need [expr {double($count) * $step / $total_pairs - [dict get $dealt $letter]}]
            if {$need > $best_need + 1e-9} {
                set best $letter
                set best_need $need
            }
        }
        dict incr dealt $best
        lset grid $i $best
        lset grid [expr {$places - 1 - $i}] $best
    }

    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [join [lrange $grid [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]] ""]
    }
    return $result
}

# Each role's centroid must lie within half a finger pitch of the group's centre, in x and
# in y, counted in places of ROWS (dummies excluded). NAMES maps each letter to its role.
# Returns each letter's offsets as {dx dy}; fails naming the role that lies farthest off.
proc groups::check_centroid {where rows names} {
    if {![llength $rows]} {
        groups::fail $where "the group has no rows"
    }
    set columns [string length [lindex $rows 0]]
    set sums [dict create]
    set row_index 0
    foreach row $rows {
        if {[string length $row] != $columns} {
            groups::fail $where "rows [join $rows /] differ in length"
        }
        set column 0
        foreach letter [split $row ""] {
            if {$letter ne "D"} {
                if {![dict exists $names $letter]} {
                    groups::fail $where "letter '$letter' in [join $rows /] names no role"
                }
                dict lappend sums $letter [list $column $row_index]
            }
            incr column
        }
        incr row_index
    }
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {([llength $rows] - 1) / 2.0}]
    set offsets [dict create]
    set worst {}
    set worst_offset -1
    foreach letter [lsort [dict keys $names]] {
        if {![dict exists $sums $letter]} {
            groups::fail $where "role [dict get $names $letter] ($letter) has no finger in [join $rows /]"
        }
        set places [dict get $sums $letter]
        set x 0.0
        set y 0.0
        foreach place $places {
            set x [expr {$x + [lindex $place 0]}]
            set y [expr {$y + [lindex $place 1]}]
        }
        set dx [expr {$x / [llength $places] - $centre_x}]
        set dy [expr {$y / [llength $places] - $centre_y}]
        dict set offsets $letter [list $dx $dy]
        set offset [expr {max(abs($dx), abs($dy))}]
        if {$offset > $worst_offset} {
            set worst $letter
            set worst_offset $offset
        }
    }
    if {$worst_offset > 0.5 + 1e-9} {
        lassign [dict get $offsets $worst] dx dy
        groups::fail $where "role [dict get $names $worst] ($worst) has its centroid [format %.3g $dx] pitches off the centre in x and [format %.3g $dy] in y, more than half a pitch, in [join $rows /]"
    }
    return $offsets
}

# A cell's groups as a dict: group name to rows, names (letter to role), devices (letter to
# instance name and drain, gate, source and bulk nets), type, w, l, bulk (the net of every
# device's bulk, where the dummies are tied), unit and dummy.
# A group is dealt into rows, taken from the design source's pattern (from), or is a single
# row of one-finger roles in the order of its letters (single), which has no centroid to hold.
proc groups::cell {path design cell} {
    variable cells
    variable bank_rows
    if {![dict exists $cells $cell]} {
        groups::fail $path "no device group cell '$cell'"
    }
    set leaves [amp::leaves $path $design]
    set nets [dict get $cells $cell nets]
    set result [dict create]
    dict for {group spec} [dict get $cells $cell groups] {
        set names [dict create]
        set counts [dict create]
        set devices [dict create]
        set sizes {}
        set bulk {}
        dict for {letter entry} [dict get $spec letters] {
            lassign $entry role device
            set role_sizes [dict get $design roles $role]
            if {$sizes eq {}} {
                set sizes $role_sizes
                set first $role
            }
            foreach key {type w l} {
                if {[dict get $role_sizes $key] ne [dict get $sizes $key]} {
                    groups::fail $path "group $group holds $first and $role, whose $key differ ([dict get $sizes $key] and [dict get $role_sizes $key])"
                }
            }
            dict set names $letter $role
            dict set counts $letter [dict get $role_sizes fingers]
            set terminals [lmap net [dict get $::amp::topology $role $device] {dict get $nets $net}]
            dict set devices $letter [list $device {*}$terminals]
            if {$bulk eq {}} {
                set bulk [lindex $terminals 3]
            } elseif {[lindex $terminals 3] ne $bulk} {
                groups::fail $path "group $group holds $first with its bulk on $bulk and $role with its bulk on [lindex $terminals 3]"
            }
        }
        if {[dict exists $spec from]} {
            set rows [dict get $design pattern]
        } elseif {[dict exists $spec single]} {
            dict for {letter count} $counts {
                if {$count != 1} {
                    groups::fail $path "group $group is a row of single devices, and [dict get $names $letter] has $count fingers"
                }
            }
            set rows [list [join [dict keys $counts] ""]]
        } else {
            set row_count [dict get $spec rows]
            if {$row_count eq "bank"} {
                set row_count $bank_rows
            }
            set total [tcl::mathop::+ {*}[dict values $counts]]
            set columns [expr {($total + $row_count - 1) / $row_count}]
            set rows [groups::deal "$path, group $group" $counts $row_count $columns]
        }
        if {![dict exists $spec single]} {
            groups::check_centroid "$path, group $group" $rows $names
        }
        foreach letter [dict keys $counts] {
            set held [regexp -all $letter [join $rows ""]]
            if {$held != [dict get $counts $letter]} {
                groups::fail $path "group $group holds $held fingers of [dict get $names $letter], not [dict get $counts $letter]"
            }
        }
        lassign [dict get $leaves $first] unit dummy
        dict set result $group [dict create rows $rows names $names devices $devices \
            type [dict get $sizes type] w [dict get $sizes w] l [dict get $sizes l] bulk $bulk \
            unit $unit dummy $dummy]
    }
    return $result
}

proc groups::ports {cell} {
    variable cells
    dict get $cells $cell ports
}

proc groups::names {} {
    variable cells
    dict keys $cells
}

# The cell's schematic: every place of every row with a dummy at each row end, rows numbered
# down the cell across its groups, dummies tied to their group's bulk
proc groups::schematic {cell cell_groups stamp} {
    set lines [list "* $cell: $stamp"]
    dict for {group spec} $cell_groups {
        set counts [lmap {letter role} [dict get $spec names] {
            set device [lindex [dict get $spec devices $letter] 0]
            format "%s %s of %s" [regexp -all $letter [join [dict get $spec rows] ""]] $device $role
        }]
        lappend lines "* $group: [join [dict get $spec rows] /] ([join $counts {, }]), a dummy at each row end"
    }
    lappend lines ".subckt $cell [join [groups::ports $cell] { }]"
    set row_number 0
    dict for {group spec} $cell_groups {
        set size "[dict get $spec type] w=[format %g [dict get $spec w]]u l=[format %g [dict get $spec l]]u ng=1"
        set tie [dict get $spec bulk]
        foreach row [dict get $spec rows] {
            incr row_number
            set column 0
            foreach letter [concat D [split $row ""] D] {
                if {$letter eq "D"} {
                    lappend lines "XMD_r${row_number}c$column $tie $tie $tie $tie $size"
                } else {
                    set nets [lassign [dict get $spec devices $letter] device]
                    lappend lines "X${device}_r${row_number}c$column [join $nets { }] $size"
                }
                incr column
            }
        }
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}
