# The PSRR and CMRR benches on behavioural amplifiers of known rejection, and on baseband_amp

source tests/bench.tcl

proc rejection_case {bench name expect {tag {}}} {
    bench_run $bench tests/cases/$name.spice tests/cases/ideal_devices.inc tt $expect _$name$tag
}

# The case's text with one string replaced, written beside the test's runs
proc variant_case {name from to} {
    set text [read_file tests/cases/$name.spice "test case"]
    if {[string first $from $text] < 0} {
        error "$name.spice holds no '$from'"
    }
    set folder [file join [tcltest::temporaryDirectory] cases]
    file mkdir $folder
    write_text [file join $folder ${name}_variant.spice] [string map [list $from $to] $text]
}

# The bench with its AC grid moved to start at 2 Hz, so no point falls on a decade
proc shifted_grid_bench {bench} {
    set text [read_file benches/$bench.sp "bench"]
    set moved [string map {"ac dec 20 1 1meg" "ac dec 20 2 1meg"} $text]
    if {$moved eq $text} {
        error "$bench.sp has no 'ac dec 20 1 1meg' line"
    }
    set folder [file join [tcltest::temporaryDirectory] shifted]
    file mkdir $folder
    write_text [file join $folder $bench.sp] $moved
    return $folder
}

# -20 log10 of COUPLING times |1 + j f / 1 kHz|, through a follower of gain 1e6
proc psrr_hand_db {coupling f} {
    set follower [expr {1e6 / (1 + 1e6)}]
    expr {-20 * log10($follower * $coupling * hypot(1, $f / 1e3))}
}

test psrr-coupling {a 1e-4 coupling from VDD to the input, rising from 1 kHz, at three frequencies} -body {
    set figures [rejection_case psrr psrr_coupling {psrr_100_db psrr_1k_db psrr_10k_db}]
    list [within [dict get $figures psrr_100_db] [psrr_hand_db 1e-4 100] 0.2] \
        [within [dict get $figures psrr_1k_db] [psrr_hand_db 1e-4 1e3] 0.2] \
        [within [dict get $figures psrr_10k_db] [psrr_hand_db 1e-4 1e4] 0.2]
} -result {1 1 1}

test psrr-double-coupling {twice the coupling reads 6.0 dB less} -body {
    set single [rejection_case psrr psrr_coupling psrr_100_db _single]
    set case [variant_case psrr_coupling "1e-4 * (v(VDD)" "2e-4 * (v(VDD)"]
    set double [bench_run psrr $case tests/cases/ideal_devices.inc tt psrr_100_db _double]
    within [expr {[dict get $single psrr_100_db] - [dict get $double psrr_100_db]}] 6.02 0.05
} -result 1

test psrr-no-point {an AC grid with no point at 100 Hz fails the run} -setup {
    set saved $vouch::bench::folder
    set vouch::bench::folder [shifted_grid_bench psrr]
} -body {
    rejection_case psrr psrr_coupling psrr_100_db _shifted
} -cleanup {
    set vouch::bench::folder $saved
} -returnCodes error -match glob -result {*psrr.sp: error: no point of the AC run at 1e2 Hz}

# |Ad / Acm| of the two cases at F: a pole at 1 Hz on a DC gain of 10^6.5
proc differential_gain {f} {
    expr {3.16227766e6 / hypot(1, $f)}
}

test cmrr-40db {a common-mode gain 40 dB under the differential gain} -body {
    set figures [rejection_case cmrr cmrr_40db {cmrr_100_db cmrr_1k_db}]
    list [within [dict get $figures cmrr_100_db] 40.0 0.2] [within [dict get $figures cmrr_1k_db] 40.0 0.2]
} -result {1 1}

test cmrr-small {a common-mode gain of 1e-3 against 130 dB, as small as the amplifier's} -body {
    set figures [rejection_case cmrr cmrr_small {cmrr_100_db cmrr_1k_db}]
    list [within [dict get $figures cmrr_100_db] [expr {20 * log10([differential_gain 100] / 1e-3)}] 0.2] \
        [within [dict get $figures cmrr_1k_db] [expr {20 * log10([differential_gain 1e3] / 1e-3)}] 0.2]
} -result {1 1}

# With the common-mode source under the loop's capacitor the residue across the pins is
# about 1/(w^2 L C) of the output, 2.5e-15 at 100 Hz, so this copy passes; a listed miss
test cmrr-planted-output-ratio {a copy that takes the ratio of the two runs' outputs misses the small common-mode gain} -setup {
    set saved $vouch::bench::folder
    set vouch::bench::folder [patched_benches cmrr_output_ratio tests/faults/cmrr_output_ratio.patch]
} -body {
    set figures [rejection_case cmrr cmrr_small cmrr_100_db _ratio]
    within [dict get $figures cmrr_100_db] [expr {20 * log10([differential_gain 100] / 1e-3)}] 0.2
} -cleanup {
    set vouch::bench::folder $saved
} -result 0

test cmrr-no-point {an AC grid with no point at 100 Hz fails the run} -setup {
    set saved $vouch::bench::folder
    set vouch::bench::folder [shifted_grid_bench cmrr]
} -body {
    rejection_case cmrr cmrr_small cmrr_100_db _shifted
} -cleanup {
    set vouch::bench::folder $saved
} -returnCodes error -match glob -result {*cmrr.sp: error: no point of the AC runs at 1e2 Hz}

# Second simulation: in open loop the follower's PSRR is the differential gain over the
# supply-to-output gain
test psrr-open-loop {on baseband_amp at tt psrr_100_db equals the open-loop gain over the supply gain at 100 Hz} -setup {
    set saved $vouch::bench::folder
} -body {
    set follower [bench_run psrr cells/baseband_amp.spice benches/baseband_amp_devices.inc tt psrr_100_db _amplifier]
    set vouch::bench::folder [file join studies psrr]
    set open [bench_run supply_gain cells/baseband_amp.spice benches/baseband_amp_devices.inc tt \
        {ad_100_db supply_100_db rejection_100_db}]
    within [dict get $follower psrr_100_db] [dict get $open rejection_100_db] 0.2
} -cleanup {
    set vouch::bench::folder $saved
} -result 1
