# I0 and n: extraction on EKV curves of known I0 and n, on the kit, and the IC = 1 check

lappend auto_path [pwd]
package require vouch
source tests/ekv.tcl

set ut27 [vouch::kit::thermal_voltage 27]
set ic1 $vouch::i0::ic1_ratio

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# Extraction on drawn curves

test i0-ekv {n and I0 of a curve drawn with n = 1.36 and I0 = 240 nA} -body {
    lassign [ekv_curve 1.36 240e-9 10 3 0.6 $ut27] vgs ids gm
    set found [vouch::i0::extract $vgs $ids $gm 10 3 $ut27]
    list [near [dict get $found n] 1.36 1e-3] [near [dict get $found i0] 240e-9 2e-3]
} -result {1 1}

test i0-ekv-length {I0 scales as ID L/W, so a 10/1 device of the same I0 gives the same I0} -body {
    lassign [ekv_curve 1.3 280e-9 10 1 0.6 $ut27] vgs ids gm
    near [dict get [vouch::i0::extract $vgs $ids $gm 10 1 $ut27] i0] 280e-9 2e-3
} -result 1

test i0-leakage-floor {a gm/ID spike at the leakage floor is not taken as the peak} -body {
    lassign [ekv_curve 1.36 240e-9 10 3 0.6 $ut27 50e-12] vgs ids gm
    set gm [lmap current $ids conductance $gm {
        expr {$current < 100 * [lindex $ids 0] ? 50 * $conductance : $conductance}
    }]
    set found [vouch::i0::extract $vgs $ids $gm 10 3 $ut27]
    list [near [dict get $found n] 1.36 0.02] [near [dict get $found i0] 240e-9 0.07]
} -result {1 1}

# Two bumps on gm/ID, the larger first and then second: the larger sets n both times
foreach {name first second} {larger-first 1.08 1.05 larger-second 1.05 1.08} {
    test i0-peak-$name "the greatest gm/ID sets n ($first at 0.20 V, $second at 0.30 V)" -body {
        lassign [ekv_curve 1.36 240e-9 10 3 0.6 $ut27] vgs ids gm
        lset gm 200 [expr {[lindex $gm 200] * $first}]
        lset gm 300 [expr {[lindex $gm 300] * $second}]
        set found [vouch::i0::extract $vgs $ids $gm 10 3 $ut27]
        set peak [expr {$first > $second ? 200 : 300}]
        set expected [expr {[lindex $ids $peak] / ([lindex $gm $peak] * $ut27)}]
        list [near [dict get $found n] $expected 1e-12] [dict get $found vgs_peak]
    } -result [list 1 [expr {$first > $second ? 0.2 : 0.3}]]
}

test i0-no-crossing {a sweep that ends before IC = 1 fails} -body {
    lassign [ekv_curve 1.36 240e-9 10 3 0.6 $ut27 0.0 0.5] vgs ids gm
    vouch::i0::extract $vgs $ids $gm 10 3 $ut27
} -returnCodes error -match glob -result {*never falls to 0.618*}

test i0-floor-only {a curve that never rises above its leakage fails} -body {
    vouch::i0::extract {0 0.1 0.2 0.3} {1e-9 1e-9 1e-9 1e-9} {1e-12 1e-12 1e-12 1e-12} 10 3 $ut27
} -returnCodes error -match glob -result {*100 times above the leakage*}

test i0-octal-value {a leading zero, which expr would read as octal, fails} -body {
    vouch::i0::extract {0 0.1 0.2 0.3} {1e-12 010 1e-9 1e-8} {1e-12 1e-11 1e-8 1e-7} 10 3 $ut27
} -returnCodes error -result {'010' in a curve is not a number}

test i0-types-twice {a device type named twice fails} -body {
    vouch::i0::extract_all [file join [tcltest::temporaryDirectory] twice] {} {sg13_hv_nmos sg13_hv_nmos}
} -returnCodes error -result {device types repeat: sg13_hv_nmos, sg13_hv_nmos}

test i0-garbled-value {a value that is not a number fails} -body {
    vouch::i0::extract {0 0.1 0.2 0.3} {1e-12 x 1e-9 1e-8} {1e-12 1e-11 1e-8 1e-7} 10 3 $ut27
} -returnCodes error -result {'x' in a curve is not a number}

