# The slew and THD benches on behavioural amplifiers of known slew and distortion, and on baseband_amp

source tests/bench.tcl

proc transient_case {bench name expect {tag {}}} {
    bench_run $bench tests/cases/$name.spice tests/cases/ideal_devices.inc tt $expect _$name$tag
}

# Slew

test slew-clipped {0.3 V/us up and 0.5 V/us down, with the input edge fed through 10 fF} -body {
    set figures [transient_case slew slew_clipped {slew_rise_vus slew_fall_vus settle_rise_us settle_fall_us}]
    list [near [dict get $figures slew_rise_vus] 0.3 0.03] [near [dict get $figures slew_fall_vus] 0.5 0.03]
} -result {1 1}

# Settling of the clipped case by hand: after the edge's feedthrough the output slews until
# the error falls to the clip current over gm, then decays with C/gm to 1 mV
proc hand_settle_us {slew current} {
    set capacitance 2.01e-12
    set gm 10e-6
    set feedthrough [expr {10e-15 / $capacitance}]
    set linear [expr {$current / $gm}]
    expr {(1.0 - $feedthrough - $linear) / $slew + $capacitance / $gm * log($linear / 1e-3) * 1e6}
}

test slew-settle-clipped {the clipped case settles to 1 mV when the hand calculation does} -body {
    set figures [transient_case slew slew_clipped {settle_rise_us settle_fall_us}]
    list [near [dict get $figures settle_rise_us] [hand_settle_us 0.3 0.603e-6] 0.02] \
        [near [dict get $figures settle_fall_us] [hand_settle_us 0.5 1.005e-6] 0.02]
} -result {1 1}

# The rising current steps up at 1.5 V, 35 % of the way: 0.2667 V/us from 20 % to 80 %,
# 0.2341 from 10 % to 90 % and 0.6 at the steepest. At 50 % both means would agree.
test slew-two-rates {a rising slope that changes partway reads its 20 % to 80 % mean} -body {
    set figures [transient_case slew slew_two_rates {slew_rise_vus slew_fall_vus}]
    set mean [expr {0.6 / (0.15 / 0.1 + 0.45 / 0.6)}]
    list [near [dict get $figures slew_rise_vus] $mean 0.03] \
        [near [dict get $figures slew_rise_vus] [expr {0.8 / (0.25 / 0.1 + 0.55 / 0.6)}] 0.03] \
        [near [dict get $figures slew_fall_vus] 0.5 0.03]
} -result {1 0 1}

test slew-planted-greatest-slope {a copy that reads the greatest slope misses both clipped slews} -setup {
    set saved $vouch::bench::folder
    set vouch::bench::folder [patched_benches slew_greatest_slope tests/faults/slew_greatest_slope.patch]
} -body {
    set figures [transient_case slew slew_clipped {slew_rise_vus slew_fall_vus} _greatest]
    list [near [dict get $figures slew_rise_vus] 0.3 0.03] [near [dict get $figures slew_fall_vus] 0.5 0.03]
} -cleanup {
    set vouch::bench::folder $saved
} -result {0 0}

test slew-never-crosses {an output that never reaches the 20 % level fails the run} -body {
    transient_case slew slew_stuck {slew_rise_vus slew_fall_vus}
} -returnCodes error -match glob -result {*slew.sp: *rise_low*}

# Slew by hand: the pair's whole current into C3 rising; falling, the lesser of that and M10's
# current into the load and C3
proc hand_slew_rise {tail_ua c3_pf} {
    expr {$tail_ua / $c3_pf}
}

proc hand_slew_fall {tail_ua m10_ua c3_pf cload_pf} {
    expr {min($tail_ua / $c3_pf, $m10_ua / ($cload_pf + $c3_pf))}
}

proc slew_fits {slew hand} {
    set ratio [expr {$slew / $hand}]
    expr {$ratio >= 0.5 && $ratio <= 1.5}
}

test slew-hand-bounds {the ratio passes just inside 0.5 and 1.5 and fails just past them} -body {
    lmap factor {0.499 0.501 1.499 1.501} {
        slew_fits [expr {$factor * 0.25}] 0.25
    }
} -result {0 1 1 0}

test slew-hand-fall-lesser {the falling hand slew takes the lesser current in either order} -body {
    list [format %.6g [hand_slew_fall 0.6 1.0 2.0 1.0]] [format %.6g [hand_slew_fall 0.6 0.6 2.0 1.0]]
} -result {0.3 0.2}

