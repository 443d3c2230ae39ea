# Own layout rules on cases drawn by tests/rule_cases.py and on the layouts that make layout built

source rules/files.tcl
source design/groups.tcl

proc draw {name} {
    set gds [file join [tcltest::temporaryDirectory] rules $name.gds]
    file mkdir [file dirname $gds]
    exec $::env(PYTHON_EXE) tests/rule_cases.py $name $gds
    return $gds
}

# Exit status and output of a command
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} text options]} {
        set code 1
        lassign [dict get $options -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
        }
        regsub {\nchild process exited abnormally$} $text {} text
    }
    return [list $code $text]
}

proc rules {gds top args} {
    run $::env(PYTHON_EXE) rules/layout_rules.py $gds $top {*}$args
}

# Exit status and the count line of one rule, on a drawn case
proc case {name rule args} {
    lassign [rules [draw $name] case --rule [lindex $rule 0] {*}$args] code text
    set line [lsearch -inline -regexp [split $text \n] "^[lindex $rule 0][expr {[llength $rule] > 1 ? " [lindex $rule 1]" : ""}]: "]
    return [list $code [regsub {; .*$} $line {}]]
}

# The counts that show each layer was found: N+ outside an NWell, substrate ties, Metal1, Metal2
proc layer_counts {text} {
    set counts {}
    foreach {name pattern} {
        nplus {^latchup: .*N\+ areas outside an NWell (\d+)}
        ties {^latchup: .*substrate ties (\d+)}
        metal1 {^wide_metal Metal1: .*Metal1 shapes (\d+)}
        metal2 {^wide_metal Metal2: .*Metal2 shapes (\d+)}
    } {
        dict set counts $name [expr {[regexp -line $pattern $text -> count] ? $count : 0}]
    }
    return $counts
}

proc all_found {counts} {
    expr {[llength [lsearch -all -exact [dict values $counts] 0]] == 0}
}

# A copy of rules/ with a deliberate bug applied, and one case run on it
proc planted {patch name rule args} {
    set folder [file join [tcltest::temporaryDirectory] planted [file rootname [file tail $patch]]]
    file delete -force $folder
    file mkdir $folder
    file copy rules [file join $folder rules]
    exec patch -s -p1 -d $folder < $patch
    lassign [run $::env(PYTHON_EXE) [file join $folder rules layout_rules.py] [draw $name] case \
        --rule $rule {*}$args] code text
    return [list $code [regsub {; .*$} [lsearch -inline -regexp [split $text \n] "^$rule"] {}]]
}

# A copy of the kit's layer table with one layer moved to 99/0
proc moved_table {layer} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set text [read_file $path "layer table"]
    set pattern "(<name>[string map {. \\.} $layer]</name>\\s*<source>)\[^<\]*(</source>)"
    if {![regsub $pattern $text {\199/0\2} text]} {
        error "no $layer in $path"
    }
    set copy [file join [tcltest::temporaryDirectory] rules moved_$layer.lyp]
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

# The pair cell's gates: every place of its rows and a dummy at each row end
set pair_groups [groups::cell design/baseband_amp.tcl [amp::load design/baseband_amp.tcl] pair_cascode]
set pair_leaves {}
dict for {group spec} $pair_groups {
    foreach leaf [list [dict get $spec unit] [dict get $spec dummy]] {
        if {$leaf ni $pair_leaves} {
            lappend pair_leaves $leaf
        }
    }
}
set pair_group [list --group pair_cascode=[join $pair_leaves ,]]
set pair_gates [tcl::mathop::+ {*}[lmap {group spec} $pair_groups {
    tcl::mathop::+ {*}[lmap row [dict get $spec rows] {expr {[string length $row] + 2}}]
}]]

# LU.b, each distance to the farthest point of the N+ area
test rules-latchup-axis-inside {N+ whose far edge is 19.9 um from the tie passes} -body {
    case latchup_axis_19p9 latchup
} -result {0 {latchup: 0 violations}}

test rules-latchup-axis-outside {N+ whose far edge is 20.1 um from the tie fails} -body {
    case latchup_axis_20p1 latchup
} -result {1 {latchup: 1 violation}}

