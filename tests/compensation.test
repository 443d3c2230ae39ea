# The capacitor array and R1's string, read from Magic's extraction of the GDS that make layout built

source tests/bench.tcl
source tests/magic.tcl
source tests/kit.tcl
source rules/files.tcl
source design/passives.tcl

namespace eval compensation {
    variable design [passives::load design/baseband_amp.tcl]
}

proc compensation::folder {name} {
    fresh_folder compensation $name
}

# The flat extracted netlist of CELL from GDS, wiring capacitance kept
proc compensation::extract {cell gds name} {
    magic_extract $gds $cell [folder $name] 1 {cmim_unit rhigh_segment}
}

# Device lines of MODEL as their nets
proc compensation::devices {netlist model} {
    set found {}
    foreach line [regexp -all -inline -line "^X\\S+ .* $model .*\$" [read_file $netlist "extracted netlist"]] {
        set words [regexp -all -inline {\S+} $line]
        lappend found [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]]
    }
    return $found
}

# Wiring capacitance of NET in F: to the substrate alone, or to every other node
proc compensation::wiring {netlist net {to substrate}} {
    set substrate [magic_substrate $netlist]
    set total 0.0
    foreach {-> first second value} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} \
            [read_file $netlist "extracted netlist"]] {
        if {$first ne $net && $second ne $net} {
            continue
        }
        set other [expr {$first eq $net ? $second : $first}]
        if {$to eq "substrate" && $other ne $substrate} {
            continue
        }
        set total [expr {$total + [vouch::units::number $value "capacitance of $net"]}]
    }
    return $total
}

# A copy of the netlist beside it with its substrate node made a port at the end, so a deck
# can ground it
proc compensation::with_substrate {netlist cell} {
    set substrate [magic_substrate $netlist]
    set text [read_file $netlist "extracted netlist"]
    if {![regsub -line "^(\\.subckt $cell .*)\$" $text "\\1 $substrate" text]} {
        error "$netlist has no subcircuit $cell"
    }
    write_text [file rootname $netlist]_grounded.spice $text
}

# C3 between NZ and OUT in fF: 1 V AC on NZ, the current into OUT, every other port grounded.
# Magic gives a resistor's body a node of its own, tied to the rest by wiring capacitance
# alone, so each deck shunts every node with 1e15 ohm to give the op a solution.
proc compensation::c3_ff {netlist folder} {
    set ports [regexp -inline -line {^\.subckt cap_array (.*)$} [read_file $netlist "extracted netlist"]]
    set ports [lindex [regexp -all -inline {\S+} [lindex $ports 1]]]
    set nets [lmap port $ports {expr {$port eq "NZ" ? "nz" : ($port eq "OUT" ? "out" : "0")}}]
    set copy [with_substrate $netlist cap_array]
    set deck [join [list "* C3 of the extracted array, 1 V AC at 1 MHz on NZ" \
        ".lib cornerCAP.lib cap_typ" \
        ".option rshunt = 1e15" \
        ".include $copy" \
        "V1 nz 0 dc 0 ac 1" \
        "VOUT out 0 dc 0" \
        "X1 [join $nets] 0 cap_array" \
        ".control" \
        "ac lin 1 1meg 1meg" \
        "let c_ff = abs(i(vout)) / (2 * pi * 1e6) * 1e15" \
        {echo "c_ff = $&c_ff"} \
        ".endc" ".end"] \n]\n
    dict get [vouch::spice::run $folder c3 $deck {c_ff}] c_ff
}

# R1 between A and B in ohm: 0.1 V across, SUB and the substrate grounded
proc compensation::r1_ohm {netlist folder} {
    set copy [with_substrate $netlist r1_string]
    set deck [join [list "* R1 of the extracted string, 0.1 V across" \
        ".lib cornerRES.lib res_typ" \
        ".option rshunt = 1e15" \
        ".include $copy" \
        "V1 a 0 dc 0.1" \
        "X1 a 0 0 0 r1_string" \
        ".control" \
        "op" \
        "let r_ohm = 0.1 / abs(i(v1))" \
        {echo "r_ohm = $&r_ohm"} \
        ".endc" ".end"] \n]\n
    dict get [vouch::spice::run $folder r1 $deck {r_ohm}] r_ohm
}

