# The signed-off decks of baseband_amp read only what the extracted netlist keeps

source tests/bench.tcl

# Once the amplifier has a layout, signoff runs these decks on its extracted netlist, where
# the devices are X0, X1 and so on and only the pins and the labelled nets o1 and x keep
# their names.
set labelled_nets {o1 x}

# The benches of CELL in a signoff configuration, as name and deck path
proc signed_benches {config cell} {
    lassign [vouch::corners::tables $config bench] top tables
    set benches {}
    foreach table $tables {
        lassign $table where fields
        set bench {}
        foreach key {name deck cell} {
            if {![dict exists $fields $key]} {
                error "$where: a bench has no $key"
            }
            if {![regexp {^"([^"]*)"$} [dict get $fields $key] -> value]} {
                error "$where: the bench's $key is not a quoted string"
            }
            dict set bench $key $value
        }
        if {[dict get $bench cell] eq $cell} {
            lappend benches [dict get $bench name] [dict get $bench deck]
        }
    }
    return $benches
}

# What a deck reads that the extracted netlist does not hold, one problem a line: an OSDI
# device by name (@), the device list or its variables, or a net inside the amplifier other
# than the labelled ones. signoff supplies the models, so a deck includes no file, and one
# that did would hide its lines from this check.
proc deck_problems {text} {
    set lines {}
    set instances {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq {}} {
            continue
        }
        lappend lines [string trim $line]
        if {[regexp -nocase {^(x\S+)\s.*\sbaseband_amp$} [string trim $line] -> instance]} {
            lappend instances [string tolower $instance]
        }
    }
    if {![llength $instances]} {
        return [list "instantiates no baseband_amp"]
    }

    set problems {}
    foreach line $lines {
        if {[string first @ $line] >= 0} {
            lappend problems "reads a device by name: $line"
            continue
        }
        if {[regexp -nocase {^(\.(inc|include|lib)|source)\M} $line]} {
            lappend problems "includes a file: $line"
            continue
        }
        if {[regexp -nocase {baseband_amp_devices} $line]} {
            lappend problems "names the device list: $line"
            continue
        }
        if {[regexp {\$\{?amp_} $line]} {
            lappend problems "reads a device-list variable: $line"
            continue
        }
        foreach instance $instances {
            set pattern "\\m[string map {. \\.} $instance]\\.(\[^\\s()\\\[\\\],=\]+)"
            foreach {- net} [regexp -all -inline -nocase $pattern $line] {
                if {[string tolower $net] ni $::labelled_nets} {
                    lappend problems "reads $instance.$net inside the amplifier: $line"
                }
            }
        }
    }
    return $problems
}

proc deck_file_problems {path} {
    if {![file readable $path]} {
        return [list "deck $path not found"]
    }
    deck_problems [read_file $path deck]
}

set signed [signed_benches signoff/baseband_amp.toml baseband_amp]

test decks-signed-listed {the configuration lists the benches of baseband_amp, openloop and noise among them} -body {
    list [expr {[dict size $signed] >= 2}] [dict exists $signed openloop] [dict exists $signed noise]
} -result {1 1 1}

dict for {name path} $signed {
    test decks-signed-$name "the signed-off deck $path reads only pins, o1, x and its own sources" -body {
        deck_file_problems $path
    } -result {}
}

# Cases of the reader

set clean_deck {* clean
Xdut vdd vss inp out out ibias baseband_amp
* a comment may name @n.xdut.xm1 and xdut.tail
.nodeset v(xdut.o1)=3 v(XDUT.X)=3
.control
op
let idd_ua = -i(vdd) * 1e6
let stage1 = v(xdut.o1) - v(xdut.x)
.endc
.end
}

test decks-reader-clean {a deck that reads pins, o1, x and a source's current passes, whatever its comments say} -body {
    deck_problems $clean_deck
} -result {}

foreach {case line wanted} {
    device {let gm = @n.xdut.xm1_r1c1.nsg13_hv_nmos[gm]} {reads a device by name*}
    own-device {let c = @cload[capacitance]} {reads a device by name*}
    include {.include baseband_amp_devices.inc} {includes a file*}
    other-include {.inc probe_devices.inc} {includes a file*}
    source {source baseband_amp_devices.inc} {includes a file*}
    device-list {set list = baseband_amp_devices.inc} {names the device list*}
    variable {foreach name $amp_m1} {reads a device-list variable*}
    braced-variable {echo {$amp_roles}} {reads a device-list variable*}
    inner-net {let tail = v(xdut.tail)} {reads xdut.tail inside the amplifier*}
    split-net {let o1 = v(xdut.o1__1)} {reads xdut.o1__1 inside the amplifier*}
    upper-case {let vcasc = V(XDUT.VCASC)} {reads xdut.VCASC inside the amplifier*}
} {
    test decks-reader-$case "a deck with '$line' fails" -body {
        set problems [deck_problems [string map [list ".control\nop\n" ".control\nop\n$line\n"] $clean_deck]]
        list [llength $problems] [string match $wanted [lindex $problems 0]]
    } -result {1 1}
}

test decks-reader-other-instance {an amplifier placed as X1 has its inner nets caught under that name} -body {
    deck_problems [string map {Xdut X1 xdut.o1 x1.o1 xdut.x x1.x XDUT.X X1.X "op\n" "op\nlet d1 = v(x1.d1)\n"} $clean_deck]
} -result {{reads x1.d1 inside the amplifier: let d1 = v(x1.d1)}}

test decks-reader-no-amplifier {a deck that places no baseband_amp fails} -body {
    deck_problems [string map {baseband_amp other_amp} $clean_deck]
} -result {{instantiates no baseband_amp}}

test decks-reader-missing {a deck that is not there fails} -body {
    deck_file_problems benches/no_such_deck.sp
} -result {{deck benches/no_such_deck.sp not found}}

test decks-reader-garbled-config {a configuration whose bench has no deck fails} -body {
    set path [write_text [file join [tcltest::temporaryDirectory] no_deck.toml] \
        "\[\[bench\]\]\nname = \"openloop\"\ncell = \"baseband_amp\"\n"]
    signed_benches $path baseband_amp
} -returnCodes error -match glob -result {*a bench has no deck}

test decks-planted-device {a copy of the offset bench that reads gm of an input finger fails} -body {
    set folder [patched_benches deck_reads_device tests/faults/deck_reads_device.patch]
    deck_file_problems [file join $folder offset.sp]
} -result {{reads a device by name: let gm1_us = @n.xdut.xm1_r1c1.nsg13_hv_nmos[gm] * 1e6}}