test rules-latchup-diagonal-inside {an N+ square 14.0 um off the tie's corner in x and y (19.8 um) passes} -body {
    case latchup_diagonal_14p0 latchup
} -result {0 {latchup: 0 violations}}

test rules-latchup-diagonal-outside {at 14.2 um in x and y (20.1 um) it fails, which a square grow passes} -body {
    case latchup_diagonal_14p2 latchup
} -result {1 {latchup: 1 violation}}

test rules-latchup-strip {a strip from 5 to 45 um of the tie fails, which a touching test passes} -body {
    case latchup_strip latchup
} -result {1 {latchup: 1 violation}}

test rules-latchup-two-ties {N+ between two ties 39 um apart, no point of it over 19.5 um from the nearer, passes} -body {
    case latchup_two_ties latchup
} -result {0 {latchup: 0 violations}}

test rules-latchup-two-ties-left-far {with the left tie 1.2 um farther the middle is 20.1 um from both and fails} -body {
    case latchup_two_ties_left_far latchup
} -result {1 {latchup: 1 violation}}

test rules-latchup-two-ties-right-far {the same with the right tie farther} -body {
    case latchup_two_ties_right_far latchup
} -result {1 {latchup: 1 violation}}

test rules-latchup-ring-centre {N+ in the middle of a 60 um ring of ties, 29.4 um from it, fails} -body {
    case latchup_ring_centre latchup
} -result {1 {latchup: 1 violation}}

test rules-latchup-well {N+ inside an NWell is not measured at 20.1 um, and near N+ outside it passes} -body {
    lassign [rules [draw latchup_in_well] case --rule latchup] code text
    list $code [regexp -line {^latchup: 0 violations; N\+ areas outside an NWell 1,} $text]
} -result {0 1}

test rules-latchup-uncontacted {p+ active without a contact is no tie} -body {
    lassign [rules [draw latchup_uncontacted] case --rule latchup] code text
    list $code [regexp -line {^latchup: 1 violation; .*substrate ties 0$} $text]
} -result {1 1}

test rules-latchup-not-applicable {a layout without N+ prints the rule as not applicable} -body {
    rules [draw latchup_metal_only] case --rule latchup
} -result {0 {latchup: not applicable, no N+ active area outside an NWell}}

# Wide metal
foreach {metal width space} {Metal1 0.30 0.22 Metal2 0.39 0.24 Metal5 0.39 0.24} {
    set wider [format %.2f [expr {$width + 0.01}]]
    set closer [format %.2f [expr {$space - 0.01}]]
    set narrower [format %.2f [expr {$width - 0.01}]]
    test rules-wide-$metal-fail "a $wider um $metal line with a neighbour at $closer um over 1.01 um fails" -body {
        case wide_${metal}_fail [list wide_metal $metal]
    } -result [list 1 "wide_metal $metal: 1 violation"]

    test rules-wide-$metal-space "at $space um it passes" -body {
        case wide_${metal}_space [list wide_metal $metal]
    } -result [list 0 "wide_metal $metal: 0 violations"]

    test rules-wide-$metal-short "at $closer um over a 0.99 um run it passes" -body {
        case wide_${metal}_short [list wide_metal $metal]
    } -result [list 0 "wide_metal $metal: 0 violations"]

    test rules-wide-$metal-narrow "a $narrower um line at $closer um is left to the kit's deck" -body {
        case wide_${metal}_narrow [list wide_metal $metal]
    } -result [list 0 "wide_metal $metal: 0 violations"]
}

foreach metal {Metal1 Metal4} {
    test rules-wide-$metal-10-fail "$metal at 0.59 um beside a 10.01 um line over 10.01 um fails" -body {
        case wide_${metal}_10_fail [list wide_metal $metal]
    } -result [list 1 "wide_metal $metal: 1 violation"]

    test rules-wide-$metal-10-space "at 0.60 um it passes" -body {
        case wide_${metal}_10_space [list wide_metal $metal]
    } -result [list 0 "wide_metal $metal: 0 violations"]
}

test rules-wide-Metal1-10-short {at 0.59 um over a 9.99 um run it passes} -body {
    case wide_Metal1_10_short {wide_metal Metal1}
} -result {0 {wide_metal Metal1: 0 violations}}

