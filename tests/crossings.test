# The crossing study's reader and judge on written logs, and M7's VDS by hand at a hot fast crossing

source tests/bench.tcl
source design/amp.tcl
source studies/crossings/report.tcl

set crossing_cases tests/cases/crossings
set crossing_context [crossings::context signoff/baseband_amp.toml \
    [read_file $crossing_cases/cell.spice "cell"] [read_file $crossing_cases/devices.inc "device list"]]
set crossing_corner {name ss_hot_rmin_cmax process ss temp 125 vdd 3.3 res bcs cap wcs}

# A run folder from the written logs: CHANGES maps a run to a string map of its log, or to
# the word missing; FAILURES holds the runner's reason for a failed run
proc crossing_case {name {changes {}} {failures {}} {corner {}} {context {}}} {
    if {$corner eq {}} {
        set corner $::crossing_corner
    }
    if {$context eq {}} {
        set context $::crossing_context
    }
    set folder [fresh_folder crossings $name]
    foreach run {openloop noise supply headroom devices} {
        file mkdir [file join $folder $run]
        set text [read_file $::crossing_cases/$run.txt "case log"]
        if {[dict exists $changes $run]} {
            set change [dict get $changes $run]
            if {$change eq "missing"} {
                continue
            }
            set changed [string map $change $text]
            if {$changed eq $text} {
                error "case $name: the change of $run leaves its log as it is"
            }
            set text $changed
        }
        write_text [file join $folder $run $run.log] $text
    }
    crossings::crossing $corner $folder $context $failures
}

# The headroom bench and the probe agree on the least margin, so both change together. In
# the bench's log the least is M7_1's at 2.15 V, a vds of 0.2642 V over a vdss of 0.2 V.
proc margin_change {value} {
    dict create headroom [list 0.2642 [format %.4f [expr {0.2 + $value / 1e3}]]] \
        devices [list "margin_mv = 64.2" "margin_mv = $value"]
}

# Rows

test crossings-rows {the specification's binding rows of the four benches and headroom_margin are judged, and offset_sigma is left out} -body {
    set limits {}
    foreach row [dict get $crossing_context rows] {
        dict set limits [dict get $row name] [list [dict get $row figure] \
            [expr {[dict exists $row min] ? "min [dict get $row min]" : "max [dict get $row max]"}]]
    }
    set left [dict get $crossing_context left]
    list [lmap name {dc_gain gbw phase_margin noise_10k supply_current headroom_margin} {
        if {![dict exists $limits $name]} {
            list $name none
        } else {
            dict get $limits $name
        }
    }] [dict exists $left offset_sigma] [string match "the offset testbench is not run*" [dict get $left offset_sigma]]
} -result {{{openloop.gain_db {min 90.0}} {openloop.gbw_khz {min 300.0}} {openloop.pm_deg {min 55.0}} {noise.vn_10k_nv {max 200.0}} {supply.idd_ua {max 2.0}} {headroom.margin_mv {min 50.0}}} 1 1}

test crossings-rows-case {the case configuration: included rows first, stretch rows and other cells' rows dropped, rows at unknown conditions left out} -body {
    set context [crossings::context $crossing_cases/config.toml \
        [read_file $crossing_cases/cell.spice "cell"] [read_file $crossing_cases/devices.inc "device list"]]
    list [lmap row [dict get $context rows] {list [dict get $row name] [dict get $row conditions]}] \
        [dict keys [dict get $context left]]
} -result {{{dc_gain {}} {headroom_margin {}} {headroom_hot {temp 125.0 vdd {3.0 3.6}}}} {offset_sigma headroom_tt gbw_light}}

test crossings-rows-where {headroom_hot is judged at 125 C and 3.0 V and not at 125 C and 3.3 V} -body {
    set context [crossings::context $crossing_cases/config.toml \
        [read_file $crossing_cases/cell.spice "cell"] [read_file $crossing_cases/devices.inc "device list"]]
    set verdicts {}
    foreach corner [list $crossing_corner [dict replace $crossing_corner name ff_hot process ff vdd 3.0]] {
        lappend verdicts [crossings::verdict [crossing_case where-[dict get $corner name] [margin_change 49.9] {} $corner $context]]
    }
    set verdicts
} -result {{misses headroom_margin} {misses headroom_margin, headroom_hot}}