test i0-short-list {lists of unequal length fail} -body {
    vouch::i0::extract {0 0.1 0.2 0.3} {1e-12 1e-11 1e-9} {1e-12 1e-11 1e-8 1e-7} 10 3 $ut27
} -returnCodes error -match glob -result {*as many VGS, ID and gm values}

test i0-not-from-zero {a sweep that does not start at VGS = 0 has no leakage point} -body {
    lassign [ekv_curve 1.36 240e-9 10 3 0.6 $ut27] vgs ids gm
    vouch::i0::extract [lrange $vgs 1 end] [lrange $ids 1 end] [lrange $gm 1 end] 10 3 $ut27
} -returnCodes error -match glob -result {*must start at VGS = 0*}

test i0-ratio-at-ic1 {gm n UT/ID read at the IC = 1 current of a drawn curve} -body {
    lassign [ekv_curve 1.36 240e-9 24 3 0.6 $ut27] vgs ids gm
    near [vouch::i0::ratio_at $ids $gm 1.36 $ut27 [expr {240e-9 * 8}]] $ic1 2e-3
} -result 1

test i0-ratio-above {a current the curve never carries fails} -body {
    lassign [ekv_curve 1.36 240e-9 24 3 0.6 $ut27 0.0 0.5] vgs ids gm
    vouch::i0::ratio_at $ids $gm 1.36 $ut27 1e-3
} -returnCodes error -match glob -result {the curve never carries*}

test i0-ratio-below {a current under the leakage fails} -body {
    lassign [ekv_curve 1.36 240e-9 24 3 0.6 $ut27 1e-9] vgs ids gm
    vouch::i0::ratio_at $ids $gm 1.36 $ut27 1e-10
} -returnCodes error -match glob -result {the curve never carries*}

test i0-slope-ekv {the sqrt(ID) slope of a drawn curve to 3.3 V gives its I0 within 5 %} -body {
    lassign [ekv_curve 1.36 240e-9 10 3 0.6 $ut27 0.0 3.3] vgs ids gm
    near [vouch::i0::slope_i0 $vgs $ids 1.36 $ut27 10 3] 240e-9 0.05
} -result 1

# Two steep stretches of sqrt(ID), 3 and 4 units over 0.2 V, in both orders: the steeper one counts
foreach {name roots} {steeper-second {0 0 3 3 3 7 7} steeper-first {0 0 4 4 4 7 7}} {
    test i0-slope-$name "the steepest slope of sqrt(ID) is taken ($name)" -body {
        set ids [lmap root $roots {expr {($root * 1e-4) ** 2}}]
        set found [vouch::i0::slope_i0 {0 0.1 0.2 0.3 0.4 0.5 0.6} $ids 1.36 $ut27 10 3]
        near $found [expr {4 * 1.36 ** 2 * $ut27 ** 2 * 2e-3 ** 2 * 3 / 10.0}] 1e-9
    } -result 1
}

test i0-slope-falling-vgs {a VGS list that does not rise fails} -body {
    vouch::i0::slope_i0 {0 0.2 0.1 0.3} {1e-9 1e-8 1e-7 1e-6} 1.36 $ut27 10 3
} -returnCodes error -result {VGS must rise along the curve}

# The IC = 1 check on drawn curves: every listed length and the unlisted one at 240 nA, and
# a check device at AT um whose own I0 is SCALE times lower, so the current the check asks
# for is IC = SCALE there
proc drawn_checks {scale check_n at} {
    set ut $::ut27
    lassign [ekv_curve 1.36 240e-9 10 1 0.6 $ut] vgs
    set curves [dict create vgs $vgs]
    set names [vouch::i0::device_names sg13_hv_nmos]
    set lengths [vouch::kit::lengths sg13_hv_nmos]
    foreach name [concat $names U] length [concat $lengths $vouch::i0::unlisted_length] {
        if {$name ne "U"} {
            lassign [ekv_curve 1.36 240e-9 10 $length 0.6 $ut] - ids gm
            dict set curves $name [dict create ids $ids gm $gm]
        }
        if {$length == $at} {
            lassign [ekv_curve $check_n [expr {240e-9 / $scale}] 24 $length 0.6 $ut] - ids gm
        } else {
            lassign [ekv_curve 1.36 240e-9 24 $length 0.6 $ut] - ids gm
        }
        dict set curves C$name [dict create ids $ids gm $gm]
    }
    lindex [vouch::i0::reduce $curves sg13_hv_nmos {name tt process tt temp 27}] 1
}

