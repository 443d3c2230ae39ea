# Finger counts, W and L of the group cells read back from their netlists and extractions

source tests/bench.tcl
source tests/magic.tcl
source tests/extracted.tcl

set extracted_design design/baseband_amp.tcl

# Each role's device, role, fingers, W and L as the design source gives them
proc wanted_rows {path cell} {
    set design [amp::load $path]
    set rows {}
    dict for {group spec} [groups::cell $path $design $cell] {
        dict for {letter role} [dict get $spec names] {
            set sizes [dict get $design roles $role]
            lappend rows [list [lindex [dict get $spec devices $letter] 0] $role \
                [dict get $sizes fingers] [dict get $sizes w] [dict get $sizes l]]
        }
    }
    return $rows
}

# The design source with two pair fingers a side (AB over BA) and one cascode a side, all 5/3,
# which the fixtures in tests/cases/extracted_*.spice draw
proc small_design {} {
    set text [read_file $::extracted_design "design source"]
    foreach {pattern replacement} {
        {^dict set amp pattern .*$} {dict set amp pattern {AB BA}}
        {^(dict set amp roles pair \{type sg13_hv_nmos) w \S+ l \S+ fingers \d+} {\1 w 5 l 3 fingers 2}
        {^(dict set amp roles cascode_n \{type sg13_hv_nmos) w \S+ l \S+ fingers \d+} {\1 w 5 l 3 fingers 1}
    } {
        if {![regsub -line $pattern $text $replacement text]} {
            error "small design: '$pattern' is not in the design source"
        }
    }
    write_text [file join [tcltest::temporaryDirectory] extracted_small.tcl] $text
}

proc check_case {name} {
    set code [catch {extracted::check tests/cases/$name.spice pair_cascode [small_design]} result]
    list $code $result
}

# Committed schematics read as netlists

foreach cell [groups::names] {
    test groups-extracted-schematic-$cell "cells/$cell.spice holds every role's fingers, W and L of the design source" -body {
        set rows [extracted::check cells/$cell.spice $cell $extracted_design]
        expr {$rows eq [wanted_rows $extracted_design $cell] ? "same" : $rows}
    } -result same
}

# Fixtures

test groups-extracted-small {a hierarchical extraction with a swapped finger maps every finger to its role} -body {
    check_case extracted_small
} -result {0 {{M1 pair 2 5 3} {M2 pair 2 5 3} {M3 cascode_n 1 5 3} {M4 cascode_n 1 5 3}}}

test groups-extracted-no-role {a finger with its drain on O1 maps to no role} -body {
    lassign [check_case extracted_no_role] code text
    list $code [string match "*device Xhvn_unit_3u_3/X0 (sg13_hv_nmos, drain O1, gate INP, source TAIL) maps to no role*" $text] \
        [string match "*M1 (pair) has 1 finger in the netlist and 2 *" $text]
} -result {1 1 1}

test groups-extracted-count-low {one finger too few of a role fails} -body {
    check_case extracted_count
} -result {1 {M2 (pair) has 1 finger in the netlist and 2 in the design source}}

test groups-extracted-count-high {one finger too many of a role fails} -body {
    check_case extracted_extra
} -result {1 {M2 (pair) has 3 fingers in the netlist and 2 in the design source}}

foreach where {first last} finger {Xhvn_unit_3u_0 Xhvn_unit_3u_3} {
    test groups-extracted-stray-$where "a stray finger is outvoted as the $where of its role in the netlist" -body {
        check_case extracted_stray_$where
    } -result [list 1 "device $finger/X0 (sg13_hv_nmos, drain a_99_40#, gate INP, source TAIL) maps to no role\nM1 (pair) has 1 finger in the netlist and 2 in the design source"]
}

test groups-extracted-width {a finger 5.01 um wide against 5 um fails} -body {
    check_case extracted_width
} -result {1 {device Xhvn_wide_3u_0/X0 of M3 has W 5.01 um, not 5}}

test groups-extracted-garbled {a device line whose L cannot be read fails} -body {
    check_case extracted_garbled
} -match glob -result {1 {*extracted_garbled.spice:4: l of device Xhvn_unit_3u_0/X0: '3x' is not a number}}

test groups-extracted-resistor {a resistor line fails rather than being passed over} -body {
    set text [read_file tests/cases/extracted_small.spice fixture]
    set path [write_text [file join [tcltest::temporaryDirectory] extracted_resistor.spice] \
        [string map [list "Xptap_piece_0 VSS ptap_piece" "Xptap_piece_0 VSS ptap_piece\nR0 TAIL TAIL__1 12.5"] $text]]
    list [catch {extracted::check $path pair_cascode [small_design]} message] \
        [string match "*: unknown element or command 'R0 TAIL TAIL__1 12.5'" $message]
} -result {1 1}

test groups-extracted-missing {a missing netlist fails} -body {
    check_case extracted_nowhere
} -result {1 {netlist tests/cases/extracted_nowhere.spice not found}}

test groups-extracted-several {a finger that fits two roles on nets not yet bound fails} -body {
    set design {roles {tail {type sg13_hv_nmos w 0.5 l 10 fingers 1} reference {type sg13_hv_nmos w 0.5 l 10 fingers 1}}}
    set cell_groups {bank {names {T tail R reference} devices {T {M11 t1 IBIAS VSS VSS} R {M13 r1 IBIAS VSS VSS}}}}
    set devices {{XA sg13_hv_nmos n1 IBIAS VSS VSS 0.5 10} {XB sg13_hv_nmos n2 IBIAS VSS VSS 0.5 10}}
    list [catch {extracted::compare $devices $design $cell_groups {IBIAS VSS}} text] $text
} -match glob -result {1 {device XA (drain n1, gate IBIAS, source VSS) fits several roles (M11, M13)*}}

# Built layouts, through Magic's extraction

foreach cell [groups::names] {
    test groups-extracted-built-$cell "Magic's extraction of build/gds/$cell.gds holds every role's fingers, W and L" -body {
        set folder [fresh_folder groups_extracted $cell]
        set netlist [magic_extract build/gds/$cell.gds $cell $folder]
        set rows [extracted::check $netlist $cell $extracted_design]
        puts "$cell extracted: [join [lmap row $rows {format {%s %s x%d %g/%g} {*}$row}] {, }]"
        expr {$rows eq [wanted_rows $extracted_design $cell] ? "same" : $rows}
    } -result same
}