test crossings-rows-unreadable {a spec row whose limit is not a number fails} -body {
    set path [write_text [file join [fresh_folder crossings rows] limits.toml] \
        "\[\[spec\]\]\nname = \"dc_gain\"\nfigure = \"openloop.gain_db\"\nmin = 9O\n"]
    crossings::read_rows $path
} -returnCodes error -match glob -result {*cannot read the value of min}

# Verdicts

test crossings-met {the written logs meet every row, with M7_1 the least device} -body {
    set record [crossing_case met]
    list [crossings::verdict $record] [dict get $record devices name] [dict get $record devices margin]
} -result {met M7_1 64.2}

foreach {row run old under over} {
    headroom_margin headroom {} 49.9 50.1
    dc_gain openloop {gain_db = 135.5} 89.99 90.01
    gbw openloop {gbw_khz = 404.2} 299.9 300.1
    phase_margin openloop {pm_deg = 64.0} 54.99 55.01
    noise_10k noise {vn_10k_nv = 88.2} 200.01 199.99
    supply_current supply {idd_ua = 1.849} 2.001 1.999
} {
    test crossings-miss-$row "$row: $under is missed and $over is met" -body {
        set verdicts {}
        foreach value [list $under $over] {
            if {$run eq "headroom"} {
                set changes [margin_change $value]
            } else {
                set changes [dict create $run [list $old "[lindex $old 0] = $value"]]
            }
            lappend verdicts [crossings::verdict [crossing_case $row-$value $changes]]
        }
        set verdicts
    } -result [list "misses $row" met]
}

test crossings-miss-two {a crossing that misses two rows names both} -body {
    set changes [margin_change -44.5]
    dict set changes openloop {{pm_deg = 64.0} {pm_deg = 41.0}}
    crossings::verdict [crossing_case two $changes]
} -result {misses phase_margin, headroom_margin}

# The least device

foreach {order lines} {
    m7-first {m7 m1 m9}
    m7-last {m1 m9 m7}
} {
    test crossings-least-$order "the least margin is M7_1's whichever device comes first ($lines)" -body {
        set text [read_file $crossing_cases/devices.txt "case log"]
        set found {}
        foreach device $lines {
            regexp -line "^device n\\.xdut\\.x${device}_\\S+ .*$" $text line
            lappend found $line
        }
        set others [lsearch -all -inline -not -regexp [split $text \n] {^device }]
        set reordered [join [linsert $others end-1 {*}$found] \n]
        set record [crossing_case least-$order [dict create devices [list $text $reordered]]]
        list [dict get $record devices name] [dict get $record devices margin]
    } -result {M7_1 64.2}
}

test crossings-least-both-orders {of two unequal margins the smaller is picked in either order} -body {
    list [crossings::least_device {a {30.5 0 0} b {-4.5 0 0}}] [crossings::least_device {b {-4.5 0 0} a {30.5 0 0}}] \
        [crossings::least_device {a {-4.5 0 0} b {30.5 0 0}}] [crossings::least_device {b {30.5 0 0} a {-4.5 0 0}}]
} -result {{b -4.5} {b -4.5} {a -4.5} {a -4.5}}

# Failed runs

