# Device groups of the layout cells: the dealt patterns and the centroid check

source design/groups.tcl
source rules/files.tcl

namespace eval group_cases {}

# One row of PLACES with A at each of POSITIONS and filler dummies elsewhere
proc group_cases::row {places positions} {
    set row [lrepeat $places D]
    foreach position $positions {
        lset row $position A
    }
    join $row ""
}

proc group_cases::range {first last} {
    set values {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend values $i
    }
    return $values
}

proc group_cases::verdict {rows names} {
    if {[catch {groups::check_centroid case $rows $names} message]} {
        return "fail: $message"
    }
    return pass
}

proc group_cases::counts {rows} {
    set counts [dict create]
    foreach letter [split [join $rows ""] ""] {
        dict incr counts $letter
    }
    lsort -stride 2 -index 0 $counts
}

# Whether each place holds the letter of its mirror place, apart from the listed places
proc group_cases::mirrored {rows {except {}}} {
    set grid [split [join $rows ""] ""]
    set places [llength $grid]
    for {set i 0} {$i < $places} {incr i} {
        if {$i in $except} {
            continue
        }
        if {[lindex $grid $i] ne [lindex $grid [expr {$places - 1 - $i}]]} {
            return "place $i differs from its mirror"
        }
    }
    return mirrored
}

# Centroid check, in x along one row of 21 places (centre 10) and in y down one column

test groups-centroid-x-inside {ten fingers 0.5 pitch right of the centre pass} -body {
    group_cases::verdict [list [group_cases::row 21 [group_cases::range 6 15]]] {A pair}
} -result pass

test groups-centroid-x-past {ten fingers 0.6 pitch right of the centre fail} -body {
    group_cases::verdict [list [group_cases::row 21 [concat [group_cases::range 6 14] 16]]] {A pair}
} -match glob -result {fail: case: role pair (A) has its centroid 0.6 pitches off the centre in x and 0 in y*}

test groups-centroid-x-left {0.6 pitch left of the centre fails as well} -body {
    group_cases::verdict [list [group_cases::row 21 [concat 4 [group_cases::range 6 14]]]] {A pair}
} -match glob -result {fail: case: role pair (A) has its centroid -0.6 pitches off*}

test groups-centroid-y-inside {ten fingers 0.5 pitch below the centre pass} -body {
    group_cases::verdict [split [group_cases::row 21 [group_cases::range 6 15]] ""] {A pair}
} -result pass

test groups-centroid-y-past {ten fingers 0.6 pitch below the centre fail} -body {
    group_cases::verdict [split [group_cases::row 21 [concat [group_cases::range 6 14] 16]] ""] {A pair}
} -match glob -result {fail: case: role pair (A) has its centroid 0 pitches off the centre in x and 0.6 in y*}

# Two roles 4.5 and 5.5 pitches off centre: the farther one is named, whichever letter it has
test groups-centroid-worse-second {B farther than A is named} -body {
    set rows [list "DAAAAAAAAAADDDDDDDDDD" "DDDDDDDDDDDBBBBBBBBBB"]
    group_cases::verdict $rows {A pair B load}
} -match glob -result {fail: case: role load (B) has its centroid 5.5 pitches off*}

test groups-centroid-worse-first {A farther than B is named} -body {
    set rows [list "AAAAAAAAAADDDDDDDDDDD" "DDDDDDDDDDBBBBBBBBBBD"]
    group_cases::verdict $rows {A pair B load}
} -match glob -result {fail: case: role pair (A) has its centroid -5.5 pitches off*}

test groups-centroid-no-rows {a group without rows fails} -body {
    group_cases::verdict {} {A pair}
} -result {fail: case: the group has no rows}

test groups-centroid-ragged {rows of unequal length fail} -body {
    group_cases::verdict {ABBA BAA} {A pair B load}
} -match glob -result {fail: case: rows ABBA/BAA differ in length}

test groups-centroid-stray-letter {a letter that names no role fails} -body {
    group_cases::verdict {ABXA} {A pair B load}
} -result {fail: case: letter 'X' in ABXA names no role}

test groups-centroid-missing-role {a role without a finger fails} -body {
    group_cases::verdict {AAAA} {A pair B load}
} -result {fail: case: role load (B) has no finger in AAAA}

# Dealing