proc drawn_check {scale {check_n 1.36} {at 3}} {
    lmap check [drawn_checks $scale $check_n $at] {
        if {[dict get $check device] ne "24/$at"} continue
        list [dict get $check ic] [format %.3f [dict get $check ratio]] [dict get $check verdict]
    }
}

# The window is 0.5562 to 0.6798, which IC = 1.4346 and 0.6928 reach
test i0-check-true {the check device at its true IC = 1} -body {
    drawn_check 1.0
} -result {{1.0 0.618 pass} {0.01 0.990 pass}}

test i0-check-low-inside {IC = 1.42, just inside the low edge} -body {
    lindex [drawn_check 1.42] 0 2
} -result pass

test i0-check-low-outside {IC = 1.45, just past the low edge} -body {
    lindex [drawn_check 1.45] 0 2
} -result MISS

test i0-check-high-inside {IC = 0.70, just inside the high edge} -body {
    lindex [drawn_check 0.70] 0 2
} -result pass

test i0-check-high-outside {IC = 0.68, just past the high edge} -body {
    lindex [drawn_check 0.68] 0 2
} -result MISS

test i0-check-double {I0 twice too high puts the check device at IC = 2} -body {
    lindex [drawn_check 2.0] 0
} -result {1.0 0.500 MISS}

test i0-check-each-length {a check device at 10 um catches an error in that row alone} -body {
    list [lindex [drawn_check 2.0 1.36 10] 0 2] [lindex [drawn_check 1.0 1.36 10] 0 2]
} -result {MISS pass}

test i0-check-minimum-length {a check device at the minimum length catches an error in that row alone} -body {
    list [lindex [drawn_check 2.0 1.36 0.45] 0 2] [lindex [drawn_check 1.0 1.36 0.45] 0 2]
} -result {MISS pass}

test i0-check-unlisted {the check device at 0.6 um, between two rows, catches a device twice as strong} -body {
    list [lindex [drawn_check 2.0 1.36 0.6] 0 2] [lindex [drawn_check 1.0 1.36 0.6] 0 2]
} -result {MISS pass}

test i0-check-devices {the check runs at every listed length and at one length between two rows} -body {
    lsort -unique [lmap check [drawn_checks 1.0 1.36 3] {dict get $check device}]
} -result {24/0.45 24/0.5 24/0.6 24/0.7 24/1 24/10 24/2 24/3 24/5}

# A check device of larger n reads lower in weak inversion: 0.95 lies between n = 1.415 and 1.425
test i0-weak-outside {the weak-inversion check just past 0.95} -body {
    lindex [drawn_check 1.0 1.425] 1 2
} -result MISS

test i0-weak-inside {the weak-inversion check just inside 0.95} -body {
    lindex [drawn_check 1.0 1.415] 1 2
} -result pass

# The kit

set kit_folder [file join [tcltest::temporaryDirectory] i0_kit]
set kit_corners [vouch::corners::pick [vouch::corners::read] {tt ss_hot_rcmax ff_cold_rcmax}]
lassign [vouch::i0::extract_all $kit_folder $kit_corners [vouch::kit::types]] kit_rows kit_checks

# The deck's name of the device at a listed length
proc sweep_name {type length} {
    set index [lsearch -exact -real [vouch::kit::lengths $type] $length]
    lindex [vouch::i0::device_names $type] $index
}

proc kit_row {type corner length} {
    foreach row $::kit_rows {
        if {[dict get $row type] eq $type && [dict get $row corner] eq $corner && [dict get $row length] == $length} {
            return $row
        }
    }
    error "no row for $type $corner $length"
}

