# The NMOS bank's mirror ratios and OUT wiring, read from Magic's extraction of the GDS that make layout built

source tests/bench.tcl
source tests/magic.tcl
source tests/extracted.tcl
source tests/tiles.tcl
source rules/files.tcl
source design/groups.tcl
source layout/wiring.tcl

namespace eval bank {
    variable design_path design/baseband_amp.tcl
    variable design [amp::load $design_path]
    variable window 0.02

    # Each pin whose current is compared, with the role that sinks it
    variable pins {OUT m10 TAIL tail VBPC bias_p_sink}

    # Pins held at the amplifier's operating point, with the net of the amplifier they stand for
    variable held {VCN vcn OUT out TAIL tail VBPC vbpc}
}

proc bank::folder {name} {
    fresh_folder nmos_bank $name
}

# Leaves that the extraction flattens, so every wiring capacitance sits in the top cell
proc bank::leaves {cell_groups} {
    set leaves {ptap_piece ptap_corner}
    dict for {group spec} $cell_groups {
        lappend leaves [dict get $spec unit] [dict get $spec dummy]
    }
    return $leaves
}

proc bank::extract {gds name {parasitics 1}} {
    variable design_path
    variable design
    magic_extract $gds nmos_bank [folder $name] $parasitics [leaves [groups::cell $design_path $design nmos_bank]]
}

# The amplifier's operating point at tt: the supply bench's follower on the schematic, with
# the held nets printed as well. Returns net to volts.
proc bank::operating_point {} {
    variable held
    set deck [bench_deck supply cells/baseband_amp.spice benches/baseband_amp_devices.inc tt]
    set probes {}
    set names {}
    foreach {pin net} $held {
        set probe [expr {$net eq "out" ? "v(out)" : "v(xdut.$net)"}]
        lappend probes "let ${net}_v = $probe" "echo \"${net}_v = \$&${net}_v\""
        lappend names ${net}_v
    }
    set lines [split $deck \n]
    set end [lsearch -regexp $lines {^\.endc}]
    if {$end < 0} {
        error "the supply bench has no .endc"
    }
    set deck [join [linsert $lines $end {*}$probes] \n]
    set figures [vouch::spice::run [folder operating_point] supply_op $deck $names]
    set result {}
    foreach {pin net} $held {
        dict set result $pin [dict get $figures ${net}_v]
    }
    return $result
}

# Currents into the pins in nA, from an op at tt of the cell in NETLIST: IBIAS fed with the
# design's bias current, the other pins held at VOLTAGES (pin to volts), VSS at ground
proc bank::currents {netlist voltages name} {
    variable pins
    variable design
    set ports [regexp -inline -line {^\.subckt nmos_bank (.*)$} [read_file $netlist "bank netlist"]]
    if {![llength $ports]} {
        error "$netlist has no subcircuit nmos_bank"
    }
    set nodes {}
    foreach port [regexp -all -inline {\S+} [lindex $ports 1]] {
        switch $port {
            IBIAS {lappend nodes ibias}
            VSS {lappend nodes 0}
            default {
                if {![dict exists $voltages $port]} {
                    error "$netlist: port $port of nmos_bank has no voltage to be held at"
                }
                lappend nodes [string tolower $port]
            }
        }
    }
    set corner [lindex [vouch::corners::pick [vouch::corners::read {}] tt] 0]
    set lines [list "* nmos_bank of [file tail $netlist] at tt, IBIAS fed, the other pins held" \
        {*}[vouch::spice::corner_lines $corner] \
        ".include [file normalize $netlist]" \
        "X1 [join $nodes] nmos_bank" \
        "IREF 0 ibias [dict get $design ibias]"]
    dict for {port volts} $voltages {
        lappend lines "V$port [string tolower $port] 0 dc $volts"
    }
    lappend lines ".control" "op"
    set names {}
    foreach {pin role} $pins {
        lappend lines "let [string tolower $pin]_na = -i(v[string tolower $pin]) * 1e9" \
            "echo \"[string tolower $pin]_na = \$&[string tolower $pin]_na\""
        lappend names [string tolower $pin]_na
    }
    lappend lines ".endc" ".end"
    set figures [vouch::spice::run [folder $name] bank_op "[join $lines \n]\n" $names]
    set result {}
    foreach {pin role} $pins {
        dict set result $pin [dict get $figures [string tolower $pin]_na]
    }
    return $result
}

