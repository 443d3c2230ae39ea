# The amplifier's design source, its generator and device list, and the supply and headroom benches

source tests/bench.tcl
source design/amp.tcl

set design_path design/baseband_amp.tcl
set design [amp::load $design_path]

# A copy of the design source with one substitution, which must take
proc variant {name pattern replacement} {
    set text [read_file $::design_path "design source"]
    if {![regsub -line $pattern $text $replacement changed]} {
        error "variant $name: '$pattern' is not in the design source"
    }
    write_text [file join [tcltest::temporaryDirectory] $name.tcl] $changed
}

proc generate {source} {
    set folder [file join [tcltest::temporaryDirectory] generated]
    file mkdir $folder
    set code [catch {exec tclsh cells/gen_baseband_amp.tcl $source \
        [file join $folder baseband_amp.spice] [file join $folder devices.inc] 2>@1} message]
    list $code $message
}

# Device lines of a schematic as name, nets, model and parameters
proc device_lines {path} {
    regexp -all -inline -line {^X\S+ .*$} [read_file $path "schematic"]
}

# Generator

test amp-generator-committed {the committed schematic and device list are what the generator writes now} -body {
    lassign [generate $design_path] code message
    set folder [file join [tcltest::temporaryDirectory] generated]
    list $code [expr {[read_file [file join $folder baseband_amp.spice] new] eq [read_file cells/baseband_amp.spice old]}] \
        [expr {[read_file [file join $folder devices.inc] new] eq [read_file benches/baseband_amp_devices.inc old]}]
} -result {0 1 1}

test amp-generator-fingers {one instance a finger with its role's W and L, every role present, no m=} -body {
    set lines [device_lines cells/baseband_amp.spice]
    set wrong {}
    set count [dict create]
    foreach device [amp::devices $design] {
        lassign $device name role type drain gate source bulk w l
        set line [lsearch -inline -regexp $lines "^$name "]
        if {$line ne "$name $drain $gate $source $bulk $type w=${w}u l=${l}u ng=1"} {
            lappend wrong $name
        }
        dict incr count $role
    }
    set missing {}
    foreach role [amp::roles] {
        set sizes [dict get $design roles $role]
        set devices [expr {[llength [dict get $amp::topology $role]] / 2}]
        if {![dict exists $count $role] || [dict get $count $role] != $devices * [dict get $sizes fingers]} {
            lappend missing $role
        }
    }
    set transistors [llength [lsearch -all -regexp $lines {sg13_hv_[np]mos}]]
    list $wrong $missing [expr {$transistors == [llength [amp::devices $design]]}] \
        [regexp -nocase {\mm\s*=} [read_file cells/baseband_amp.spice schematic]]
} -result {{} {} 1 0}

test amp-generator-passives {C3, C1 and C2 as cmim units and R1 as one chain of rhigh segments from o1 to C3} -body {
    set lines [device_lines cells/baseband_amp.spice]
    set cmim [dict get $design cmim]
    set unit "cap_cmim w=[dict get $cmim w]u l=[dict get $cmim l]u"
    set c3 [llength [lsearch -all -regexp $lines "^XC3_\\d+ nz OUT $unit\$"]]
    set c1 [llength [lsearch -all -regexp $lines "^XC1_\\d+ o1 VDD $unit\$"]]
    set c2 [llength [lsearch -all -regexp $lines "^XC2_\\d+ x VDD $unit\$"]]
    set chain {}
    foreach line [lsearch -all -inline -regexp $lines {^XR1_}] {
        lassign $line name top bottom
        dict set chain $top $bottom
    }
    set node o1
    set steps 0
    while {[dict exists $chain $node] && $steps <= [dict size $chain]} {
        set node [dict get $chain $node]
        incr steps
    }
    list [expr {$c3 == [dict get $design c3]}] $c1 $c2 $node [expr {$steps == [dict get $design r1]}]
} -result {1 1 1 nz 1}

