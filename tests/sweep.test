# The sweep engine: sweep files, ranking, the hand checks and the short sweep on the kit

lappend auto_path [pwd]
package require vouch

set sweep_root [file join [tcltest::temporaryDirectory] sweeps]
set sweep_limits [file normalize signoff/baseband_amp.limits.toml]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc sweep_text {path} {
    vouch::spice::read_text $path
}

# Runs bin/vouch sweep from FOLDER's copy of Vouch (or this tree's) and returns the exit code and output
proc sweep_command {file out args} {
    set code [catch {exec tclsh bin/vouch sweep $file -out $out -limits $::sweep_limits {*}$args 2>@1} text]
    list $code $text
}

# Reads a results.tsv into dicts by column
proc results {path} {
    set lines [split [string trim [sweep_text $path]] \n]
    set header [split [lindex $lines 0] \t]
    lmap line [lrange $lines 1 end] {
        set row {}
        foreach name $header value [split $line \t] {
            dict set row $name $value
        }
        set row
    }
}

# Sweep files

foreach {name message} {
    sweep_garbled {*sweep_garbled.tcl: the sweep must be a dict of*}
    sweep_no_id {*sweep_no_id.tcl: the sweep has no id}
    sweep_negative {*sweep_negative.tcl: id: negative value '-1u'}
    sweep_wrong_type {*role m1 is sg13_hv_nmos in this template, not sg13_hv_pmos}
    sweep_rank_noise {*rank by 'noise': this template gives gain, gbw, gbw_per_id}
} {
    test sweep-load-$name "a damaged sweep file fails ($name)" -body {
        vouch::sweep::load tests/cases/$name.tcl
    } -returnCodes error -match glob -result $message
}

test sweep-load-missing {a missing sweep file fails} -body {
    vouch::sweep::load tests/cases/no_such_sweep.tcl
} -returnCodes error -result {sweep file tests/cases/no_such_sweep.tcl not found}

test sweep-check-unknown-template {a template that does not exist fails} -body {
    vouch::sweep::check {template cascode_x roles {} id 1u vbdiff 0.5 corner tt} {}
} -returnCodes error -result {unknown template 'cascode_x' (known: baseband_amp, cascode_n, cascode_p)}

test sweep-check-unknown-key {a key the engine does not know fails} -body {
    vouch::sweep::check {template cascode_n roles {} id 1u vbdiff 0.5 corner tt stop 3} {}
} -returnCodes error -match glob -result {the sweep: unknown key 'stop'*}

test sweep-check-corner {a corner that is not locked fails} -body {
    vouch::sweep::check {template cascode_n roles {m1 {type sg13_hv_nmos ic 1 length 1}
        m2 {type sg13_hv_nmos ic 1 length 1}} id 1u vbdiff 0.5 corner hot} {}
} -returnCodes error -match glob -result {unknown corner 'hot'*}

test sweep-range-decade {a range runs at two points per decade} -body {
    lmap value [vouch::sweep::range {0.003 300} ic] {format %.4g $value}
} -result {0.003 0.009487 0.03 0.09487 0.3 0.9487 3 9.487 30 94.87 300}

test sweep-range-fixed {one value is one point, and VBDIFF may be zero} -body {
    list [format %g [vouch::sweep::range 1u id]] [vouch::sweep::range 0 vbdiff 1]
} -result {1e-06 0.0}

test sweep-range-zero {a current of zero fails} -body {
    vouch::sweep::range 0 id
} -returnCodes error -result {id must be greater than zero}

test sweep-range-zero-start {an exponential range cannot start at zero} -body {
    vouch::sweep::range {0 1} vbdiff 1
} -returnCodes error -result {vbdiff: a range at two points per decade cannot start at zero}

test sweep-range-backwards {a range that falls fails} -body {
    vouch::sweep::range {10u 1u} id
} -returnCodes error -match glob -result {grid stop * lies below the start*}

test sweep-range-garbled {a range that is not a number fails} -body {
    vouch::sweep::range {1u 1x} id
} -returnCodes error -result {id: '1x' is not a number}

test sweep-points-order {points run VBDIFF outermost, then ID, then M1's IC, then M2's} -body {
    set sweep [vouch::sweep::load sweeps/cascode_short.tcl]
    set points [vouch::sweep::points $sweep]
    list [llength $points] [dict get [lindex $points 1] ic] [dict get [lindex $points 7] ic] \
        [format %.4g [dict get [lindex $points 35] vbdiff]]
} -result {70 {m1 0.3 m2 0.9486832980505138} {m1 0.9486832980505138 m2 0.3} 0.9487}