# Each pin's expected current in nA: the bias current times its role's fingers over the
# reference's, counted in DESIGN
proc bank::expected {design} {
    variable pins
    set ibias [expr {[vouch::units::number [dict get $design ibias] "ibias"] * 1e9}]
    set reference [dict get $design roles reference fingers]
    set result {}
    foreach {pin role} $pins {
        dict set result $pin [expr {$ibias * [dict get $design roles $role fingers] / double($reference)}]
    }
    return $result
}

# PIN's measured current against its expected one: "within N %", or the figures of a miss
proc bank::judge {pin currents expected window} {
    foreach {what table} [list measured $currents expected $expected] {
        if {![dict exists $table $pin]} {
            error "no $what current for $pin"
        }
        if {![string is double -strict [dict get $table $pin]]} {
            error "the $what current of $pin is '[dict get $table $pin]', not a number"
        }
    }
    set measured [dict get $currents $pin]
    set wanted [dict get $expected $pin]
    if {$wanted <= 0} {
        error "the expected current of $pin is $wanted nA"
    }
    set ratio [expr {$measured / $wanted}]
    if {abs($ratio - 1.0) <= $window} {
        return "within [format %g [expr {$window * 100}]] %"
    }
    format "%s at %.4f of its ratio (%.2f nA against %.2f nA)" $pin $ratio $measured $wanted
}

# Wiring capacitance on NET through layout/wiring.tcl's reader
proc bank::wiring {netlist net substrate} {
    wiring::net [wiring::read $netlist nmos_bank $substrate] $net
}

proc bank::print_wiring {net wiring substrate} {
    puts [wiring::line nmos_bank $net $wiring $substrate]
    dict get $wiring total
}

set bank_netlist [bank::extract build/gds/nmos_bank.gds extract]
set bank_voltages [bank::operating_point]
set bank_currents [bank::currents $bank_netlist $bank_voltages extracted_op]
set bank_schematic_currents [bank::currents cells/nmos_bank.spice $bank_voltages schematic_op]
set bank_expected [bank::expected $bank::design]
puts "nmos_bank: held at tt [join [lmap {pin volts} $bank_voltages {format "%s %.4f V" $pin $volts}] {, }]"
foreach {pin role} $bank::pins {
    puts [format "nmos_bank: %s %.2f nA extracted, %.2f nA on the schematic, %.2f nA expected, ratio %.4f" \
        $pin [dict get $bank_currents $pin] [dict get $bank_schematic_currents $pin] \
        [dict get $bank_expected $pin] [expr {[dict get $bank_currents $pin] / [dict get $bank_expected $pin]}]]
}

test nmos_bank-ratio-out {OUT sinks IBIAS times m10's fingers over the reference's within 2 %} -body {
    bank::judge OUT $bank_currents $bank_expected $bank::window
} -result {within 2 %}

test nmos_bank-ratio-tail {TAIL sinks IBIAS times the tail's fingers over the reference's within 2 %} -body {
    bank::judge TAIL $bank_currents $bank_expected $bank::window
} -result {within 2 %}

test nmos_bank-ratio-vbpc {VBPC sinks IBIAS times bias_p_sink's fingers over the reference's within 2 %} -body {
    bank::judge VBPC $bank_currents $bank_expected $bank::window
} -result {within 2 %}

test nmos_bank-schematic {the extracted bank's currents equal the schematic's within 0.1 %} -body {
    lmap {pin role} $bank::pins {
        bank::judge $pin $bank_currents $bank_schematic_currents 0.001
    }
} -result {{within 0.1 %} {within 0.1 %} {within 0.1 %}}

test nmos_bank-wrong-count {a tail count one finger off in either direction misses the 2 % window} -body {
    lmap fingers {20 22} {
        set design $bank::design
        dict set design roles tail fingers $fingers
        string match "TAIL at *" [bank::judge TAIL $bank_currents [bank::expected $design] $bank::window]
    }
} -result {1 1}

test nmos_bank-window-edges {ratios just inside the 2 % window pass and just outside it fail, above and below} -body {
    set expected {OUT 1000.0}
    lmap measured {1019.9 1020.1 980.1 979.9} {
        bank::judge OUT [list OUT $measured] $expected 0.02
    }
} -result {{within 2 %} {OUT at 1.0201 of its ratio (1020.10 nA against 1000.00 nA)} {within 2 %} {OUT at 0.9799 of its ratio (979.90 nA against 1000.00 nA)}}