test rules-wide-Metal1-10-narrow {at 0.59 um beside a 9.99 um line it passes} -body {
    case wide_Metal1_10_narrow {wide_metal Metal1}
} -result {0 {wide_metal Metal1: 0 violations}}

test rules-wide-TopMetal2-fail {TopMetal2 at 4.9 um beside a 5.1 um line over 50.1 um fails} -body {
    case wide_TopMetal2_fail {wide_metal TopMetal2}
} -result {1 {wide_metal TopMetal2: 1 violation}}

test rules-wide-TopMetal2-space {at 5.0 um it passes} -body {
    case wide_TopMetal2_space {wide_metal TopMetal2}
} -result {0 {wide_metal TopMetal2: 0 violations}}

test rules-wide-TopMetal2-short {at 4.9 um over 49.9 um it passes} -body {
    case wide_TopMetal2_short {wide_metal TopMetal2}
} -result {0 {wide_metal TopMetal2: 0 violations}}

test rules-wide-TopMetal2-narrow {at 4.9 um beside a 4.9 um line over 50.1 um it passes} -body {
    case wide_TopMetal2_narrow {wide_metal TopMetal2}
} -result {0 {wide_metal TopMetal2: 0 violations}}

test rules-wide-notch {a 0.21 um notch between two 0.31 um arms of one shape fails} -body {
    case wide_notch {wide_metal Metal1}
} -result {1 {wide_metal Metal1: 1 violation}}

test rules-wide-not-applicable {a layout without TopMetal2 prints that layer as not applicable} -body {
    lassign [rules [draw wide_Metal1_space] case --rule wide_metal] code text
    list $code [lsearch -inline -regexp [split $text \n] {^wide_metal TopMetal2}]
} -result {0 {wide_metal TopMetal2: not applicable, no TopMetal2 shapes}}

# Guard rings around the group cell "finger"
foreach {name code summary} {
    ring_closed 0 {guard_ring pair: 0 violations}
    ring_split 0 {guard_ring pair: 0 violations}
    ring_gap 1 {guard_ring pair: 2 violations}
    ring_part 1 {guard_ring pair: 1 violation}
    ring_two 1 {guard_ring pair: 1 violation}
    ring_none 1 {guard_ring pair: 2 violations}
    ring_well 0 {guard_ring pair: 0 violations}
    ring_well_ptap 1 {guard_ring pair: 2 violations}
} {
    test rules-[string map {_ -} $name] "$name: [expr {$code ? {fails} : {passes}}]" -body {
        case $name {guard_ring pair} --group pair=finger
    } -result [list $code $summary]
}

test rules-ring-two-message {a group split over two closed rings is named as such} -body {
    lassign [rules [draw ring_two] case --rule guard_ring --group pair=finger] code text
    string match "*gates lie in 2 separate ptap rings, not one*" $text
} -result 1

test rules-ring-not-applicable {a layout with no group named prints the rule as not applicable} -body {
    rules [draw ring_closed] case --rule guard_ring
} -result {0 {guard_ring: not applicable, no device group is named for case}}

test rules-ring-absent-cell {a group naming a cell that the layout does not place fails} -body {
    rules [draw ring_closed] case --rule guard_ring --group pair=finger,nowhere
} -match glob -result {2 {*case places no cell nowhere*}}

# The cases against copies of the rules with a deliberate bug
test rules-planted-square-grow {the 20.1 um diagonal case fails a copy that grows the ties as squares} -body {
    expr {[planted tests/faults/latchup_square_grow.patch latchup_diagonal_14p2 latchup] ne {1 {latchup: 1 violation}}}
} -result 1

test rules-planted-touching {the strip case fails a copy that passes N+ touching the reach} -body {
    expr {[planted tests/faults/latchup_touching.patch latchup_strip latchup] ne {1 {latchup: 1 violation}}}
} -result 1

test rules-planted-one-hole {the split-ring case fails a copy that asks one hole to hold every gate} -body {
    expr {[planted tests/faults/guard_ring_one_hole.patch ring_split guard_ring --group pair=finger] \
        ne {0 {guard_ring pair: 0 violations}}}
} -result 1