test i0-kit-pmos-hot {hv PMOS at ss and 125 C, under the leakage floor, gives a finite n from 1.2 to 2} -body {
    set row [kit_row sg13_hv_pmos ss_hot_rcmax 10]
    list [expr {[dict get $row leak] > 1e-12}] [expr {[dict get $row n] > 1.2 && [dict get $row n] < 2.0}]
} -result {1 1}

test i0-kit-pmos-trend {hv PMOS I0 at ss and 125 C lies above tt, and tt above ff and -40 C, at every length, as for hv NMOS} -body {
    lmap type [vouch::kit::types] {
        lmap length [vouch::kit::lengths $type] {
            expr {[dict get [kit_row $type ss_hot_rcmax $length] i0] > [dict get [kit_row $type tt $length] i0]
                && [dict get [kit_row $type tt $length] i0] > [dict get [kit_row $type ff_cold_rcmax $length] i0]}
        }
    }
} -result {{1 1 1 1 1 1 1 1} {1 1 1 1 1 1 1 1}}

test i0-kit-checks {the IC = 1 and weak-inversion checks pass on the kit at three corners} -body {
    lsort -unique [lmap check $kit_checks {dict get $check verdict}]
} -result pass

test i0-kit-slope {second calculation: I0 from the sqrt(ID) slope lies within 30 % of the extracted value, hv NMOS, tt, L = 3 um} -body {
    set curves [vouch::i0::sweep [file join $kit_folder slope] sg13_hv_nmos [lindex $kit_corners 0]]
    set row [kit_row sg13_hv_nmos tt 3]
    set slope [vouch::i0::slope_i0 [dict get $curves vgs] [dict get $curves [sweep_name sg13_hv_nmos 3] ids] \
        [dict get $row n] $ut27 10 3]
    near $slope [dict get $row i0] 0.30
} -result 1

# Second calculations of n, VGS at IC = 1 and the leakage, with the thermal voltage worked by hand:
# k T/q is 0.086173 mV/K times 300.15 K = 25.865 mV at 27 C, and times 398.15 K = 34.310 mV at 125 C
test i0-thermal-voltage {UT at 27 C and 125 C} -body {
    list [format %.4f [expr {[vouch::kit::thermal_voltage 27] * 1e3}]] [format %.4f [expr {[vouch::kit::thermal_voltage 125] * 1e3}]]
} -result {25.8649 34.3099}

# n from the swing over 60 mV about the gm/ID peak, which reads a little above the peak's n
proc swing_n {curves name row ut} {
    set vgs [dict get $curves vgs]
    set ids [dict get $curves $name ids]
    set centre [lsearch -exact -real $vgs [dict get $row vgs_peak]]
    set low [expr {abs([lindex $ids $centre-30])}]
    set high [expr {abs([lindex $ids $centre+30])}]
    set run [expr {[lindex $vgs $centre+30] - [lindex $vgs $centre-30]}]
    expr {$run / ($ut * log($high / $low))}
}

test i0-kit-swing-nmos {n of hv NMOS at tt, L = 3 um, against the subthreshold swing} -body {
    set curves [vouch::i0::sweep [file join $kit_folder swing_nmos] sg13_hv_nmos [lindex $kit_corners 0]]
    set row [kit_row sg13_hv_nmos tt 3]
    set ratio [expr {[swing_n $curves [sweep_name sg13_hv_nmos 3] $row 0.025865] / [dict get $row n]}]
    expr {$ratio >= 1.0 && $ratio < 1.02}
} -result 1

test i0-kit-swing-pmos-hot {n of hv PMOS at ss and 125 C, L = 10 um, against the subthreshold swing} -body {
    set curves [vouch::i0::sweep [file join $kit_folder swing_pmos] sg13_hv_pmos [lindex $kit_corners 1]]
    set row [kit_row sg13_hv_pmos ss_hot_rcmax 10]
    set ratio [expr {[swing_n $curves [sweep_name sg13_hv_pmos 10] $row 0.034310] / [dict get $row n]}]
    expr {$ratio >= 1.0 && $ratio < 1.02}
} -result 1