foreach {name pattern replacement message} {
    missing-role {^dict set amp roles m9 .*$} {} {*role 'm9' is missing*}
    garbled-width {^(dict set amp roles load \{type sg13_hv_pmos w) [0-9.]+} {\1 7x} {*w of role load: '7x' is not a number*}
    zero-width {^(dict set amp roles load \{type sg13_hv_pmos w) [0-9.]+} {\1 0} {*w of role load: '0' must be greater than zero*}
    garbled-current {^(dict set amp roles pair .* id) [0-9.]+n} {\1 3OOn} {*id of role pair: '3OOn' is not a number*}
    pattern-count {^(dict set amp roles pair .* fingers) [0-9]+} {\1 8} {*not 8 (the pair's fingers must fill whole patterns)*}
    unknown-role {^dict set amp roles m9 } {dict set amp roles m99 } {*unknown role 'm99'*}
    mirror-current {^(dict set amp roles m10 .* fingers) [0-9]+} {\1 7} {*m10 mirrors reference*}
    mirror-length {^(dict set amp roles tail \{type sg13_hv_nmos w [0-9.]+ l) 10} {\1 5} {*tail mirrors reference, so its l must be 10*}
    tail-current {^(dict set amp roles vbdiff .* id) 25n} {\1 50n} {*vbdiff carries*}
    no-c3 {^dict set amp c3 .*$} {} {*key 'c3' is missing*}
    zero-segments {^dict set amp r1 .*$} {dict set amp r1 0} {*segments of r1 must be a whole number*}
    not-tcl {^dict set amp c1 1$} {dict set amp c1 "1} {*does not read as Tcl*}
    wiring-net {^(dict set amp wiring \{o1 50f x 50f nz 100f) OUT} {\1 VSS} {*wiring names 'VSS'*}
    wiring-unknown-net {^(dict set amp wiring \{)o1} {\1o9} {*wiring names 'o9'*}
    wiring-value {^(dict set amp wiring \{o1) 50f} {\1 -5f} {*wiring on o1*}
    wiring-garbled {^dict set amp wiring .*$} {dict set amp wiring {o1 50f x}} {*wiring is not a dict*}
} {
    test amp-generator-refuses-$name "a design source with $name fails with a clear message" -body {
        lassign [generate [variant $name $pattern $replacement]] code output
        list $code [string match $message $output] $output
    } -match glob -result {1 1 *}
}

test amp-generator-missing-source {a design source that is not there fails} -body {
    generate [file join [tcltest::temporaryDirectory] nothing.tcl]
} -match glob -result {1 *design source not found*}

# The device list's role table

# amp_roles of a device list as role and OSDI path, alternating
proc device_list_roles {text} {
    set items {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\s*set\s+amp_roles\s*=\s*\((.*)\)\s*$} $line -> body]} {
            incr found
            lappend items {*}[lsearch -all -inline -not -exact $body {$amp_roles}]
        }
    }
    if {!$found} {
        error "the device list sets no amp_roles"
    }
    if {[llength $items] % 2} {
        error "amp_roles holds [llength $items] items, not role and path pairs"
    }
    return $items
}

# What is wrong with a role table: a role that is unknown, named twice or missing, or
# paired with a path that is no finger of that role
proc role_problems {items design} {
    set fingers {}
    foreach device [amp::devices $design] {
        lassign $device name role type
        dict lappend fingers $role [amp::osdi_path $name $type]
    }
    set problems {}
    set seen {}
    foreach {role path} $items {
        if {$role ni [amp::roles]} {
            lappend problems "unknown role $role"
            continue
        }
        if {[dict exists $seen $role]} {
            lappend problems "$role named twice"
        }
        dict set seen $role 1
        if {$path ni [dict get $fingers $role]} {
            lappend problems "$role paired with $path"
        }
    }
    foreach role [amp::roles] {
        if {![dict exists $seen $role]} {
            lappend problems "$role missing"
        }
    }
    return $problems
}

set committed_roles [device_list_roles [read_file benches/baseband_amp_devices.inc "device list"]]

test amp-device-list-roles {amp_roles names every role of the design exactly once, each with a finger of that role} -body {
    list [expr {[llength $committed_roles] / 2}] [role_problems $committed_roles $design]
} -result [list [llength [amp::roles]] {}]

test amp-device-list-roles-planted {a role paired with another role's finger, named twice, left out or unknown fails} -body {
    set m9 [lsearch -exact $committed_roles m9]
    set m10_path [lindex $committed_roles [lsearch -exact $committed_roles m10]+1]
    set cases [list [lreplace $committed_roles $m9+1 $m9+1 $m10_path] \
        [list {*}$committed_roles m9 [lindex $committed_roles $m9+1]] \
        [lreplace $committed_roles $m9 $m9+1] \
        [lreplace $committed_roles $m9 $m9 m99]]
    lmap items $cases {
        string map [list $m10_path M10_FINGER] [join [role_problems $items $design] {; }]
    }
} -result {{m9 paired with M10_FINGER} {m9 named twice} {m9 missing} {unknown role m99; m9 missing}}

test amp-device-list-roles-garbled {a device list with no amp_roles, or an odd one, fails} -body {
    list [catch {device_list_roles ".control\nset amp_groups = ( pair )\n.endc\n"} message] $message \
        [catch {device_list_roles "set amp_roles = ( pair n.xdut.xm1_r1c1.nsg13_hv_nmos load )"} message] $message
} -result {1 {the device list sets no amp_roles} 1 {amp_roles holds 3 items, not role and path pairs}}

# Leaves

test amp-leaf-names {leaf names carry the device kind and the length, with u for the point} -body {
    list [amp::leaf_pair sg13_hv_nmos 3] [amp::leaf_pair sg13_hv_pmos 0.5] [amp::leaf_pair sg13_hv_pmos 10.0]
} -result {{hvn_unit_3u hvn_dummy_3u} {hvp_unit_0u5 hvp_dummy_0u5} {hvp_unit_10u hvp_dummy_10u}}

test amp-leaves-written {the design source names the leaves that its roles and passives use} -body {
    expr {[amp::leaves_for $design] eq [dict get $design leaves]}
} -result 1

test amp-leaves-roles {each role finds its unit and dummy leaf, and the passives theirs} -body {
    set leaves [amp::leaves $design_path $design]
    list [dict get $leaves pair] [dict get $leaves m10] [dict get $leaves cascode_p] \
        [dict get $leaves cmim] [dict get $leaves rhigh]
} -result {{hvn_unit_3u hvn_dummy_3u} {hvn_unit_10u hvn_dummy_10u} {hvp_unit_0u5 hvp_dummy_0u5} cmim_unit rhigh_segment}

test amp-leaves-drawn {every leaf that the design source names is drawn, has a schematic and is a signoff cell} -body {
    set config [read_file signoff/baseband_amp.toml "signoff configuration"]
    set missing {}
    foreach leaf [lsort -unique [concat {*}[dict values [amp::leaves $design_path $design]]]] {
        if {![file exists layout/leaf/$leaf.mag] || ![file exists cells/leaf/$leaf.spice]
                || ![regexp "\\nname = \"$leaf\"\\n" $config]} {
            lappend missing $leaf
        }
    }
    set missing
} -result {}

foreach {name pattern replacement wanted} {
    length {^(dict set amp leaves sg13_hv_nmos) .*$} {\1 {3 {hvn_unit_3u hvn_dummy_3u}}} {*role m10 (sg13_hv_nmos, L = 10 um) has no unit and dummy leaf*}
    kind {^dict set amp leaves sg13_hv_pmos .*$} {} {*role load (sg13_hv_pmos, L = 5 um) has no unit and dummy leaf*}
    dummy {^(dict set amp leaves sg13_hv_pmos .* 1) \{hvp_unit_1u hvp_dummy_1u\}} {\1 hvp_unit_1u} {*role m9 (sg13_hv_pmos, L = 1 um) has no unit and dummy leaf*}
    cmim {^dict set amp leaves cmim .*$} {} {*leaves must name one cmim leaf*}
} {
    test amp-leaves-refuses-$name "a design source whose leaves lack a $name fails with the role or key named" -body {
        set path [variant leaves_$name $pattern $replacement]
        list [catch {amp::leaves $path [amp::load $path]} message] [string match $wanted $message] $message
    } -match glob -result {1 1 *}
}

test amp-leaves-refuses-none {a design source that names no leaves fails} -body {
    set path [file join [tcltest::temporaryDirectory] leaves_none.tcl]
    regsub -all -line {^dict set amp leaves .*$} [read_file $design_path "design source"] {} text
    write_text $path $text
    list [catch {amp::leaves $path [amp::load $path]} message] $message
} -match glob -result {1 {*key 'leaves' is missing*}}

# Supply

test amp-supply-tt {idd_ua at tt lies within 5 % of the design's branch currents} -body {
    set figures [bench_run supply cells/baseband_amp.spice benches/baseband_amp_devices.inc tt idd_ua]
    set hand [expr {[amp::supply $design] * 1e6}]
    set ratio [expr {[dict get $figures idd_ua] / $hand}]
    expr {abs($ratio - 1) <= 0.05 ? "within" : "off by $ratio"}
} -result within

test amp-supply-hand {the design's branch currents add up to 1.825 uA: IBIAS, two load halves of 325 nA, three bias branches and M9's 1 uA} -body {
    format %.3f [expr {[amp::supply $design] * 1e6}]
} -result 1.825

# The headroom probe on three devices at known bias: XSAT far out of triode, XLOW whose
# drain follows the input from 1.15 V, XTRIODE at 20 mV across a gate 1.5 V high

proc headroom_list {name groups} {
    set lines [list ".control" "set amp_groups = ( [dict keys $groups] )"]
    set items {}
    dict for {group devices} $groups {
        foreach device $devices {
            lappend items $group n.xdut.$device.nsg13_hv_nmos
        }
    }
    lappend lines "set amp_devices = ( $items )" ".endc"
    write_text [file join [tcltest::temporaryDirectory] $name.inc] [join $lines \n]\n
}

proc headroom {name groups} {
    bench_run probe/headroom tests/cases/headroom_cell.spice [headroom_list $name $groups] tt \
        [list margin_mv {*}[lmap group [dict keys $groups] {string cat margin_ ${group}_mv}]] _$name
}

test amp-headroom-alone {each device alone: XLOW's least margin is taken at the 1.15 V end, XTRIODE's is negative} -body {
    set saturated [dict get [headroom alone_sat {only xsat}] margin_only_mv]
    set low [dict get [headroom alone_low {only xlow}] margin_only_mv]
    set triode [dict get [headroom alone_triode {only xtriode}] margin_only_mv]
    list [expr {$saturated > $low}] [expr {$low > 900 && $low < 1150}] [expr {$triode < 0}]
} -result {1 1 1}

foreach {order devices} {saturated-first {xsat xlow} low-first {xlow xsat}} {
    test amp-headroom-least-$order "the group's least margin is XLOW's whichever comes first ($devices)" -body {
        set low [dict get [headroom alone_low {only xlow}] margin_only_mv]
        set figures [headroom $order [dict create pair $devices triode xtriode]]
        list [expr {[dict get $figures margin_pair_mv] == $low}] \
            [expr {[dict get $figures margin_mv] == [dict get $figures margin_triode_mv]}] \
            [expr {[dict get $figures margin_triode_mv] < 0}]
    } -result {1 1 1}
}

test amp-headroom-unknown-device {a device list naming a device that the cell lacks fails the run} -body {
    headroom unknown {pair {xsat xmissing}}
} -returnCodes error -match glob -result *

test amp-headroom-amplifier {the amplifier at tt keeps every group 50 mV out of triode} -body {
    set figures [bench_run probe/headroom cells/baseband_amp.spice benches/baseband_amp_devices.inc tt margin_mv]
    expr {[dict get $figures margin_mv] >= 50}
} -result 1
