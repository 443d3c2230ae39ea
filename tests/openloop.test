# The open-loop bench on ideal amplifiers of known gain, and on baseband_amp

source tests/bench.tcl

set openloop_pi [expr {acos(-1)}]

proc openloop_case {name expect} {
    bench_run openloop tests/cases/openloop_$name.spice tests/cases/ideal_devices.inc tt $expect _$name
}

# Complex numbers as {re im}

proc complex_product {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_sum {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

# GAIN / (1 + j omega R C)
proc lag {gain r c omega} {
    set x [expr {$omega * $r * $c}]
    set d [expr {1 + $x * $x}]
    list [expr {$gain / $d}] [expr {-$gain * $x / $d}]
}

# Impedance of R, L and C in parallel
proc tank {r l c omega} {
    set g [expr {1.0 / $r}]
    set b [expr {$omega * $c - 1.0 / ($omega * $l)}]
    set d [expr {$g * $g + $b * $b}]
    list [expr {$g / $d}] [expr {-$b / $d}]
}

# Transfer functions of openloop_two_pole and openloop_three_crossings, at F in Hz

proc two_pole_gain {f} {
    set omega [expr {2 * $::openloop_pi * $f}]
    set first [lag [expr {1e-3 * 1e9}] 1e9 500e-12 $omega]
    set second [lag [expr {1e-3 * 1e3}] 1e3 80e-12 $omega]
    complex_product [complex_product $first $second] {3.16227766 0}
}

proc three_crossings_gain {f} {
    set omega [expr {2 * $::openloop_pi * $f}]
    lassign [tank 1e3 16e-6 64e-12 $omega] zr zi
    complex_sum [two_pole_gain $f] [list [expr {-2 * 1e-3 * $zr}] [expr {-2 * 1e-3 * $zi}]]
}

proc transfer_db {transfer f} {
    lassign [$transfer $f] re im
    expr {20 * log10(hypot($re, $im))}
}

proc transfer_phase {transfer f} {
    lassign [$transfer $f] re im
    expr {atan2($im, $re) * 180 / $::openloop_pi}
}

# Every 0 dB crossing from 1 mHz to 100 MHz as {frequency margin}, the crossing found by
# bisection in log frequency and the phase unwrapped from 1 mHz on a grid of 200 a decade
proc transfer_crossings {transfer} {
    set result {}
    set step [expr {1.0 / 200}]
    set log_f -3.0
    set wrapped [transfer_phase $transfer 1e-3]
    set phase $wrapped
    set level [transfer_db $transfer 1e-3]
    while {$log_f < 8.0} {
        set next_log_f [expr {$log_f + $step}]
        set next_wrapped [transfer_phase $transfer [expr {10 ** $next_log_f}]]
        set next_level [transfer_db $transfer [expr {10 ** $next_log_f}]]

        if {($level > 0) != ($next_level > 0)} {
            set low $log_f
            set high $next_log_f
            for {set i 0} {$i < 60} {incr i} {
                set middle [expr {($low + $high) / 2}]
                if {([transfer_db $transfer [expr {10 ** $middle}]] > 0) == ($level > 0)} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set crossing [expr {10 ** $low}]
            set turn [expr {[transfer_phase $transfer $crossing] - $wrapped}]
            set turn [expr {$turn - 360 * round($turn / 360)}]
            lappend result [list $crossing [expr {180 + $phase + $turn}]]
        }

        set turn [expr {$next_wrapped - $wrapped}]
        set phase [expr {$phase + $turn - 360 * round($turn / 360)}]
        set wrapped $next_wrapped
        set level $next_level
        set log_f $next_log_f
    }
    return $result
}

# Ideal amplifiers

test openloop-two-pole {gain, unity-gain frequency and phase margin of a 130 dB two-pole amplifier} -body {
    set figures [openloop_case two_pole {gain_db stage1_gain_db crossings gbw_khz pm_deg}]
    set found [transfer_crossings two_pole_gain]
    lassign [lindex $found 0] crossing margin
    lassign [lag [expr {1e-3 * 1e9}] 1e9 500e-12 [expr {2 * $openloop_pi * 1e-3}]] stage1_re stage1_im
    list [llength $found] [dict get $figures crossings] \
        [within [dict get $figures gain_db] [transfer_db two_pole_gain 1e-3] 0.1] \
        [within [dict get $figures stage1_gain_db] [expr {20 * log10(hypot($stage1_re, $stage1_im))}] 0.1] \
        [near [dict get $figures gbw_khz] [expr {$crossing / 1e3}] 0.02] \
        [within [dict get $figures pm_deg] $margin 1.0]
} -result {1 1.0 1 1 1 1}

# The least margin lies at the third crossing, above the band-pass peak; a deck that
# reads the first crossing alone reports the two-pole margin there instead.
test openloop-three-crossings {three crossings, and the least margin over them} -body {
    set figures [openloop_case three_crossings {gain_db crossings gbw_khz pm_deg}]
    set found [transfer_crossings three_crossings_gain]
    set margins [lmap crossing $found {lindex $crossing 1}]
    set least [tcl::mathfunc::min {*}$margins]
    list [llength $found] [dict get $figures crossings] [lsearch -exact $margins $least] \
        [near [dict get $figures gbw_khz] [expr {[lindex $found 0 0] / 1e3}] 0.02] \
        [within [dict get $figures pm_deg] $least 1.0] \
        [expr {abs([lindex $margins 0] - $least) > 10}]
} -result {3 3.0 2 1 1 1}

# Runs that must fail

test openloop-no-crossing {an amplifier below 0 dB everywhere has no unity-gain frequency} -body {
    openloop_case no_crossing {gain_db gbw_khz pm_deg}
} -returnCodes error -match glob -result {*openloop.sp: no value printed for gbw_khz}

test openloop-zero-gain {an amplifier with its output tied to 0 V has no gain in dB} -body {
    openloop_case zero_gain {gain_db}
} -returnCodes error -match regexp -result {openloop\.sp: (Error: argument out of range for db|unreadable value in line 'gain_db = .*')$}

# Unity-gain frequency against gm1/(2 pi C3)

proc hand_gbw_fits {gbw_khz gm1_us c3_pf} {
    set hand_khz [expr {$gm1_us * 1e-6 / (2 * $::openloop_pi * $c3_pf * 1e-12) / 1e3}]
    set ratio [expr {$gbw_khz / $hand_khz}]
    expr {$ratio >= 0.5 && $ratio <= 1.5}
}

test openloop-hand-gbw-bounds {the ratio passes just inside 0.5 and 1.5 and fails just past them} -body {
    set hand_khz [expr {10e-6 / (2 * $openloop_pi * 2e-12) / 1e3}]
    lmap factor {0.499 0.501 1.499 1.501} {
        hand_gbw_fits [expr {$factor * $hand_khz}] 10 2
    }
} -result {0 1 1 0}

test openloop-hand-gbw {on baseband_amp at tt the unity-gain frequency lies within 0.5 to 1.5 times gm1/(2 pi C3)} -body {
    set gbw_khz [dict get [bench_run openloop cells/baseband_amp.spice benches/baseband_amp_devices.inc tt {gbw_khz}] gbw_khz]
    set probe [bench_run probe/openloop cells/baseband_amp.spice benches/baseband_amp_devices.inc tt {gm1_us c3_pf}]
    dict with probe {
        list [hand_gbw_fits $gbw_khz $gm1_us $c3_pf] \
            [hand_gbw_fits $gbw_khz $gm1_us [expr {2 * $c3_pf}]] \
            [hand_gbw_fits $gbw_khz $gm1_us [expr {$c3_pf / 2}]] \
            [hand_gbw_fits $gbw_khz [expr {2 * $gm1_us}] $c3_pf]
    }
} -result {1 0 0 0}
