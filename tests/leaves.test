# Leaf fingers against the design source, read from Magic's extraction of the GDS that make layout built

source tests/magic.tcl
source tests/bench.tcl
source rules/files.tcl
source design/amp.tcl

# Device lines of a leaf's extraction as {model w l}, sizes in um
proc leaf_fingers {leaf} {
    set folder [file join [tcltest::temporaryDirectory] leaves $leaf]
    set netlist [magic_extract build/gds/$leaf.gds $leaf $folder]
    set fingers {}
    foreach line [regexp -all -inline -line {^X\S+ .*$} [read_file $netlist "extracted netlist"]] {
        if {![regexp {\s(sg13_\S+)\s.*\sw=([0-9.]+)u\s+l=([0-9.]+)u} $line -> model w l]} {
            error "$leaf: device line not understood: $line"
        }
        lappend fingers [list $model $w $l]
    }
    return $fingers
}

# Empty when LEAF holds exactly one finger of TYPE, W and L, else what it holds
proc leaf_mismatch {leaf type w l} {
    set fingers [leaf_fingers $leaf]
    if {[llength $fingers] == 1} {
        lassign [lindex $fingers 0] model found_w found_l
        if {$model eq $type && abs($found_w - $w) < 1e-6 && abs($found_l - $l) < 1e-6} {
            return {}
        }
    }
    return "$leaf holds {$fingers}, the design wants one $type of W $w um and L $l um"
}

set design_path design/baseband_amp.tcl
set design [amp::load $design_path]
set leaves [amp::leaves $design_path $design]

test leaves-mos-sizes {each role's unit and dummy leaf holds one finger of the role's type, W and L} -body {
    set mismatches {}
    set seen {}
    dict for {role sizes} [dict get $design roles] {
        foreach leaf [dict get $leaves $role] {
            set key [list $leaf [dict get $sizes type] [dict get $sizes w] [dict get $sizes l]]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            if {[catch {leaf_mismatch {*}$key} message] || $message ne ""} {
                lappend mismatches "$role: $message"
            }
        }
    }
    set mismatches
} -result {}

test leaves-mos-wrong-width {a leaf read against another width is a mismatch} -body {
    leaf_mismatch hvn_unit_3u sg13_hv_nmos 2.5 3
} -match glob -result {hvn_unit_3u holds {{sg13_hv_nmos 5 3}}, the design wants *W 2.5 um*}

test leaves-mos-wrong-length {a leaf read against another length is a mismatch} -body {
    leaf_mismatch hvn_unit_10u sg13_hv_nmos 0.5 5
} -match glob -result {hvn_unit_10u holds {{sg13_hv_nmos 0.5 10}}*}

test leaves-mos-wrong-kind {a leaf read against the other device kind is a mismatch} -body {
    leaf_mismatch hvn_unit_3u sg13_hv_pmos 5 3
} -match glob -result {hvn_unit_3u holds *}

test leaves-mos-no-device {a tie piece holds no finger, which is a mismatch} -body {
    leaf_mismatch ptap_piece sg13_hv_nmos 5 3
} -result {ptap_piece holds {}, the design wants one sg13_hv_nmos of W 5 um and L 3 um}

test leaves-mos-missing {a leaf with no GDS fails} -body {
    list [catch {leaf_mismatch hvn_unit_7u sg13_hv_nmos 5 7} message] $message
} -result {1 {layout build/gds/hvn_unit_7u.gds not found}}

# A ring of ntap pieces around one hv PMOS finger in a common NWell, tiled as the group tilers tile
# the ptap ring; SKIP names a left-side piece to leave out, or is empty
proc ntap_ring {name skip} {
    set folder [file normalize [file join [tcltest::temporaryDirectory] leaves $name]]
    file mkdir $folder
    set gds $folder/$name.gds
    set lines [list "addpath [file normalize layout/leaf]" "drc off" "load $name"]
    place_cell lines hvp_unit_1u 0 3.0 2.0
    set width 9.6
    set height 12.0
    for {set i 0} {$i < 4} {incr i} {
        place_cell lines ntap_piece 0 [expr {$i * 2.4}] -0.6
        place_cell lines ntap_piece 0 [expr {$i * 2.4}] $height
    }
    for {set j 0} {$j < 5} {incr j} {
        if {$j ne $skip} {
            place_cell lines ntap_piece 90 -0.6 [expr {($j + 1) * 2.4}]
        }
        place_cell lines ntap_piece 90 $width [expr {($j + 1) * 2.4}]
    }
    foreach {x y} [list -0.6 -0.6 $width -0.6 -0.6 $height $width $height] {
        place_cell lines ntap_corner 0 $x $y
    }
    lappend lines "box -1.3um -1.3um 10.9um 13.3um" "paint nwell" "select top cell" \
        "gds write $gds" "quit -noprompt"
    set script $folder/write.tcl
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    lassign [magic_run $script {}] code text
    if {$code || ![file exists $gds]} {
        error "magic did not write $gds: $text"
    }
    return $gds
}

proc place_cell {variable cell orientation x y} {
    upvar 1 $variable lines
    lappend lines "box 0 0 0 0" \
        [format "getcell %s %s child 0 0 parent %.3fum %.3fum" $cell $orientation $x $y] "select clear"
}

proc ring_rule {gds name} {
    set code [catch {exec $::env(PYTHON_EXE) rules/layout_rules.py $gds $name --rule guard_ring \
        --group finger=hvp_unit_1u 2>@1} text]
    list $code [lsearch -inline -regexp [split $text \n] {^guard_ring finger}]
}

test leaves-ntap-ring {a ring of ntap pieces and corners closes around a PMOS finger and its own tie} -body {
    ring_rule [ntap_ring ntap_ring {}] ntap_ring
} -result {0 {guard_ring finger: 0 violations; gates in hvp_unit_1u 1, merged ntap ties 2}}

test leaves-ntap-ring-gap {the same ring with one left-side piece out is open} -body {
    ring_rule [ntap_ring ntap_ring_gap 2] ntap_ring_gap
} -match glob -result {1 {guard_ring finger: 1 violation;*}}

# Magic crashes with HOME unset, so the Makefile gives it a home of its own under build/
test leaves-home-unset {make builds a leaf's GDS with HOME unset, in a copy of the Makefile and layout/} -body {
    set folder [fresh_folder leaves home_unset]
    file copy Makefile layout $folder
    set code [catch {exec env -u HOME make -C $folder build/gds/hvn_unit_3u.gds 2>@1} output]
    list $code [file size [file join $folder build gds hvn_unit_3u.gds]] [file isdirectory [file join $folder build home]]
} -match glob -result {0 [1-9]* 1}