# Input
test rules-missing-gds {a missing file fails} -body {
    rules build/tests/rules/nowhere.gds case
} -match glob -result {2 {*GDS build/tests/rules/nowhere.gds not found*}}

test rules-not-gds {a file that is no GDS fails} -body {
    rules design/baseband_amp.tcl case
} -match glob -result {2 {*does not read as GDS*}}

test rules-absent-top {a top cell that is not there fails} -body {
    rules build/gds/pair_cascode.gds output_pair
} -match glob -result {2 {*holds no cell output_pair (its top cells: pair_cascode)*}}

test rules-garbled-table {a layer table that is no XML fails} -body {
    rules build/gds/pair_cascode.gds pair_cascode --layers design/baseband_amp.tcl
} -match glob -result {2 {*does not read as XML*}}

test rules-table-missing-layer {a layer table without Activ fails} -body {
    set table [moved_table Activ.drawing]
    set channel [open $table]
    set text [string map {<name>Activ.drawing</name> <name>Active</name>} [read $channel]]
    close $channel
    set channel [open $table w]
    puts -nonewline $channel $text
    close $channel
    rules build/gds/pair_cascode.gds pair_cascode --layers $table
} -match glob -result {2 {*lacks Activ.drawing*}}

# Built layouts
test rules-built-pass {every layout that make layout built passes all three rules} -body {
    lassign [run tclsh rules/run.tcl] code text
    list $code [lindex [split $text \n] end]
} -result [list 0 "rules: PASS on [expr {[llength [glob layout/leaf/*.mag]] + [llength [groups::names]] + 2}] layouts"]

test rules-pair-counts {the built pair holds N+ outside an NWell, ties, Metal1 and Metal2, and its ring passes} -body {
    lassign [rules build/gds/pair_cascode.gds pair_cascode {*}$pair_group] code text
    list $code [all_found [layer_counts $text]] \
        [regexp -line "^guard_ring pair_cascode: 0 violations; gates in [join $pair_leaves {, }] $pair_gates," $text]
} -result {0 1 1}

foreach layer {Activ.drawing pSD.drawing Cont.drawing Metal1.drawing Metal2.drawing} {
    test rules-pair-moved-[lindex [split $layer .] 0] "with $layer at a wrong number a count of the pair is zero" -body {
        lassign [rules build/gds/pair_cascode.gds pair_cascode --layers [moved_table $layer]] code text
        all_found [layer_counts $text]
    } -result 0
}

test rules-run-no-python {the driver fails when PYTHON_EXE is not set} -body {
    set saved $env(PYTHON_EXE)
    unset env(PYTHON_EXE)
    lassign [run tclsh rules/run.tcl pair_cascode] code text
    set env(PYTHON_EXE) $saved
    list $code [string match "*PYTHON_EXE is not set*" $text]
} -result {1 1}

test rules-run-crash {a rule run that stops without a verdict fails the driver with the file named} -body {
    set saved $env(PYTHON_EXE)
    set env(PYTHON_EXE) false
    lassign [run tclsh rules/run.tcl --rule latchup pair_cascode] code text
    set env(PYTHON_EXE) $saved
    list $code [lindex [split $text \n] end]
} -result {1 {rules: FAIL build/gds/pair_cascode.gds (latchup did not run)}}

test rules-run-violation {a violation fails the driver with the file and rule named} -body {
    set gds [file join [tcltest::temporaryDirectory] rules notch.gds]
    exec $::env(PYTHON_EXE) tests/rule_cases.py wide_notch $gds notch
    lassign [run tclsh rules/run.tcl $gds] code text
    list $code [lindex [split $text \n] end]
} -result [list 1 "rules: FAIL [file join [tcltest::temporaryDirectory] rules notch.gds] (wide_metal)"]

test rules-run-unknown-layout {a layout of the project with no known device groups fails before any rule runs} -body {
    lassign [run tclsh rules/run.tcl tiled_elsewhere] code text
    list $code [string match "*no device groups are known for tiled_elsewhere*" $text] [lindex [split $text \n] end]
} -result {1 1 {rules: FAIL build/gds/tiled_elsewhere.gds (device groups, so latchup, wide_metal, guard_ring did not run)}}
