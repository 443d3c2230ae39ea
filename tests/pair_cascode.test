# pair_cascode tiler runs on other design sources, through Magic, and the built cell

source tests/magic.tcl
source rules/files.tcl
source design/groups.tcl
source layout/wiring.tcl

proc tile {design gds} {
    file delete $gds
    magic_run layout/tile_pair_cascode.tcl [list GROUPS_DESIGN $design GROUPS_GDS $gds]
}

# A copy of the amplifier's design source with another pair pattern and finger count
proc design_with {name pattern fingers} {
    set text [read_file design/baseband_amp.tcl "design source"]
    if {![regsub {dict set amp pattern \{[^\}]*\}} $text "dict set amp pattern {$pattern}" text]
        || ![regsub {(roles pair \{[^\}]*fingers )[0-9]+} $text "\\1$fingers" text]} {
        error "design/baseband_amp.tcl has no pattern or pair fingers to change"
    }
    set path [file join [tcltest::temporaryDirectory] $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Fingers of the flat Magic extraction by role, from each device's drain, gate and source
proc fingers {gds} {
    set folder [file join [tcltest::temporaryDirectory] pair_cascode_extract]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel "gds read [file normalize $gds]"
    puts $channel "load pair_cascode"
    puts $channel "cd [file normalize $folder]"
    puts $channel "extract all"
    puts $channel "ext2spice hierarchy off"
    puts $channel "ext2spice -o [file normalize $folder]/pair_cascode.spice"
    puts $channel "quit -noprompt"
    close $channel
    magic_run $script {}
    set text [read_file [file join $folder pair_cascode.spice] "extracted netlist"]
    set roles {{d1 INP TAIL} M1 {d2 INN TAIL} M2 {O1 VCASC d1} M3 {X VCASC d2} M4 {VSS VSS VSS} dummy}
    set counts [dict create M1 0 M2 0 M3 0 M4 0 dummy 0]
    foreach line [regexp -all -inline -line {^X\S+ .* sg13_hv_nmos .*$} $text] {
        set terminals [lrange $line 1 3]
        if {[dict exists $roles $terminals]} {
            dict incr counts [dict get $roles $terminals]
        } else {
            dict incr counts other
        }
    }
    return $counts
}

# Wiring capacitance of each named net of the cell's own level, with parasitics
proc wiring {gds nets} {
    set netlist [magic_extract $gds pair_cascode [file join [tcltest::temporaryDirectory] pair_cascode_rc] 1]
    set read [wiring::read $netlist pair_cascode]
    set totals [dict create]
    foreach net $nets {
        dict set totals $net [dict get [wiring::net $read $net] total]
    }
    return $totals
}

test pair-cascode-two-rows {a two-row pair of two fingers a side tiles beside the cascodes} -body {
    set gds [file join [tcltest::temporaryDirectory] two_rows.gds]
    lassign [tile [design_with two_rows {AB BA} 2] $gds] code
    list $code [fingers $gds]
} -result {0 {M1 2 M2 2 M3 5 M4 5 dummy 6}}

test pair-cascode-odd-rows {a pair of three rows is refused and writes no GDS} -body {
    set gds [file join [tcltest::temporaryDirectory] three_rows.gds]
    lassign [tile [design_with three_rows {ABBA BAAB ABBA} 6] $gds] code text
    list $code [string match "*pair has 3 rows*even number*" $text] [file exists $gds]
} -result {1 1 0}

test pair-cascode-off-centre {a pattern that is not common-centroid is refused with the design source's message} -body {
    set gds [file join [tcltest::temporaryDirectory] off_centre.gds]
    lassign [tile [design_with off_centre {AABB AABB} 4] $gds] code text
    list $code [string match "*the pattern AABB/AABB is not common-centroid*" $text] [file exists $gds]
} -result {1 1 0}

test pair-cascode-other-leaf {a pair of another length is refused, because the tiler knows the 3 um leaves only} -body {
    set gds [file join [tcltest::temporaryDirectory] long_pair.gds]
    set path [design_with long_pair {ABBAAB BAABBA ABBAAB BAABBA} 12]
    set text [read_file $path "design source"]
    regsub {(roles pair \{type sg13_hv_nmos w 5 l )3} $text {\110} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [tile $path $gds] code text
    list $code [string match "*group pair uses hvn_unit_10u and hvn_dummy_10u*" $text] [file exists $gds]
} -result {1 1 0}

test pair-cascode-missing {a missing design source is refused and writes no GDS} -body {
    set gds [file join [tcltest::temporaryDirectory] missing.gds]
    lassign [tile [file join [tcltest::temporaryDirectory] no_such_design.tcl] $gds] code
    list $code [file exists $gds]
} -result {1 0}

# The cell that make layout built
test pair-cascode-built {the built cell holds the design source's fingers of each role} -body {
    set design [amp::load design/baseband_amp.tcl]
    set cell_groups [groups::cell design/baseband_amp.tcl $design pair_cascode]
    set expected [dict create]
    set dummies 0
    foreach {group letters} {pair {A M1 B M2} cascode_n {A M3 B M4}} {
        set rows [dict get $cell_groups $group rows]
        foreach {letter role} $letters {
            dict set expected $role [regexp -all $letter [join $rows ""]]
        }
        incr dummies [expr {2 * [llength $rows]}]
    }
    dict set expected dummy $dummies
    set found [fingers build/gds/pair_cascode.gds]
    expr {$found eq $expected ? "match" : "$found against $expected"}
} -result match

test pair-cascode-alike {the pair's drains and the cascodes' drains see wiring within 5 % of each other} -body {
    set totals [wiring build/gds/pair_cascode.gds {d1 d2 O1 X}]
    puts "pair_cascode: wiring [join [lmap {net value} $totals {format "%s %.2f fF" $net $value}] {, }]"
    set unlike {}
    foreach {first second} {d1 d2 O1 X} {
        set a [dict get $totals $first]
        set b [dict get $totals $second]
        if {$a <= 0 || $b <= 0 || abs($a - $b) > 0.05 * max($a, $b)} {
            lappend unlike "$first [format %.2f $a] fF, $second [format %.2f $b] fF"
        }
    }
    join $unlike {; }
} -result {}

test pair-cascode-ring {rules/run.tcl reads the cell's leaves from the design source and finds every gate inside the ring} -body {
    set design [amp::load design/baseband_amp.tcl]
    set gates 0
    dict for {group spec} [groups::cell design/baseband_amp.tcl $design pair_cascode] {
        set rows [dict get $spec rows]
        incr gates [expr {[string length [join $rows ""]] + 2 * [llength $rows]}]
    }
    set code [catch {exec tclsh rules/run.tcl --rule guard_ring pair_cascode 2>@1} text]
    list $code [regexp -line "^guard_ring pair_cascode: 0 violations; gates in hvn_unit_3u, hvn_dummy_3u $gates," $text]
} -result {0 1}