# Which of C3's plates has the larger capacitance to the substrate
proc compensation::heavier_plate {netlist} {
    set top [wiring $netlist NZ]
    set bottom [wiring $netlist OUT]
    if {$top <= 0 || $bottom <= 0} {
        error "no wiring capacitance to the substrate on NZ ($top F) or OUT ($bottom F)"
    }
    expr {$bottom > $top ? "OUT" : "NZ"}
}

set cap_netlist [compensation::extract cap_array build/gds/cap_array.gds cap_array]
set r1_netlist [compensation::extract r1_string build/gds/r1_string.gds r1_string]

test compensation-c3-units {the array holds C3's, C1's and C2's units on the schematic's nets, and dummies on VDD} -body {
    set count {}
    foreach nets [compensation::devices $cap_netlist cap_cmim] {
        dict incr count [join $nets /]
    }
    lmap key {NZ/OUT O1/VDD X/VDD VDD/VDD} {expr {[dict exists $count $key] ? [dict get $count $key] : 0}}
} -result [list [dict get $compensation::design c3] [dict get $compensation::design c1] \
    [dict get $compensation::design c2] [regexp -all D [join [passives::grid $compensation::design] ""]]]

test compensation-c3-hand {C3 from an AC run of the extracted array at tt lies within 3 % of its units by hand} -body {
    set measured [compensation::c3_ff $cap_netlist [compensation::folder c3_run]]
    set cmim [dict get $compensation::design cmim]
    set hand [expr {[dict get $compensation::design c3] * [cmim_hand [dict get $cmim w] [dict get $cmim l]] * 1e15}]
    expr {[near $measured $hand 0.03] ? "within 3 %" : "C3 $measured fF against $hand fF by hand"}
} -result {within 3 %}

test compensation-r1-hand {R1 from an op run of the extracted string at tt lies within 5 % of its segments by hand} -body {
    set measured [compensation::r1_ohm $r1_netlist [compensation::folder r1_run]]
    set rhigh [dict get $compensation::design rhigh]
    set hand [expr {[dict get $compensation::design r1] * [rhigh_hand [dict get $rhigh w] [dict get $rhigh l]]}]
    expr {[near $measured $hand 0.05] ? "within 5 %" : "R1 $measured ohm against $hand ohm by hand"}
} -result {within 5 %}

test compensation-r1-segments {the string holds R1's segments, each with its body on SUB} -body {
    set segments [compensation::devices $r1_netlist rhigh]
    list [llength $segments] [llength [lsearch -all -index 2 -exact $segments SUB]]
} -result [list [dict get $compensation::design r1] [dict get $compensation::design r1]]

test compensation-plates {C3's bottom plate (OUT) has the larger capacitance to the substrate} -body {
    compensation::heavier_plate $cap_netlist
} -result OUT

test compensation-c1-c2 {C1 and C2 have the same wiring capacitance within 5 %} -body {
    set o1 [compensation::wiring $cap_netlist O1 all]
    set x [compensation::wiring $cap_netlist X all]
    list [expr {$o1 > 0 && $x > 0}] [near $o1 $x 0.05]
} -result {1 1}

test compensation-missing {a cell with no GDS fails} -body {
    list [catch {compensation::extract cap_array build/gds/no_array.gds missing} message] $message
} -result {1 {layout build/gds/no_array.gds not found}}

test compensation-planted-plates {a copy of the tiler that swaps C3's plates fails the plate test} -body {
    set folder [compensation::folder planted_plates]
    file mkdir $folder/layout
    file copy layout/tile_cap_array.tcl $folder/layout
    exec patch -s -p1 -d $folder < tests/faults/cap_plates_swapped.patch
    set gds $folder/cap_array.gds
    lassign [magic_run $folder/layout/tile_cap_array.tcl [list CAP_GDS $gds]] code text
    if {$code || ![file exists $gds]} {
        error "the planted tiler wrote no $gds: $text"
    }
    compensation::heavier_plate [compensation::extract cap_array $gds planted_plates_extract]
} -result NZ

test compensation-no-leaf {a design source without its cmim leaf is refused and writes no GDS} -body {
    set folder [compensation::folder no_leaf]
    file mkdir $folder
    set text [read_file design/baseband_amp.tcl "design source"]
    regsub -line {^dict set amp leaves cmim .*$} $text {} text
    write_text $folder/design.tcl $text
    set gds $folder/cap_array.gds
    lassign [magic_run layout/tile_cap_array.tcl [list CAP_DESIGN $folder/design.tcl CAP_GDS $gds]] code text
    list $code [string match "*key 'leaves cmim' is missing*" $text] [file exists $gds]
} -result {1 1 0}