test groups-deal-odd-pair {five and five in one row: both within 0.1 pitch of the centre} -body {
    set rows [groups::deal case {A 5 B 5} 1 10]
    list $rows [group_cases::counts $rows] [groups::check_centroid case $rows {A side_a B side_b}]
} -result {ABABABBABA {A 5 B 5} {A {-0.09999999999999964 0.0} B {0.09999999999999964 0.0}}}

test groups-deal-bank {the bank's counts fill six rows of 12, mirrored but for the two odd singles} -body {
    set rows [groups::deal case {M 46 T 21 R 4 S 1} 6 12]
    list [group_cases::counts $rows] [group_cases::mirrored $rows {29 42}] \
        [string index [join $rows ""] 29] [string index [join $rows ""] 42]
} -result {{M 46 R 4 S 1 T 21} mirrored S T}

test groups-deal-fillers {places left over become dummies, mirrored too} -body {
    set rows [groups::deal case {A 4 B 3} 3 3]
    list $rows [group_cases::counts $rows] [group_cases::mirrored $rows {4}]
} -result {{ABD ABA DBA} {A 4 B 3 D 2} mirrored}

test groups-deal-interleaved {no role of the bank holds a row end to end} -body {
    set rows [groups::deal case {M 46 T 21 R 4 S 1} 6 12]
    lmap row $rows {regexp {^(.)\1+$} $row}
} -result {0 0 0 0 0 0}

test groups-deal-too-many {more fingers than places fail} -body {
    groups::deal case {A 5 B 5} 1 9
} -returnCodes error -result {case: 10 fingers do not fit 1 rows of 9}

test groups-deal-bad-count {a count that is no whole number fails} -body {
    groups::deal case {A 2.5 B 5} 1 10
} -returnCodes error -result {case: role A has '2.5' fingers, not a whole number of at least 1}

test groups-deal-dummy-letter {D is no role letter} -body {
    groups::deal case {D 2 B 2} 1 4
} -returnCodes error -result {case: 'D' is no role letter (one capital, not D)}

test groups-deal-bad-rows {a row count of zero fails} -body {
    groups::deal case {A 2} 0 4
} -returnCodes error -result {case: rows must be a whole number of at least 1, not '0'}

# Cells of the committed design, and a bank that no symmetric pattern can hold

test groups-cell-committed {every cell of the design source deals and passes the centroid check} -body {
    set design [amp::load design/baseband_amp.tcl]
    set result {}
    foreach cell [groups::names] {
        dict for {group spec} [groups::cell design/baseband_amp.tcl $design $cell] {
            lappend result $group [llength [dict get $spec rows]] [dict get $spec unit]
        }
    }
    set result
} -result {pair 4 hvn_unit_3u cascode_n 1 hvn_unit_3u bank 6 hvn_unit_10u bank_cascode 1 hvn_unit_3u load 1 hvp_unit_5u cascode_p 1 hvp_unit_0u5 m9 1 hvp_unit_1u bias_vdd 1 hvp_unit_10u bias_vcn 1 hvp_unit_10u}

test groups-cell-pmos-load {the load's sides and their cascodes hold the centroid check, the load 1/6 pitch off} -body {
    set design [amp::load design/baseband_amp.tcl]
    set cell_groups [groups::cell design/baseband_amp.tcl $design pmos_load]
    lmap group {load cascode_p} {
        set rows [dict get $cell_groups $group rows]
        list $rows [dict map {letter offset} [groups::check_centroid case $rows [dict get $cell_groups $group names]] {
            format "%.3f %.3f" {*}$offset
        }] [dict get $cell_groups $group bulk]
    }
} -result {{ABABBA {A {-0.167 0.000} B {0.167 0.000}} VDD} {ABBA {A {0.000 0.000} B {0.000 0.000}} VDD}}

test groups-cell-bias-rows {the bias diodes lie in the order of their letters, M19 alone on its own bulk} -body {
    set cell_groups [groups::cell design/baseband_amp.tcl [amp::load design/baseband_amp.tcl] pmos_bias]
    lmap group {bias_vdd bias_vcn} {
        list [dict get $cell_groups $group rows] [dict get $cell_groups $group bulk]
    }
} -result {{CFPS VDD} {N VCN}}