# One run of the slew bench and one of its probe serve the three tests below; the probe gives
# the currents and C3 at the bench's 1.15 V starting point
proc amplifier_slew {} {
    variable amplifier_slew
    if {![info exists amplifier_slew]} {
        set amplifier_slew [dict merge \
            [bench_run slew cells/baseband_amp.spice benches/baseband_amp_devices.inc tt {slew_rise_vus slew_fall_vus}] \
            [bench_run probe/slew cells/baseband_amp.spice benches/baseband_amp_devices.inc tt {tail_ua m10_ua c3_pf cload_pf}]]
    }
    return $amplifier_slew
}

test slew-hand {on baseband_amp at tt both slews lie within 0.5 to 1.5 times the hand slew} -body {
    set figures [amplifier_slew]
    dict with figures {
        list [slew_fits $slew_rise_vus [hand_slew_rise $tail_ua $c3_pf]] \
            [slew_fits $slew_fall_vus [hand_slew_fall $tail_ua $m10_ua $c3_pf $cload_pf]]
    }
} -result {1 1}

test slew-hand-doubled {a hand slew with twice C3, or twice both currents, falls outside the window} -body {
    set figures [amplifier_slew]
    dict with figures {
        list [slew_fits $slew_rise_vus [hand_slew_rise $tail_ua [expr {2 * $c3_pf}]]] \
            [slew_fits $slew_fall_vus [hand_slew_fall [expr {2 * $tail_ua}] [expr {2 * $m10_ua}] $c3_pf $cload_pf]]
    }
} -result {0 0}

test slew-hand-halved {a hand slew with half of C3 falls outside the window} -body {
    set figures [amplifier_slew]
    dict with figures {
        slew_fits $slew_rise_vus [hand_slew_rise $tail_ua [expr {$c3_pf / 2}]]
    }
} -result 0

# THD

# Equation 5.11 of the reference thesis for out = x + a2 x^2 + a3 x^3 and x = A sin(wt)
proc hand_thd_pct {amplitude a2 a3} {
    set first [expr {$amplitude + 0.75 * $a3 * $amplitude ** 3}]
    set second [expr {0.5 * $a2 * $amplitude ** 2}]
    set third [expr {0.25 * $a3 * $amplitude ** 3}]
    expr {100 * hypot($second, $third) / $first}
}

test thd-static {a known static nonlinearity reads its hand THD in both spectra} -body {
    set figures [transient_case thd thd_static {thd_pct thd_fft_pct}]
    set hand [hand_thd_pct 0.5 0.004 0.0032]
    list [near [dict get $figures thd_pct] $hand 0.02] [near [dict get $figures thd_fft_pct] $hand 0.02]
} -result {1 1}

test thd-planted-fft-bins {a copy whose FFT reads the wrong bins misses the hand THD} -setup {
    set saved $vouch::bench::folder
    set vouch::bench::folder [patched_benches thd_fft_bins tests/faults/thd_fft_bins.patch]
} -body {
    set figures [transient_case thd thd_static {thd_pct thd_fft_pct} _bins]
    near [dict get $figures thd_fft_pct] [hand_thd_pct 0.5 0.004 0.0032] 0.02
} -cleanup {
    set vouch::bench::folder $saved
} -result 0

test thd-linear {a linear follower reads under 0.001 % in both spectra} -body {
    set figures [transient_case thd thd_linear {thd_pct thd_fft_pct}]
    list [expr {[dict get $figures thd_pct] < 0.001}] [expr {[dict get $figures thd_fft_pct] < 0.001}]
} -result {1 1}

proc thd_agree {first second} {
    expr {abs($first / $second - 1.0) <= 0.1}
}

test thd-agree-bounds {the two spectra agree just inside 10 % and not just past it, in both orders} -body {
    list [thd_agree 1.099 1.0] [thd_agree 1.101 1.0] [thd_agree 1.0 1.099] [thd_agree 0.899 1.0]
} -result {1 0 1 0}

test thd-amplifier {on baseband_amp at tt fourier and the FFT agree within 10 %} -body {
    set figures [bench_run thd cells/baseband_amp.spice benches/baseband_amp_devices.inc tt {thd_pct thd_fft_pct}]
    thd_agree [dict get $figures thd_pct] [dict get $figures thd_fft_pct]
} -result 1
