# Tie-piece stand-in for lvs; it runs Magic on the GDS that make layout built

source tests/magic.tcl

proc tie {gds schematic} {
    set folder [file join [tcltest::temporaryDirectory] tie_lvs [file rootname [file tail $schematic]]]
    set code [catch {exec tclsh rules/tie_lvs.tcl $gds $schematic $folder 2>@1} text]
    return [list $code $text]
}

test tie-piece {the straight piece matches its schematic} -body {
    tie build/gds/ptap_piece.gds cells/leaf/ptap_piece.spice
} -result {0 {tie_lvs: ptap_piece: no device, ports {VSS} match}}

test tie-corner {the corner piece matches its schematic} -body {
    lindex [tie build/gds/ptap_corner.gds cells/leaf/ptap_corner.spice] 0
} -result 0

test tie-ntap-piece {the straight NWell-tie piece matches its schematic} -body {
    tie build/gds/ntap_piece.gds cells/leaf/ntap_piece.spice
} -result {0 {tie_lvs: ntap_piece: no device, ports {VDD} match}}

test tie-ntap-corner {the corner NWell-tie piece matches its schematic} -body {
    lindex [tie build/gds/ntap_corner.gds cells/leaf/ntap_corner.spice] 0
} -result 0

test tie-device {a layout with a device fails against a schematic without one} -body {
    tie build/gds/hvn_unit_3u.gds tests/cases/tie_unit_no_device.spice
} -match glob -result {1 {*the layout holds 1 devices, the schematic none*}}

test tie-schematic-device {a schematic with a device is no tie piece} -body {
    tie build/gds/hvn_unit_3u.gds cells/leaf/hvn_unit_3u.spice
} -match glob -result {1 {*holds devices*}}

test tie-wrong-port {a port of another name fails} -body {
    tie build/gds/ptap_piece.gds tests/cases/tie_wrong_port.spice
} -match glob -result {1 {*the layout has ports {VSS}, the schematic {GND}*}}

test tie-extra-port {a port that the layout lacks fails} -body {
    lindex [tie build/gds/ptap_piece.gds tests/cases/tie_two_ports.spice] 0
} -result 1

test tie-missing-gds {a missing layout fails} -body {
    tie build/tests/nowhere/ptap_piece.gds cells/leaf/ptap_piece.spice
} -match glob -result {1 {*not found*}}

test tie-missing-schematic {a missing schematic fails} -body {
    tie build/gds/ptap_piece.gds tests/cases/no_such.spice
} -match glob -result {1 {*not found*}}

test tie-garbled {a schematic with no .ends fails} -body {
    tie build/gds/ptap_piece.gds tests/cases/tie_garbled.spice
} -match glob -result {1 {*has no .ends*}}

test tie-unread-line {a line the check does not read fails} -body {
    tie build/gds/ptap_piece.gds tests/cases/tie_directive.spice
} -match glob -result {1 {*line 3 is not understood*}}

# tests/cases/ptap_uncontacted holds ptap_piece without its contacts
test tie-uncontacted {a piece whose metal never reaches the substrate fails} -body {
    set folder [file join [tcltest::temporaryDirectory] uncontacted]
    file mkdir $folder
    set script [file join $folder write.tcl]
    set channel [open $script w]
    puts $channel "addpath [file normalize tests/cases/ptap_uncontacted]"
    puts $channel "load ptap_piece"
    puts $channel "gds write [file normalize $folder]/ptap_piece.gds"
    puts $channel "quit -noprompt"
    close $channel
    lassign [magic_run $script {}] code
    list $code {*}[tie [file join $folder ptap_piece.gds] cells/leaf/ptap_piece.spice]
} -match glob -result {0 1 {*the substrate is node *, on no port, so the piece ties nothing*}}

# tests/cases/ntap_uncontacted holds ntap_piece without its contacts
test tie-ntap-uncontacted {an NWell-tie piece whose metal never reaches the NWell fails} -body {
    set folder [file join [tcltest::temporaryDirectory] ntap_uncontacted]
    file mkdir $folder
    set script [file join $folder write.tcl]
    set channel [open $script w]
    puts $channel "addpath [file normalize tests/cases/ntap_uncontacted]"
    puts $channel "load ntap_piece"
    puts $channel "gds write [file normalize $folder]/ntap_piece.gds"
    puts $channel "quit -noprompt"
    close $channel
    lassign [magic_run $script {}] code
    list $code {*}[tie [file join $folder ntap_piece.gds] cells/leaf/ntap_piece.spice]
} -match glob -result {0 1 {*the NWell is on no port, so the piece ties nothing*}}