# An op at the extracted VGS of IC = 1 must carry I0 W/L, and one at VGS = 0 the leakage
proc op_deck {type corner length vgs} {
    set lines [list "* op of $type at VGS = $vgs" {*}[vouch::spice::corner_lines $corner]]
    if {[dict get [vouch::kit::device $type] polarity] eq "n"} {
        lappend lines "VG g 0 $vgs" "VD d 0 1.65" "XM d g 0 0 $type w=10u l=${length}u ng=1"
    } else {
        lappend lines "VS s 0 3.3" "VG s g $vgs" "VD d 0 1.65" "XM d g s s $type w=10u l=${length}u ng=1"
    }
    lappend lines .control op "let current = abs(@n.xm.n$type\[ids\])" {echo "ic1 = $&current"}         "alter VG 0" op "let current = abs(@n.xm.n$type\[ids\])" {echo "off = $&current"} .endc .end
    join $lines \n
}

foreach {name type index length} {nmos-tt sg13_hv_nmos 0 3 pmos-hot sg13_hv_pmos 1 10} {
    test i0-kit-op-$name "an op of $type at the extracted VGS carries I0 W/L, and at 0 V the leakage" -body {
        set corner [lindex $kit_corners $index]
        set row [kit_row $type [dict get $corner name] $length]
        set figures [vouch::spice::run [file join $kit_folder op_$name] op_$name \
            [op_deck $type $corner $length [dict get $row vgs_ic1]] {ic1 off}]
        list [near [dict get $figures ic1] [expr {[dict get $row i0] * 10 / $length}] 0.01] \
            [near [dict get $figures off] [dict get $row leak] 0.01]
    } -result {1 1}
}

# A copy of Vouch with I0 doubled in the extraction must fail the IC = 1 check
proc vouch_copy {folder patch} {
    file delete -force $folder
    file mkdir $folder
    file copy bin vouch $folder
    if {$patch ne {}} {
        exec patch -s -p1 -d $folder < $patch
    }
    set limits [file normalize signoff/baseband_amp.limits.toml]
    set code [catch {exec tclsh [file join $folder bin vouch] i0 -corner tt -type sg13_hv_nmos \
        -limits $limits -out [file join $folder build] 2>@1} text]
    list $code $text
}

test i0-planted-clean {the unpatched copy passes the check} -body {
    lindex [vouch_copy [file join [tcltest::temporaryDirectory] vouch_clean] {}] 0
} -result 0

test i0-planted-double {the copy with I0 doubled fails the IC = 1 check at every length, listed or not} -body {
    lassign [vouch_copy [file join [tcltest::temporaryDirectory] vouch_double] tests/faults/i0_double.patch] code text
    set found [regexp -all -inline {sg13_hv_nmos 24/([0-9.]+) at tt, IC = 1: ([0-9.]+)} $text]
    set ratios [lmap {- length ratio} $found {expr {abs($ratio - 0.5) < 0.02 ? $length : "off"}}]
    list $code $ratios
} -result {1 {0.45 0.5 0.7 1 2 3 5 10 0.6}}

# Look-ups in the committed table

set table [vouch::i0::load [vouch::i0::default_table]]

# Interpolation against a direct extraction at 0.6 um, between the 0.5 and 0.7 um rows

# I0 of one W = 10 um device at LENGTH, from its own sweep, written here apart from vouch::i0::deck
proc direct_i0 {folder type corner length} {
    set device "@n.xm.n$type"
    set lines [list "* direct I0 extraction of $type at L = $length um" {*}[vouch::spice::corner_lines $corner] \
        "VG g 0 0" "VD d 0 1.65" "XM d g 0 0 $type w=10u l=${length}u ng=1" .control \
        "save $device\[ids\] $device\[gm\]" "dc VG 0 3.3 1m" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "wrdata direct.dat $device\[ids\] $device\[gm\]" .endc .end]
    vouch::spice::run $folder direct [join $lines \n]\n
    set data [vouch::spice::read_columns [file join $folder direct.dat] v-sweep [list "$device\[ids\]" "$device\[gm\]"]]
    set found [vouch::i0::extract [dict get $data sweep] [dict get $data "$device\[ids\]"] \
        [dict get $data "$device\[gm\]"] 10 $length [vouch::kit::thermal_voltage [dict get $corner temp]]]
    dict get $found i0
}

set direct_06 [direct_i0 [file join $kit_folder direct] sg13_hv_nmos [lindex $kit_corners 0] 0.6]