test groups-cell-single-two-fingers {a role of two fingers in a row of single devices fails} -body {
    set design [amp::load design/baseband_amp.tcl]
    dict set design roles bias_p fingers 2
    groups::cell design/baseband_amp.tcl $design pmos_bias
} -returnCodes error -result {design/baseband_amp.tcl: group bias_vdd is a row of single devices, and bias_p has 2 fingers}

test groups-cell-mixed-bulks {two bulks in one group fail, in either order} -body {
    set saved $::groups::cells
    set result {}
    foreach letters {{N {cascode_bias M19} P {bias_p M17}} {P {bias_p M17} N {cascode_bias M19}}} {
        dict set ::groups::cells pmos_bias groups bias_vcn letters $letters
        lappend result [catch {groups::cell design/baseband_amp.tcl [amp::load design/baseband_amp.tcl] pmos_bias} message] $message
    }
    set ::groups::cells $saved
    set result
} -result {1 {design/baseband_amp.tcl: group bias_vcn holds cascode_bias with its bulk on VCN and bias_p with its bulk on VDD} 1 {design/baseband_amp.tcl: group bias_vcn holds bias_p with its bulk on VDD and cascode_bias with its bulk on VCN}}

test groups-cell-single-fingers {four single-finger roles in a six-row bank fail with the role named} -body {
    set design [amp::load design/baseband_amp.tcl]
    foreach role {m10 tail reference bias_p_sink} {
        dict set design roles $role fingers 1
    }
    groups::cell design/baseband_amp.tcl $design nmos_bank
} -returnCodes error -match glob -result {design/baseband_amp.tcl, group bank: role bias_p_sink (S) has its centroid 0 pitches off the centre in x and -1.5 in y*}

test groups-cell-mixed-lengths {roles of unequal length in one group fail} -body {
    set design [amp::load design/baseband_amp.tcl]
    dict set design roles tail l 3
    groups::cell design/baseband_amp.tcl $design nmos_bank
} -returnCodes error -match glob -result {*group bank holds m10 and tail, whose l differ (10 and 3)}

test groups-cell-unknown {a cell that is no device group fails} -body {
    groups::cell design/baseband_amp.tcl [amp::load design/baseband_amp.tcl] nmos_load
} -returnCodes error -result {design/baseband_amp.tcl: no device group cell 'nmos_load'}

test groups-schematic-committed {the committed schematics are the generator's output} -body {
    set folder [file join [tcltest::temporaryDirectory] groups_schematic]
    file mkdir $folder
    exec tclsh cells/gen_groups.tcl design/baseband_amp.tcl {*}[concat {*}[lmap cell [groups::names] {
        list $cell $folder/$cell.spice
    }]]
    lmap cell [groups::names] {
        expr {[read_file $folder/$cell.spice $cell] eq [read_file cells/$cell.spice $cell]}
    }
} -result {1 1 1 1 1}

test groups-schematic-dummy-ties {dummies are tied to their group's bulk: VDD in the load, VCN beside M19} -body {
    set load [read_file cells/pmos_load.spice pmos_load]
    set bias [read_file cells/pmos_bias.spice pmos_bias]
    list [regexp -all -line {^XMD_\S+ VDD VDD VDD VDD sg13_hv_pmos } $load] \
        [regexp -all -line {^XMD_\S+ VDD VDD VDD VDD } $bias] [regexp -all -line {^XMD_\S+ VCN VCN VCN VCN } $bias]
} -result {4 2 2}

test groups-schematic-counts {each schematic holds each role's fingers and a dummy at each row end} -body {
    set text [read_file cells/nmos_bank.spice nmos_bank]
    lmap device {M10 M11 M13 M18 M12 M14 MD} {regexp -all -line "^X${device}_r" $text}
} -result {46 21 4 1 11 2 14}

test groups-generator-garbled {a design source that does not read fails the generator} -body {
    set folder [file join [tcltest::temporaryDirectory] groups_garbled]
    file mkdir $folder
    set channel [open $folder/design.tcl w]
    puts $channel "dict set amp roles \{"
    close $channel
    list [catch {exec tclsh cells/gen_groups.tcl $folder/design.tcl pair_cascode $folder/out.spice 2>@1} message] \
        [string match "*does not read as Tcl*" $message] [file exists $folder/out.spice]
} -result {1 1 0}