foreach {case changes failures pattern} {
    timestep {openloop {{Note: Simulation executed} {doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20: trouble with node "xdut.o1"
Note: Simulation executed}}} {} {FAILED: openloop: doAnalyses: TRAN:  Timestep too small*}
    runner {} {noise {ngspice failed: run simulation(s) aborted}} {FAILED: noise: ngspice failed: run simulation(s) aborted}
    missing {supply missing} {} {FAILED: supply: no log}
    garbled-value {openloop {{pm_deg = 64.0} {pm_deg = 64.0.1}}} {} {FAILED: openloop: unreadable value in line 'pm_deg = 64.0.1'}
    garbled-name {supply {{idd_ua = 1.849} {idd_ua 1.849}}} {} {FAILED: supply: no value printed for idd_ua}
    headroom-garbled {headroom {0.2642 0.26?2}} {} {FAILED: headroom: log: unreadable vds '0.26?2' of n.xdut.xm7_1.nsg13_h}
    headroom-short {headroom {{headroom steps done} {}}} {} {FAILED: headroom: log: no final line*}
    headroom-device-count {headroom {{n.xdut.xm9_1.nsg13_h  n.xdut.xm7_1.nsg13_h} {n.xdut.xm9_1.nsg13_h}}} {} {FAILED: headroom: log: the model row *}
    probe-garbled {devices {{vds = 0.2107 vgs = 0.4871} {vds = 0.2107 vgs}}} {} {FAILED: devices: unreadable line *xm7_1*}
    probe-missing {devices missing} {} {FAILED: devices: no log}
    probe-short {devices {{device n.xdut.xm9_1.nsg13_hv_pmos margin_mv = 700.1 vds = 1.65 vgs = 0.4602} {}}} {} {FAILED: devices: no line for n.xdut.xm9_1.nsg13_hv_pmos}
    probe-disagrees {devices {{margin_mv = 64.2} {margin_mv = 61.3}}} {} {FAILED: devices: least margin 61.3 mV where the headroom bench gives 64.2 mV}
} {
    test crossings-failed-$case "a crossing with a failed run ($case) is FAILED, never met" -body {
        set record [crossing_case failed-$case $changes $failures]
        set row [lindex [split [crossings::table [list $record]] \n] end]
        list [string match $pattern [crossings::verdict $record]] [string match {*| met |*} $row] \
            [string match {*FAILED*} $row]
    } -result {1 0 1}
}

test crossings-agreement {a probe within 1 mV of the bench's least margin either side agrees, and one just outside fails} -body {
    lmap value {63.3 63.1 65.1 65.3} {
        crossings::verdict [crossing_case agreement-$value [dict create devices [list "margin_mv = 64.2" "margin_mv = $value"]]]
    }
} -result {met {FAILED: devices: least margin 63.1 mV where the headroom bench gives 64.2 mV} met {FAILED: devices: least margin 65.3 mV where the headroom bench gives 64.2 mV}}

test crossings-failed-and-missed {a failed run is reported ahead of a row that another bench misses} -body {
    set changes [margin_change 12.0]
    dict set changes noise missing
    crossings::verdict [crossing_case failed-and-missed $changes]
} -result {FAILED: noise: no log; misses headroom_margin}

# M7 by hand

# M7 (the p cascode whose drain is o1) has its source at VDD - VSG17 + VSG7 and its drain at
# VDD - VSG9, so its VSD is VSG9 + VSG7 - VSG17. PSP prints a PMOS's vds and vgs as magnitudes.
test crossings-m7-by-hand {M7's vds at 1.65 V on the probe equals VSG9 + VSG7 - VSG17 within 5 mV at ff_hot_rcmin_3v0} -body {
    set corner [lindex [lmap item [crossings::corners] {
        if {[dict get $item name] ne "ff_hot_rcmin_3v0"} continue
        set item
    }] 0]
    set cell [read_file cells/baseband_amp.spice "schematic"]
    set devices [read_file benches/baseband_amp_devices.inc "device list"]
    set context [crossings::context signoff/baseband_amp.toml $cell $devices]
    set folder [fresh_folder crossings m7]
    vouch::spice::run_log $folder devices [crossings::deck devices $corner $cell $devices]
    set margins [crossings::read_devices [file join $folder devices.log] [dict get $context paths]]

    set roles [dict create]
    foreach {role device} {cascode_p M7 m9 M9 bias_p M17} {
        set nets [dict get $amp::topology $role]
        if {![dict exists $nets $device]} {
            error "the topology's $role has no $device"
        }
        set path {}
        dict for {found values} $margins {
            if {[string match ${device}_* [crossings::device_name $found [dict get $context names]]]} {
                set path $found
                break
            }
        }
        if {$path eq {}} {
            error "the probe printed no finger of $device"
        }
        dict set roles $device [dict get $margins $path]
    }
    lassign [dict get $roles M7] - vds7 vsg7
    lassign [dict get $roles M9] - - vsg9
    lassign [dict get $roles M17] - - vsg17
    set hand [expr {$vsg9 + $vsg7 - $vsg17}]
    list [lindex [dict get $amp::topology cascode_p] 1 0] [expr {$vds7 > 0 && $vsg7 > 0 && $vsg9 > 0 && $vsg17 > 0}] \
        [expr {abs($vds7 - $hand) <= 5e-3 ? "within" : "vds $vds7 V against $hand V"}]
} -result {o1 1 within}