# Ranking

proc record {index gain {w 10.0} {l 1.0}} {
    set sized [dict create w $w l $l]
    dict create index $index gain $gain gbw_hz [expr {$gain * 10}] gbw_per_ua 1.0 \
        sized [dict create m1 $sized m2 $sized]
}

proc ranked_indices {records rank} {
    lmap record [vouch::sweep::rank $records [dict merge {by gain top 20} $rank]] {dict get $record index}
}

test sweep-rank-greatest {the greater gain ranks first} -body {
    ranked_indices [list [record 0 100.0] [record 1 200.0]] {}
} -result {1 0}

test sweep-rank-greatest-reversed {the same two points in the other order rank the same} -body {
    ranked_indices [list [record 1 200.0] [record 0 100.0]] {}
} -result {1 0}

test sweep-rank-tie {equal gains keep grid order} -body {
    ranked_indices [list [record 3 150.0] [record 7 150.0] [record 5 150.0]] {}
} -result {3 5 7}

test sweep-rank-filter-w {a W just past wmax is left out, one at wmax is kept} -body {
    ranked_indices [list [record 0 100.0 10.0] [record 1 200.0 10.01]] {wmax 10}
} -result 0

test sweep-rank-filter-l {an L just under lmin is left out} -body {
    ranked_indices [list [record 0 100.0 10.0 2.0] [record 1 200.0 10.0 1.99]] {lmin 2}
} -result 0

test sweep-rank-gain-min {a gain just under gain_min is left out} -body {
    ranked_indices [list [record 0 999.9] [record 1 1000.0]] {gain_min 1000}
} -result 1

test sweep-rank-top {only the top N are kept} -body {
    ranked_indices [list [record 0 1.0] [record 1 3.0] [record 2 2.0]] {top 2}
} -result {1 2}

test sweep-rank-by-gbw {rank by gbw reads the GBW column} -body {
    ranked_indices [list [record 0 100.0] [record 1 50.0]] {by gbw}
} -result {0 1}

# Hand figures

test sweep-equation-2-11 {equation 2.11 against a hand calculation} -body {
    # gm1 (gm2 + gs2 + gds2) / (gds1 gds2) = 1e-5 * 1.201e-5 / 1e-16
    format %.6g [vouch::sweep::equation_2_11 1e-5 1e-8 1e-5 2e-6 1e-8 0]
} -result -1.201e+06

test sweep-equation-2-11-load {a load conductance enters the denominator} -body {
    # 1e-5 * 1.201e-5 / (1e-16 + 1e-9 * (1e-8 + 1.201e-5)) = 1.201e-10 / 1.212e-14
    format %.6g [vouch::sweep::equation_2_11 1e-5 1e-8 1e-5 2e-6 1e-8 1e-9]
} -result -9909.24

foreach {name ratio verdict} {
    above-inside 1.099 1
    above-past 1.101 0
    below-inside 0.901 1
    below-past 0.899 0
} {
    test sweep-hand-check-$name "a hand gain $ratio times the ac gain" -body {
        vouch::sweep::hand_check [dict create hand_ratio $ratio]
    } -result $verdict
}