test nmos_bank-garbled-current {a missing or unreadable current fails} -body {
    list [catch {bank::judge OUT {TAIL 1.0} {OUT 1.0} 0.02} first] $first \
        [catch {bank::judge OUT {OUT 1.0} {OUT abc} 0.02} second] $second
} -result {1 {no measured current for OUT} 1 {the expected current of OUT is 'abc', not a number}}

test nmos_bank-missing {a missing netlist fails, and so does one without the bank} -body {
    set garbled [write_text [file join [bank::folder garbled] nmos_bank.spice] "* no subcircuit\n"]
    list [catch {bank::currents build/extracted/no_bank.spice $bank_voltages missing_op} first] $first \
        [catch {bank::currents $garbled $bank_voltages garbled_op} second] [string match "*has no subcircuit nmos_bank" $second]
} -result {1 {bank netlist build/extracted/no_bank.spice not found} 1 1}

test nmos_bank-out-wiring {the bank's OUT wiring, to the substrate and to its other nets, stays inside the design source's OUT allowance} -body {
    set substrate [magic_substrate $bank_netlist]
    set total [bank::print_wiring OUT [bank::wiring $bank_netlist OUT $substrate] $substrate]
    set allowance [expr {[vouch::units::number [dict get $bank::design wiring OUT] "OUT allowance"] * 1e15}]
    expr {$total > 0 && $total <= $allowance ? "inside" : "$total fF against $allowance fF"}
} -result inside

test nmos_bank-wiring-sums {wiring sums the capacitors on a net, written either way round, apart to the substrate} -body {
    set netlist [write_text [file join [bank::folder sums] sums.spice] [join {
        ".subckt nmos_bank OUT VSS"
        "C1 OUT VSS 10f"
        "C2 t1 OUT 3f"
        "C3 OUT t1 2.5f"
        "C4 VSS OUT 1.5f"
        "C5 r1 VSS 7f"
        ".ends"
    } \n]]
    set wiring [bank::wiring $netlist OUT VSS]
    list [format %.2f [dict get $wiring substrate]] [dict map {net femto} [dict get $wiring others] {format %.2f $femto}]
} -result {11.50 {t1 5.50}}

test nmos_bank-wiring-garbled {a net with no capacitor and an unreadable capacitor line both fail} -body {
    set folder [bank::folder wiring_garbled]
    set empty [write_text [file join $folder empty.spice] ".subckt nmos_bank OUT VSS\nC1 t1 VSS 1f\n.ends\n"]
    set garbled [write_text [file join $folder garbled.spice] ".subckt nmos_bank OUT VSS\nC1 OUT VSS\n.ends\n"]
    list [catch {bank::wiring $empty OUT VSS} first] [string match "*holds no capacitor on OUT" $first] \
        [catch {bank::wiring $garbled OUT VSS} second] [string match "*does not read as C NODE NODE VALUE" $second]
} -result {1 1 1 1}

# Tiler runs on other design sources, through Magic

proc bank::tile {design_text name} {
    tile_cell nmos_bank $design_text [folder $name]
}

test nmos_bank-filler {a design with two fingers fewer of m10 tiles with filler dummies, every finger on its nets} -body {
    set text "[read_file $bank::design_path {design source}]\ndict set amp roles m10 fingers 44\ndict set amp roles m10 id 1.1u\ndict set amp roles m9 id 1.1u\n"
    lassign [bank::tile $text filler] code message gds
    if {$code || ![file exists $gds]} {
        error "the tiler wrote no $gds: $message"
    }
    set counts [device_counts [bank::extract $gds filler_extract 0] nmos_bank]
    lmap key {"OUT/IBIAS/VSS/VSS 0.5" "t1/IBIAS/VSS/VSS 0.5" "r1/IBIAS/VSS/VSS 0.5" "VBPC/IBIAS/VSS/VSS 0.5"
              "VSS/VSS/VSS/VSS 0.5" "TAIL/VCN/t1/VSS 5" "IBIAS/VCN/r1/VSS 5" "VSS/VSS/VSS/VSS 5"} {
        expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}
    }
} -result [list 44 [dict get $bank::design roles tail fingers] [dict get $bank::design roles reference fingers] \
    [dict get $bank::design roles bias_p_sink fingers] 14 [dict get $bank::design roles tail_cascode fingers] \
    [dict get $bank::design roles reference_cascode fingers] 2]

test nmos_bank-garbled-design {a garbled design source is refused and writes no GDS} -body {
    lassign [bank::tile "dict set amp roles \{\n" garbled_design] code message gds
    list $code [string match "*tile_nmos_bank:*" $message] [file exists $gds]
} -result {1 1 0}
