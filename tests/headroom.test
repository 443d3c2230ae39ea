# The headroom bench's post script on written logs and netlists, and on the schematic beside the probe

source tests/bench.tcl
source benches/headroom_margin.tcl

# Written cases

set step_values {1.15 1.25 1.35 1.45 1.55 1.65 1.75 1.85 1.95 2.05 2.15}

# show's block of MODEL with a column for each device {name vds vdss ids}, whose name
# show cuts to 21 characters
proc show_block {model devices} {
    set lines [list " $model: A simulator independent device loaded with OSDI"]
    foreach {label index} {device 0 model 0 vds 1 vdss 2 ids 3} {
        set line [format %11s $label]
        foreach device $devices {
            set value [lindex $device $index]
            if {$label eq "model"} {
                set value $value:model
            }
            append line [format %22s [string range $value 0 20]]
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# A log of the bench with BLOCKS at every step, or at a step of STEPS (vin and its blocks)
# where given. WITHOUT drops steps, and DONE 0 drops the final line.
proc show_log {blocks {steps {}} {without {}} {done 1}} {
    set text "\nNote: No compatibility mode selected!\n\nCircuit: * headroom at tt\n\n"
    foreach vin $::step_values {
        if {$vin in $without} {
            continue
        }
        append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
        append text "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
        append text "No. of Data Rows : 1\nheadroom step at vin $vin V\n"
        set step_blocks [expr {[dict exists $steps $vin] ? [dict get $steps $vin] : $blocks}]
        foreach block $step_blocks {
            append text $block\n
        }
    }
    if {$done} {
        append text "headroom steps done\n"
    }
    append text "Note: Simulation executed from .control section \n"
}

# Three MOS devices, one of them a dummy, and a resistor segment
set amp_netlist {* amp for the headroom script
.subckt amp VDD VSS INP INN OUT IBIAS
XM1 d1 INP tail VSS sg13_hv_nmos w=5u l=3u ng=1
XM2 d1 bias VDD VDD sg13_hv_pmos w=2u
+ l=5u ng=1
XMD VSS VSS VSS VSS sg13_hv_nmos w=5u l=3u ng=1
XR1 d1 nz VSS rhigh w=1u l=1u
.ends
}

# XM1 700 mV and XM2 300 mV out of triode, the dummy off
set nmos {n.xdut.xm1.nsg13_hv_nmos 0.8 0.1 2.5e-07}
set pmos {n.xdut.xm2.nsg13_hv_pmos 0.5 0.2 2.5e-07}
set dummy {n.xdut.xmd.nsg13_hv_nmos 0 0.08 1e-15}
set resistors [show_block r3_cmc {
    {n.xdut.xr1_2.nr1 ????????? ????????? ?????????}
    {n.xdut.xr1_1.nr1 ????????? ????????? ?????????}
}]

proc amp_log {devices {steps {}} {without {}} {done 1}} {
    show_log [list [show_block PSP103VA $devices] $::resistors] $steps $without $done
}

proc margin_of {log {netlist {}}} {
    if {$netlist eq {}} {
        set netlist $::amp_netlist
    }
    set figures [headroom::margin $log $netlist amp]
    list [format %.3f [dict get $figures margin_mv]] [dict get $figures judged_devices] [dict get $figures off_devices]
}

# Runs SCRIPT as signoff's post step on a folder of LOG and NETLIST, either left out where
# it is the word missing, and returns its exit code, what it printed and its message
proc post_case {name log {netlist {}} {script benches/headroom_margin.tcl}} {
    if {$netlist eq {}} {
        set netlist $::amp_netlist
    }
    set folder [fresh_folder headroom $name]
    if {$log ne "missing"} {
        write_text [file join $folder run.log] $log
    }
    if {$netlist ne "missing"} {
        write_text [file join $folder cells.spice] $netlist
    }
    set messages [file join [tcltest::temporaryDirectory] headroom $name.stderr]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $script amp 2> $messages} printed]
    regsub {\n?child process exited abnormally$} $printed {} printed
    list $code $printed [string trim [read_file $messages "messages"]]
}

test headroom-read {the amplifier's case gives XM2's margin, two devices judged and the dummy off} -body {
    margin_of [amp_log [list $dummy $pmos $nmos]]
} -result {300.000 2 1}

test headroom-main {the main prints the three figures as signoff reads them} -body {
    post_case main [amp_log [list $dummy $pmos $nmos]]
} -result {0 {margin_mv = 300.000
judged_devices = 2
off_devices = 1} {}}

test headroom-least-both-orders {of two unequal margins the lesser is taken, in either order and on either device} -body {
    set cases {}
    foreach {first second} {
        {n.xdut.xm1.nsg13_hv_nmos 0.22 0.1 2.5e-07} {n.xdut.xm2.nsg13_hv_pmos 0.28 0.2 2.5e-07}
        {n.xdut.xm2.nsg13_hv_pmos 0.28 0.2 2.5e-07} {n.xdut.xm1.nsg13_hv_nmos 0.22 0.1 2.5e-07}
        {n.xdut.xm1.nsg13_hv_nmos 0.18 0.1 2.5e-07} {n.xdut.xm2.nsg13_hv_pmos 0.32 0.2 2.5e-07}
        {n.xdut.xm2.nsg13_hv_pmos 0.32 0.2 2.5e-07} {n.xdut.xm1.nsg13_hv_nmos 0.18 0.1 2.5e-07}
    } {
        lappend cases [lindex [margin_of [amp_log [list $first $second $dummy]]] 0]
    }
    set cases
} -result {80.000 80.000 80.000 80.000}

test headroom-least-step {of two unequal margins at two steps the lesser is taken in either order, from a block of its own too} -body {
    set rest [show_block PSP103VA [list $nmos $dummy]]
    foreach margin {40 60} {
        set step_low($margin) [show_block PSP103VA [list [list n.xdut.xm2.nsg13_hv_pmos [expr {0.2 + $margin / 1e3}] 0.2 2.5e-07]]]
    }
    list [margin_of [amp_log [list $nmos $pmos $dummy] [dict create 1.15 [list $step_low(40) $rest] 2.15 [list $rest $resistors $step_low(60)]]]] \
        [margin_of [amp_log [list $nmos $pmos $dummy] [dict create 1.15 [list $step_low(60) $rest] 2.15 [list $rest $resistors $step_low(40)]]]]
} -result {{40.000 2 1} {40.000 2 1}}

test headroom-pmos-magnitude {a PMOS printed with negative vds and vdss is judged by their magnitudes} -body {
    list [margin_of [amp_log [list {n.xdut.xm2.nsg13_hv_pmos -0.5 -0.2 -2.5e-07} $nmos $dummy]]] \
        [margin_of [amp_log [list {n.xdut.xm2.nsg13_hv_pmos -0.35 -0.2 -2.5e-07} $nmos $dummy]]]
} -result {{300.000 2 1} {150.000 2 1}}

# The dummy's line in a netlist where it is no dummy: its gate on a net of its own
set no_dummy [string map {{XMD VSS VSS VSS VSS} {XMD VSS gate_d VSS VSS}} $amp_netlist]

test headroom-off-current {at 0.9 nA a device is passed over, and at 1.1 nA either way it is judged} -body {
    list [margin_of [amp_log [list $nmos $pmos {n.xdut.xmd.nsg13_hv_nmos 0.01 0.06 0.9e-09}]]] \
        [margin_of [amp_log [list $nmos $pmos {n.xdut.xmd.nsg13_hv_nmos 0.01 0.06 1.1e-09}]] $no_dummy] \
        [margin_of [amp_log [list $nmos $pmos {n.xdut.xmd.nsg13_hv_nmos 0.01 0.06 -1.1e-09}]] $no_dummy]
} -result {{300.000 2 1} {-50.000 3 0} {-50.000 3 0}}

test headroom-off-current-counted {a dummy at 1.1 nA is judged, so the off count falls short of the dummies} -body {
    margin_of [amp_log [list $nmos $pmos {n.xdut.xmd.nsg13_hv_nmos 0.01 0.06 1.1e-09}]]
} -returnCodes error -result {at vin 1.15 V 0 devices carry 1 nA or less, where the netlist holds 1 dummies}

test headroom-rhigh-skipped {a block of rhigh segments with ????????? is passed over, and without it the figure is the same} -body {
    list [margin_of [amp_log [list $nmos $pmos $dummy]]] \
        [margin_of [show_log [list [show_block PSP103VA [list $nmos $pmos $dummy]]]]]
} -result {{300.000 2 1} {300.000 2 1}}

test headroom-unreadable-in-mos-block {????????? in a PSP103VA block fails} -body {
    margin_of [amp_log [list $nmos {n.xdut.xm2.nsg13_hv_pmos ????????? 0.2 2.5e-07} $dummy]]
} -returnCodes error -result {log: unreadable vds '?????????' of n.xdut.xm2.nsg13_hv_p}

test headroom-mos-count {a netlist with one MOS device more or less than the log lists fails} -body {
    set more [string map [list "XMD " "XM3 d1 INP tail VSS sg13_hv_nmos w=5u l=3u\nXMD "] $amp_netlist]
    set fewer [string map [list "XM1 " "* XM1 "] $amp_netlist]
    set log [amp_log [list $nmos $pmos $dummy]]
    list [catch {margin_of $log $more} message] $message [catch {margin_of $log $fewer} message] $message
} -result {1 {at vin 1.15 V the log lists 3 MOS devices, where the netlist holds 4} 1 {at vin 1.15 V the log lists 3 MOS devices, where the netlist holds 2}}

test headroom-dummy-count {an off count other than the netlist's dummies fails} -body {
    margin_of [amp_log [list $nmos $pmos $dummy]] $no_dummy
} -returnCodes error -result {at vin 1.15 V 1 devices carry 1 nA or less, where the netlist holds 0 dummies}

test headroom-dummy-pieces {a dummy on the RC pieces VSS__a, VSS__b and VSS__c of one net is a dummy} -body {
    set pieces [string map {{XMD VSS VSS VSS VSS} {XMD VSS__a VSS__b VSS VSS__c}} $amp_netlist]
    list [headroom::netlist_counts $pieces amp] [margin_of [amp_log [list $nmos $pmos $dummy]] $pieces]
} -result {{mos 3 dummies 1} {300.000 2 1}}

# Netlists

test headroom-netlist-hierarchy {devices inside subcircuits of the file count, with their ports mapped to the nets and RC pieces they meet} -body {
    headroom::netlist_counts {
.subckt unit d g s b
XM d g s b sg13_hv_nmos w=1u l=1u
.ends
.subckt pair left right tail b
Xa left g_a tail b unit
Xb right g_b tail b unit
.ends
.subckt amp VDD VSS OUT
Xp o1 OUT VSS VSS pair
Xd VSS__1 VSS__2 VSS VSS__3 unit
Xe VDD VDD VDD VDD unit
Xf VDD VSS VDD VDD unit
Xr o1 nz VSS rhigh w=1u l=1u
.ends
} amp
} -result {mos 5 dummies 2}

test headroom-netlist-inner-nets {a subcircuit's own net is not the parent's net of the same name, and a global net is one net} -body {
    headroom::netlist_counts {
.global sub
.subckt half a
XM a vdd vdd a sg13_hv_pmos w=1u l=1u
XS sub sub sub sub sg13_lv_nmos w=1u l=1u
.ends
.subckt amp VDD
Xone VDD half
Xtwo VDD half
.ends
} amp
} -result {mos 4 dummies 2}

test headroom-netlist-case {names are read in any case, M lines count, and + continues a line} -body {
    headroom::netlist_counts {
.SUBCKT AMP VDD VSS
XM1 A B VSS VSS SG13_HV_NMOS W=1U
+ L=1U
M2 VDD C VDD VDD sg13_lv_pmos w = 1u l = 1u
M3 VSS VSS VSS VSS SG13_LV_NMOS
.ENDS AMP
} Amp
} -result {mos 3 dummies 1}

foreach {case text message} {
    no-cell {.subckt other a
XM a a a a sg13_hv_nmos
.ends} {netlist: no subcircuit amp}
    no-mos {.subckt amp a
XR a b a rhigh
.ends} {netlist: amp holds no MOS device}
    no-ends {.subckt amp a
XM a a a a sg13_hv_nmos} {netlist:1: subcircuit amp has no .ends}
    itself {.subckt amp a
XM a b a a sg13_hv_nmos
Xagain a amp
.ends} {netlist:3: subcircuit amp contains itself}
    ports {.subckt unit a b
XM a b a a sg13_hv_nmos
.ends
.subckt amp a
Xu a unit
.ends} {netlist:5: instance xu of unit has 1 nets for 2 ports}
    three-nets {.subckt amp a
XM a b a sg13_hv_nmos
.ends} {netlist:2: MOS instance xm in amp has 3 nets, not four}
    other-model {.subckt amp a
M1 a b a a nmos
.ends} {netlist:2: MOS line m1 in amp has model nmos, which is no MOS of the kit}
    continuation {+ l=1u
.subckt amp a
.ends} {netlist:1: continuation line '+ l=1u' follows no line}
} {
    test headroom-netlist-fails-$case "a netlist that cannot be counted ($case) fails" -body {
        headroom::netlist_counts $text amp
    } -returnCodes error -result $message
}

# Logs that fail

set good_log [amp_log [list $nmos $pmos $dummy]]

# One line of the first PSP103VA block changed, or cut after
proc changed_log {from to} {
    set index [string first $from $::good_log]
    if {$index < 0} {
        error "changed_log: '$from' is not in the log"
    }
    string replace $::good_log $index [expr {$index + [string length $from] - 1}] $to
}

foreach {case log message} [list \
    garbled-note [changed_log "                   0.8" "                   0.8Note: Starting dynamic gmin stepping\n"] \
        {log: unreadable line '                   0.5                     0' in a PSP103VA block, where its vdss row belongs} \
    garbled-value [changed_log "0.8 " "0.8.1 "] \
        {log: unreadable vds '0.8.1' of n.xdut.xm1.nsg13_hv_n} \
    garbled-header [changed_log " PSP103VA: A simulator" " PSP103VA: A simuNote: Dynamic gmin stepping completed\nlator"] \
        {log: unreadable line ' PSP103VA: A simuNote: Dynamic gmin stepping completed'} \
    row-missing [changed_log "       vdss" "       vdsx"] \
        {log: unreadable line '       vdsx                   0.1                   0.2                  0.08' in a PSP103VA block, where its vdss row belongs} \
    truncated [string range $good_log 0 [expr {[string first "       vdss" $good_log] - 1}]] \
        {log: a PSP103VA block is cut short before its vdss row} \
    step-missing [amp_log [list $nmos $pmos $dummy] {} 1.45] \
        {log: a step at vin 1.55 V where the one at 1.45 V belongs} \
    step-last-missing [amp_log [list $nmos $pmos $dummy] {} 2.15] \
        {log: no step at vin 2.15 V} \
    step-twice [string map {{at vin 1.55 V} {at vin 1.45 V}} $good_log] \
        {log: a step at vin 1.45 V where the one at 1.55 V belongs} \
    done-missing [amp_log [list $nmos $pmos $dummy] {} {} 0] \
        {log: no final line 'headroom steps done', so the log is cut short} \
    block-before-steps [string map [list "headroom step at vin 1.15 V" "[show_block PSP103VA [list $nmos]]\nheadroom step at vin 1.15 V"] $good_log] \
        {log: a PSP103VA block outside the steps} \
    run-failed [string map {{No. of Data Rows : 1} {op simulation(s) aborted}} $good_log] \
        {log: the run failed: op simulation(s) aborted} \
    log-missing missing \
        "no log at [file join [tcltest::temporaryDirectory] headroom log-missing run.log]" \
] {
    test headroom-fails-$case "a log that cannot be judged ($case) fails without a margin" -body {
        post_case $case $log
    } -result [list 1 {} "headroom_margin: $message"]
}

test headroom-fails-netlist-missing {a missing netlist fails without a margin} -body {
    post_case netlist-missing $good_log missing
} -result [list 1 {} "headroom_margin: no netlist at [file join [tcltest::temporaryDirectory] headroom netlist-missing cells.spice]"]

test headroom-fails-no-folder {SIGNOFF_DIR unset fails} -body {
    list [catch {exec env -u SIGNOFF_DIR tclsh benches/headroom_margin.tcl amp} message] $message
} -result {1 {headroom_margin: SIGNOFF_DIR is not set}}

# A planted bug

test headroom-planted-no-magnitude {a copy that takes vds - vdss with their signs passes the PMOS at -0.35 V} -body {
    set folder [fresh_folder headroom planted]
    file mkdir [file join $folder benches]
    file copy benches/headroom_margin.tcl [file join $folder benches]
    file copy vouch [file join $folder vouch]
    exec patch -s -p1 -d $folder < tests/faults/headroom_no_magnitude.patch
    set log [amp_log [list {n.xdut.xm2.nsg13_hv_pmos -0.35 -0.2 -2.5e-07} $nmos $dummy]]
    list [lindex [post_case planted-real $log] 1] \
        [lindex [post_case planted-copy $log {} [file join $folder benches headroom_margin.tcl]] 1]
} -result {{margin_mv = 150.000
judged_devices = 2
off_devices = 1} {margin_mv = -150.000
judged_devices = 2
off_devices = 1}}

# The schematic: the least margin of the bench's log by the post script equals the probe's
# least margin over the named devices

foreach corner {tt ss_hot_rcmax} {
    test headroom-schematic-$corner "at $corner the post script's margin on the schematic lies within 1 mV of the probe's" -body {
        set cell cells/baseband_amp.spice
        set devices benches/baseband_amp_devices.inc
        set folder [fresh_folder headroom schematic $corner]
        write_text [file join $folder run.log] [lindex [bench_log headroom $cell $devices $corner _$corner] 1]
        write_text [file join $folder cells.spice] [read_file $cell "schematic"]
        set printed [exec env SIGNOFF_DIR=$folder tclsh benches/headroom_margin.tcl baseband_amp]
        set figures [vouch::spice::figures post $printed {margin_mv judged_devices off_devices}]
        set probe [bench_run probe/headroom $cell $devices $corner margin_mv _$corner]
        set difference [expr {[dict get $figures margin_mv] - [dict get $probe margin_mv]}]
        list [format %.0f [dict get $figures judged_devices]] [format %.0f [dict get $figures off_devices]] \
            [expr {abs($difference) <= 1.0 ? "within" : "$difference mV apart"}]
    } -result {137 8 within}
}