# I0 at each of LENGTHS from the committed table, looked up by a copy of Vouch with PATCH applied
proc copied_i0 {folder patch lengths} {
    file delete -force $folder
    file mkdir $folder
    file copy vouch $folder
    if {$patch ne {}} {
        exec patch -s -p1 -d $folder < $patch
    }
    set script [string map [list @folder@ [list $folder] @lengths@ [list $lengths]] {
        lappend auto_path @folder@
        package require vouch
        set table [vouch::i0::load [vouch::i0::default_table]]
        puts [lmap length @lengths@ {dict get [vouch::i0::at $table sg13_hv_nmos tt $length] i0}]
    }]
    exec tclsh << $script
}

test i0-interpolation-direct {I0 at 0.6 um from the table lies within 5 % of a direct extraction, and neither neighbouring row does} -body {
    lmap length {0.6 0.5 0.7} {
        near [dict get [vouch::i0::at $table sg13_hv_nmos tt $length] i0] $direct_06 0.05
    }
} -result {1 0 0}

test i0-planted-nearer-row {a copy that returns the nearer row instead of interpolating misses the direct extraction by more than 5 %} -body {
    set found [copied_i0 [file join [tcltest::temporaryDirectory] vouch_nearer] tests/faults/i0_nearer_row.patch 0.6]
    near $found $direct_06 0.05
} -result 0

# Linear and log interpolation in L differ by about 1 % at 0.6 um, so the direct extraction
# cannot tell them apart (design review T4); this case is a listed miss, and the next one
# catches the same copy by the log-L arithmetic
test i0-planted-linear-direct {a copy that interpolates linearly in L misses the direct extraction by more than 5 %} -body {
    set found [copied_i0 [file join [tcltest::temporaryDirectory] vouch_linear] tests/faults/i0_linear_length.patch 0.6]
    near $found $direct_06 0.05
} -result 0

test i0-planted-linear-formula {the same copy's I0 at 0.6 um is not the log-L interpolation of the 0.5 and 0.7 um rows} -body {
    lassign [copied_i0 [file join [tcltest::temporaryDirectory] vouch_linear_formula] \
        tests/faults/i0_linear_length.patch {0.5 0.7 0.6}] low high middle
    set fraction [expr {log(0.6 / 0.5) / log(0.7 / 0.5)}]
    near $middle [expr {$low + $fraction * ($high - $low)}] 1e-6
} -result 0

test i0-planted-clean-lookup {the unpatched copy's I0 at 0.6 um is the committed table's} -body {
    set found [copied_i0 [file join [tcltest::temporaryDirectory] vouch_clean_lookup] {} 0.6]
    near $found [dict get [vouch::i0::at [vouch::i0::load [vouch::i0::default_table]] sg13_hv_nmos tt 0.6] i0] 1e-12
} -result 1

test i0-table-rows {the committed table holds both types at five corners and eight lengths, from the minimum} -body {
    list [llength $table] [lsort -unique -real [lmap row $table {
        if {[dict get $row type] ne "sg13_hv_nmos"} continue
        dict get $row length_um
    }]] [lsort -unique -real [lmap row $table {
        if {[dict get $row type] ne "sg13_hv_pmos"} continue
        dict get $row length_um
    }]]
} -result {80 {0.45 0.5 0.7 1.0 2.0 3.0 5.0 10.0} {0.4 0.5 0.7 1.0 2.0 3.0 5.0 10.0}}

test i0-at-listed-equal {a listed length returns exactly its row's n and I0} -body {
    foreach row $table {
        if {[dict get $row type] eq "sg13_hv_pmos" && [dict get $row corner] eq "ss_hot_rcmin" && [dict get $row length_um] == 5} {
            set expected [list [dict get $row n] [expr {[dict get $row i0_na] * 1e-9}]]
        }
    }
    set values [vouch::i0::at $table sg13_hv_pmos ss_hot_rcmin 5]
    expr {[list [dict get $values n] [dict get $values i0]] eq $expected}
} -result 1