test sweep-bandwidth-pole {the -3 dB point of a drawn one-pole curve} -body {
    set frequencies {}
    set magnitudes {}
    for {set k 0} {$k <= 100} {incr k} {
        set frequency [expr {10.0 ** ($k / 20.0)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {1000.0 / sqrt(1 + ($frequency / 1234.0) ** 2)}]
    }
    lassign [vouch::sweep::bandwidth $frequencies $magnitudes] gain bandwidth
    list [near $gain 1000.0 1e-6] [near $bandwidth 1234.0 0.01]
} -result {1 1}

test sweep-bandwidth-first {the first crossing counts, not a later one} -body {
    # between 10 and 100 Hz at a share log(9 / 7.071) / log(9 / 5) of the decade
    format %.1f [lindex [vouch::sweep::bandwidth {1 10 100 1000 10000} {10 9 5 9 5}] 1]
} -result 25.7

test sweep-bandwidth-none {a curve that never falls 3 dB fails} -body {
    vouch::sweep::bandwidth {1 10 100} {2 2.1 3}
} -returnCodes error -result {no -3 dB point up to 100 Hz}

test sweep-bandwidth-garbled {a curve with a zero or mismatched lengths fails} -body {
    list [catch {vouch::sweep::bandwidth {1 10 100} {2 0 1}}] [catch {vouch::sweep::bandwidth {1 10} {2}}]
} -result {1 1}

foreach {message reason} {
    {out of model range: sg13_hv_nmos L = 12 um lies outside 0.45 to 10.0 um} {out of model range}
    {point.sp: ngspice failed: doAnalyses: iteration limit reached} {no convergence}
    {point.sp: ngspice failed: Error: circuit not parsed.} {ngspice error}
    {point.sp: unreadable value in line 'vout = 1.6x'} {unreadable output}
    {point.sp: no value printed for vbias} {unreadable output}
    {no -3 dB point up to 10000000000 Hz} {no bandwidth}
} {
    test "sweep-classify-$reason-[string length $message]" "a failure reads as $reason" -body {
        vouch::sweep::classify $message
    } -result $reason
}

# The short sweep on the kit

file delete -force $sweep_root
set short_one [file join $sweep_root short_j1]
set short_four [file join $sweep_root short_j4]
set short_j1 [sweep_command sweeps/cascode_short.tcl $short_one -j 1]
set short_j4 [sweep_command sweeps/cascode_short.tcl $short_four -j 4]

test sweep-short-passes {the short sweep ranks points and every ranked point passes the hand-gain check} -body {
    list [lindex $short_j1 0] [regexp {# cascode_short: 70 points, [0-9]+ failed, 10 ranked} [lindex $short_j1 1]]
} -result {0 1}

test sweep-short-workers {-j 1 and -j 4 give identical files} -body {
    lmap file {results.tsv failed.log ranked.txt sized.spice} {
        expr {[sweep_text [file join $short_one $file]] eq [sweep_text [file join $short_four $file]]}
    }
} -result {1 1 1 1}

test sweep-short-ranked-not-failed {no failed point is ranked} -body {
    set failed [lmap line [split [string trim [sweep_text [file join $short_one failed.log]]] \n] {
        lindex $line 1
    }]
    set ranked [lmap line [lrange [split [string trim [sweep_text [file join $short_one ranked.txt]]] \n] 2 end] {
        lindex [split $line \t] 1
    }]
    list [expr {[llength $failed] > 0}] [llength $ranked] [lmap point $ranked {expr {$point in $failed}}]
} -result {1 10 {0 0 0 0 0 0 0 0 0 0}}

test sweep-short-accounted {every point is either a results row or a failed line} -body {
    set rows [llength [results [file join $short_one results.tsv]]]
    set failed [llength [split [string trim [sweep_text [file join $short_one failed.log]]] \n]]
    expr {$rows + $failed}
} -result 70

test sweep-short-out-of-range {the IC = 300 cascode at 1 uA cannot be drawn and is failed with its reason} -body {
    regexp {ic_m1 0.3 ic_m2 300: out of model range: W = } [sweep_text [file join $short_one failed.log]]
} -result 1

test sweep-short-bias {every results row sits within 0.1 V of mid-supply} -body {
    set off [lmap row [results [file join $short_one results.tsv]] {
        if {abs([dict get $row vout] - 1.65) <= 0.1} continue
        dict get $row point
    }]
} -result {}

test sweep-short-netlist {the sized netlist is the first ranked point in whole fingers} -body {
    set first [lindex [split [lindex [split [sweep_text [file join $short_one ranked.txt]] \n] 2] \t] 1]
    set row [lsearch -inline -index 1 [lmap row [results [file join $short_one results.tsv]] {list point [dict get $row point] $row}] $first]
    set row [lindex $row 2]
    set netlist [sweep_text [file join $short_one sized.spice]]
    set checks {}
    foreach role {m1 m2} {
        set fingers [regexp -all -inline -line "^X${role}_\[0-9\]+ .* w=(\[0-9.e+-\]+)u l=(\[0-9.e+-\]+)u ng=1$" $netlist]
        set widths [lsort -unique [lmap {- w l} $fingers {set w}]]
        set lengths [lsort -unique [lmap {- w l} $fingers {set l}]]
        lappend checks [expr {[llength $fingers] / 3 == [dict get $row fingers_$role]}] \
            [expr {[llength $widths] == 1 && [near [expr {$widths * [dict get $row fingers_$role]}] [dict get $row w_$role] 1e-5]}] \
            [expr {[llength $lengths] == 1 && [near $lengths [dict get $row l_$role] 1e-5]}]
    }
    list [regexp -line "^\\.subckt cascode_n_$first out in casc vss$" $netlist] [regexp {m=} $netlist] $checks
} -result {1 0 {1 1 1 1 1 1}}

test sweep-short-bandwidth {second calculation: 1/(2 pi Rout Cout) from the op within 1.5 times the ac bandwidth} -body {
    set row [lindex [results [file join $short_one results.tsv]] 0]
    set ratio [expr {[dict get $row hand_bw_hz] / [dict get $row bw_hz]}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

test sweep-short-bandwidth-hand {the second calculation's Rout and Cout, redone by hand from the row} -body {
    set row [lindex [results [file join $short_one results.tsv]] 0]
    set rout [expr {([dict get $row gm_m2] + [dict get $row gmb_m2] + [dict get $row gds_m2]) / ([dict get $row gds_m1] * [dict get $row gds_m2])}]
    set cout [expr {[dict get $row cdd_m2] + [dict get $row cjd_m2] + [dict get $row cgdol_m2]}]
    near [expr {1 / (2 * acos(-1) * $rout * $cout)}] [dict get $row hand_bw_hz] 1e-4
} -result 1

# The kit device's own m against whole fingers, at the short sweep's first point taken
# to 10 uA, where each role needs four fingers of at most 10 um
test sweep-device-form {a role drawn as m = N gives the same op and gain as N finger instances} -body {
    set sweep [vouch::sweep::load sweeps/cascode_short.tcl]
    set point [lindex [vouch::sweep::points $sweep] 0]
    dict set point id 1e-5
    set sized [vouch::sweep::size_point $sweep $point {}]
    set values {}
    foreach form {device fingers} {
        set folder [file join $sweep_root form_$form]
        set figures [vouch::spice::run $folder point [vouch::sweep::deck $sweep $point $sized $form] {vbias m1_ids m2_ids m2_gds}]
        set curve [vouch::spice::read_columns [file join $folder ac.dat] frequency gain_mag]
        dict set figures gain [lindex [dict get $curve gain_mag] 0]
        lappend values $figures
    }
    lassign $values device fingers
    set count [dict get $sized m2 fingers]
    list [dict get $sized m1 fingers] $count \
        [near [dict get $device vbias] [dict get $fingers vbias] 1e-9] \
        [near [dict get $device m2_ids] [expr {$count * [dict get $fingers m2_ids]}] 1e-6] \
        [near [dict get $device m2_gds] [expr {$count * [dict get $fingers m2_gds]}] 1e-6] \
        [near [dict get $device gain] [dict get $fingers gain] 1e-6]
} -result {4 4 1 1 1 1}

test sweep-pmos {the PMOS template ranks points that pass the hand-gain check} -body {
    lassign [sweep_command tests/cases/sweep_pmos.tcl [file join $sweep_root pmos] -j 2] code text
    list $code [regexp {9 points, 0 failed, 9 ranked} $text]
} -result {0 1}

test sweep-no-bracket {a current M1 cannot carry at any VBIAS is failed with no bracket and never ranked} -body {
    lassign [sweep_command tests/cases/sweep_no_bracket.tcl [file join $sweep_root no_bracket] -j 1] code text
    list $code [string trim [sweep_text [file join $sweep_root no_bracket failed.log]]] \
        [llength [split [string trim [sweep_text [file join $sweep_root no_bracket ranked.txt]]] \n]]
} -result {1 {point 0 vbdiff 0.3 id 0.001 ic_m1 3000 ic_m2 300: no bracket: VOUT does not cross 1.65 V for VBIAS from 0 to 3.0 V} 2}

test sweep-out-of-range {a size the model cannot draw is failed with its reason} -body {
    lassign [sweep_command tests/cases/sweep_out_of_range.tcl [file join $sweep_root out_of_range] -j 1] code text
    list $code [string trim [sweep_text [file join $sweep_root out_of_range failed.log]]]
} -result {1 {point 0 vbdiff 0.3 id 1e-07 ic_m1 300 ic_m2 1: out of model range: sg13_hv_nmos W per finger = 0.001189 um lies outside 0.3 to 10.0 um}}

# A copy of Vouch with gm and gds swapped in equation 2.11 must fail the short sweep
proc sweep_copy {folder patch} {
    file delete -force $folder
    file mkdir $folder
    file copy bin vouch $folder
    if {$patch ne {}} {
        exec patch -s -p1 -d $folder < $patch
    }
    set code [catch {exec tclsh [file join $folder bin vouch] sweep sweeps/cascode_short.tcl -j 4 \
        -limits $::sweep_limits -out [file join $folder build] 2>@1} text]
    list $code $text
}

test sweep-planted-swap {the copy with gm and gds swapped in the hand-gain check fails the sweep} -body {
    lassign [sweep_copy [file join $sweep_root vouch_swap] tests/faults/hand_gain_swap.patch] code text
    list $code [regexp {vouch sweep: the hand-gain check misses at point [0-9]+: equation 2.11 gives} $text]
} -result {1 1}