test i0-at-between {between 1 and 2 um, I0 is interpolated in log L} -body {
    set low [dict get [vouch::i0::at $table sg13_hv_nmos tt 1] i0]
    set high [dict get [vouch::i0::at $table sg13_hv_nmos tt 2] i0]
    set middle [dict get [vouch::i0::at $table sg13_hv_nmos tt [expr {sqrt(2.0)}]] i0]
    near $middle [expr {($low + $high) / 2}] 1e-9
} -result 1

test i0-at-between-odd {between 2 and 3 um, where the ratio of lengths is no whole number} -body {
    set low [vouch::i0::at $table sg13_hv_nmos tt 2]
    set high [vouch::i0::at $table sg13_hv_nmos tt 3]
    set middle [vouch::i0::at $table sg13_hv_nmos tt 2.5]
    set fraction [expr {log(2.5 / 2.0) / log(1.5)}]
    list [near [dict get $middle i0] [expr {[dict get $low i0] + $fraction * ([dict get $high i0] - [dict get $low i0])}] 1e-9] \
        [near [dict get $middle n] [expr {[dict get $low n] + $fraction * ([dict get $high n] - [dict get $low n])}] 1e-9]
} -result {1 1}

test i0-at-exact-missing {a listed length whose row is missing fails where a row is asked for} -body {
    set short [lmap row $table {
        if {[dict get $row length_um] == 3} continue
        set row
    }]
    vouch::i0::at $short sg13_hv_nmos tt 3 1
} -returnCodes error -result {the I0 table has no row for sg13_hv_nmos at corner tt and L = 3 um}

test i0-at-end {a length a little past the last row, inside the tolerance, returns that row} -body {
    expr {[vouch::i0::at $table sg13_hv_nmos tt 10.000000001] eq [vouch::i0::at $table sg13_hv_nmos tt 10]}
} -result 1

test i0-at-below {a length under the minimum fails} -body {
    vouch::i0::at $table sg13_hv_nmos tt 0.3
} -returnCodes error -result {L = 0.3 um lies outside the I0 table of sg13_hv_nmos (0.45 to 10 um)}

test i0-at-below-pmos {a length just under the hv PMOS minimum fails, though hv NMOS has no row there either} -body {
    vouch::i0::at $table sg13_hv_pmos tt 0.39
} -returnCodes error -result {L = 0.39 um lies outside the I0 table of sg13_hv_pmos (0.4 to 10 um)}

test i0-at-minimum {a look-up at each type's minimum length returns that row} -body {
    list [format %.2f [expr {[dict get [vouch::i0::at $table sg13_hv_nmos tt 0.45] i0] * 1e9}]] \
        [format %.2f [expr {[dict get [vouch::i0::at $table sg13_hv_pmos tt 0.4] i0] * 1e9}]]
} -result {410.25 109.98}

test i0-at-above {a length over the table fails} -body {
    vouch::i0::at $table sg13_hv_pmos tt 11
} -returnCodes error -result {L = 11 um lies outside the I0 table of sg13_hv_pmos (0.4 to 10 um)}

test i0-at-corner {a corner the table lacks fails} -body {
    vouch::i0::at $table sg13_hv_nmos ss_cold 3
} -returnCodes error -result {the I0 table has no row for sg13_hv_nmos at corner ss_cold}

foreach {name message} {
    i0_bad_header {*the header is not*}
    i0_short_row {*:4: 8 fields where 9 were expected}
    i0_garbled {*:4: i0_na '2.4e-7x' is not a number}
    i0_negative {*:4: I0 and L must be greater than zero, and n at least 1}
    i0_empty {*holds no rows}
    i0_twice {*:4: a second row for sg13_hv_nmos tt 1.0 um}
    i0_type {*:4: unknown device type 'sg13_lv_nmos'*}
    i0_low_n {*:4: I0 and L must be greater than zero, and n at least 1}
    i0_octal {*:4: length_um '010' is not a number}
} {
    test i0-load-$name "a damaged table fails ($name)" -body {
        vouch::i0::load tests/cases/$name.tsv
    } -returnCodes error -match glob -result $message
}

test i0-load-missing {a missing table fails} -body {
    vouch::i0::load tests/cases/no_such.tsv
} -returnCodes error -result {I0 table tests/cases/no_such.tsv not found}
