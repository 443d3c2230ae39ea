# The noise and offset benches of baseband_amp against the hand figures of benches/hand.tcl,
# which take their op values from the noise probe

source tests/bench.tcl
source benches/hand.tcl

set amp_design [amp::load design/baseband_amp.tcl]

proc amp_bench_log {bench} {
    bench_log $bench cells/baseband_amp.spice benches/baseband_amp_devices.inc
}

# Runs a copy of benches/hand.tcl, with PATCH applied when given, on saved logs
proc hand_copy {folder patch command logs} {
    file delete -force $folder
    file mkdir [file join $folder benches]
    file copy benches/hand.tcl [file join $folder benches]
    file copy design vouch $folder
    if {$patch ne {}} {
        exec patch -s -p1 -d $folder < $patch
    }
    set code [catch {exec tclsh [file join $folder benches hand.tcl] $command {*}$logs 2>@1} text]
    if {$code} {
        error "hand copy: $text"
    }
    vouch::spice::figures hand $text {}
}

# Noise

lassign [amp_bench_log noise] noise_log noise_text
set noise_figures [vouch::spice::figures $noise_log $noise_text {vn_1k_nv vn_10k_nv vn_100k_nv}]
lassign [amp_bench_log probe/noise] probe_log probe_text
set probe_figures [vouch::spice::figures $probe_log $probe_text {gm1_us gm9_us c3_pf gm_pair_us gm_load_us}]

test noise-hand-10k {at tt the hand density at 10 kHz lies within 25 % of vn_10k_nv} -body {
    set hand [hand::noise $probe_figures 1e4]
    near [dict get $hand vn_nv] [dict get $noise_figures vn_10k_nv] 0.25
} -result 1

test noise-hand-points {the hand density at 1 kHz and 100 kHz lies within 25 % of the bench's figure at each} -body {
    list [near [dict get [hand::noise $probe_figures 1e3] vn_nv] [dict get $noise_figures vn_1k_nv] 0.25] \
        [near [dict get [hand::noise $probe_figures 1e5] vn_nv] [dict get $noise_figures vn_100k_nv] 0.25]
} -result {1 1}

test noise-hand-largest {the hand shares and the probe's simulated shares put the same group first} -body {
    set hand [hand::largest [dict get [hand::noise $probe_figures 1e4] shares]]
    set simulated [hand::largest [hand::shares $probe_text]]
    list [expr {$hand eq $simulated}] $simulated
} -result {1 pair}

test noise-hand-clean-copy {an unpatched copy of the hand script gives the same density} -body {
    set copy [hand_copy [file join [tcltest::temporaryDirectory] hand_clean] {} noise [list $noise_log $probe_log]]
    near [dict get $copy hand_vn_10k_nv] [dict get [hand::noise $probe_figures 1e4] vn_nv] 1e-3
} -result 1

test noise-hand-planted-pair-current {a copy that doubles the pair's current in the hand script falls outside 25 %} -body {
    set copy [hand_copy [file join [tcltest::temporaryDirectory] hand_pair_current] \
        tests/faults/hand_pair_current.patch noise [list $noise_log $probe_log]]
    near [dict get $copy hand_vn_10k_nv] [dict get $noise_figures vn_10k_nv] 0.25
} -result 0

test noise-hand-command {the noise command prints the hand density over the bench's at each of the three points} -body {
    set copy [hand_copy [file join [tcltest::temporaryDirectory] hand_command] {} noise [list $noise_log $probe_log]]
    lmap {label frequency} {1k 1e3 10k 1e4 100k 1e5} {
        set hand [dict get [hand::noise $probe_figures $frequency] vn_nv]
        near [dict get $copy hand_over_bench_$label] [expr {$hand / [dict get $noise_figures vn_${label}_nv]}] 1e-3
    }
} -result {1 1 1}

test noise-hand-command-swapped {the noise command with its two logs swapped fails} -body {
    hand_copy [file join [tcltest::temporaryDirectory] hand_swapped] {} noise [list $probe_log $noise_log]
} -returnCodes error -match glob -result {*no value printed for vn_1k_nv*}

test noise-hand-command-one-log {the noise command with the bench's log alone fails with its usage} -body {
    hand_copy [file join [tcltest::temporaryDirectory] hand_one_log] {} noise [list $noise_log]
} -returnCodes error -match glob -result {*usage: tclsh benches/hand.tcl noise BENCH_LOG PROBE_LOG*}

test noise-hand-command-bench-offset {the offset command on the noise bench's log, which names no device, fails} -body {
    hand_copy [file join [tcltest::temporaryDirectory] hand_bench_offset] {} offset [list $noise_log]
} -returnCodes error -match glob -result {*no value printed for gm_pair_us*}

foreach name {sid_load_fa2 sfl_pair_fa2 gm1_us gds_pair_ns c3_pf} {
    test noise-hand-missing-$name "a missing $name fails the hand density" -body {
        hand::noise [dict remove $probe_figures $name] 1e4
    } -returnCodes error -result "no value printed for $name"
}

test noise-hand-garbled {a negative or unreadable op value fails the hand density} -body {
    list [catch {hand::noise [dict replace $probe_figures sid_pair_fa2 -1] 1e4}] \
        [catch {hand::noise [dict replace $probe_figures gm9_us 2.x] 1e4}] \
        [catch {hand::noise [dict replace $probe_figures gm1_us 0] 1e4}]
} -result {1 1 1}

# The group-share reader

proc share_text {values} {
    set lines {}
    foreach {group value} $values {
        lappend lines "noise_share_${group}_pct = $value"
    }
    join $lines \n
}

set share_rest {cascode_n 0.5 cascode_p 0.5 tail 1 second_stage 1 bias 0.5 compensation 0.5}

test noise-shares-read {the probe's own log gives every group once, summing to 100 %} -body {
    set shares [hand::shares $probe_text]
    set sum 0.0
    dict for {group share} $shares {
        set sum [expr {$sum + $share}]
    }
    list [lsort [dict keys $shares]] [expr {abs($sum - 100) < 1}]
} -result {{bias cascode_n cascode_p compensation load pair second_stage tail} 1}

test noise-shares-order {two groups of unequal share give the same largest group in either order} -body {
    list [hand::largest [hand::shares [share_text [list pair 60 load 36 {*}$share_rest]]]] \
        [hand::largest [hand::shares [share_text [list load 36 pair 60 {*}$share_rest]]]] \
        [hand::largest [hand::shares [share_text [list pair 36 load 60 {*}$share_rest]]]] \
        [hand::largest [hand::shares [share_text [list load 60 pair 36 {*}$share_rest]]]]
} -result {pair pair load load}

test noise-shares-sum {a sum just inside 1 % of 100 passes, and just outside fails, either side} -body {
    list [catch {hand::shares [share_text [list pair 60.95 load 36 {*}$share_rest]]}] \
        [catch {hand::shares [share_text [list pair 61.05 load 36 {*}$share_rest]]}] \
        [catch {hand::shares [share_text [list pair 59.05 load 36 {*}$share_rest]]}] \
        [catch {hand::shares [share_text [list pair 58.95 load 36 {*}$share_rest]]}]
} -result {0 1 0 1}

test noise-shares-missing {a missing group fails} -body {
    hand::shares [share_text [list pair 64 load 36]]
} -returnCodes error -result {no share printed for cascode_n}

test noise-shares-unparsable {an unparsable share line fails} -body {
    hand::shares "[share_text [list pair 60 {*}$share_rest]]\nnoise_share_load_pct = 3x.6"
} -returnCodes error -result {unparsable share line 'noise_share_load_pct = 3x.6'}

test noise-shares-twice {a group printed twice fails} -body {
    hand::shares [share_text [list pair 30 pair 30 load 36 {*}$share_rest]]
} -returnCodes error -result {the share of pair is printed twice}

# Offset: 40 mismatch samples at tt, with the seeds and libraries that signoff uses. The hand
# sigma takes the noise probe's op values, because the probe and the offset bench hold the
# follower at the same DC point.

set offset_figures [vouch::spice::figures $probe_log $probe_text {gm_pair_us gm_load_us gds_pair_ns gds_load_ns}]

proc offset_sample_deck {seed} {
    set deck [bench_deck offset cells/baseband_amp.spice benches/baseband_amp_devices.inc tt]
    foreach {from to} {mos_tt mos_tt_mismatch res_typ res_typ_mismatch cap_typ cap_typ_mismatch} {
        if {![regsub -line "^(\\.lib \\S+ )$from\$" $deck "\\1$to" deck]} {
            error "offset sample: no library line of $from"
        }
    }
    regsub -line {^(\.temp .*)$} $deck "\\1\n.option seed=$seed" deck
    return $deck
}

proc offset_samples {count workers} {
    set ::offset_waiting [list]
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend ::offset_waiting $seed
    }
    set ::offset_values {}
    set ::offset_running 0
    for {set worker 0} {$worker < $workers} {incr worker} {
        offset_next
    }
    while {$::offset_running > 0} {
        vwait ::offset_running
    }
    if {[dict size $::offset_values] != $count} {
        error "offset samples: [dict size $::offset_values] of $count ran"
    }
    dict values $::offset_values
}

proc offset_next {} {
    if {[llength $::offset_waiting] == 0} {
        return
    }
    set seed [lindex $::offset_waiting 0]
    set ::offset_waiting [lrange $::offset_waiting 1 end]
    set folder [file join [tcltest::temporaryDirectory] bench offset_sample_$seed]
    incr ::offset_running
    vouch::spice::launch $folder offset [offset_sample_deck $seed] [list offset_landed $seed $folder]
}

proc offset_landed {seed folder code result} {
    if {$code == 0 && ![catch {vouch::spice::figures $folder $result vos_mv} figures]} {
        dict set ::offset_values $seed [dict get $figures vos_mv]
    } else {
        set ::offset_waiting {}
    }
    offset_next
    incr ::offset_running -1
}

proc sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

set offset_sigma_mv [sigma [offset_samples 40 2]]

test offset-hand-sigma {the 40-sample sigma at tt lies between 0.7 and 1.4 times the hand sigma} -body {
    set ratio [expr {$offset_sigma_mv / [dict get [hand::offset $amp_design $offset_figures] sigma_mv]}]
    expr {$ratio >= 0.7 && $ratio <= 1.4}
} -result 1

test offset-hand-terms {the pair gives the largest term, and the load's is its AVT term times gm_load/gm1} -body {
    set terms [dict get [hand::offset $amp_design $offset_figures] terms]
    set load [dict get $amp_design roles load]
    set bare [expr {sqrt(2.0) * 4.5 / sqrt([dict get $load w] * [dict get $load l] * [dict get $load fingers])}]
    set ratio [expr {[dict get $offset_figures gm_load_us] / [dict get $offset_figures gm_pair_us]}]
    list [hand::largest $terms] [near [dict get $terms load] [expr {$bare * $ratio}] 1e-9]
} -result {pair 1}

proc offset_copy_ratio {name patch} {
    set copy [hand_copy [file join [tcltest::temporaryDirectory] $name] $patch offset [list $::probe_log]]
    expr {$::offset_sigma_mv / [dict get $copy hand_offset_sigma_mv]}
}

test offset-hand-planted-fingers {a copy that leaves the fingers out of W*L falls outside 0.7 to 1.4} -body {
    set ratio [offset_copy_ratio hand_fingers tests/faults/hand_offset_fingers.patch]
    expr {$ratio >= 0.7 && $ratio <= 1.4}
} -result 0

test offset-hand-planted-avt-swapped {a copy with the NMOS and PMOS AVT swapped falls outside 0.7 to 1.4} -body {
    set ratio [offset_copy_ratio hand_avt_swapped tests/faults/hand_offset_avt_swapped.patch]
    expr {$ratio >= 0.7 && $ratio <= 1.4}
} -result 0

# One finger of a load device, then one of the pair, shifted by 1 mV of VT with alter: the
# offset's change from the unshifted op against the hand script's gain for the role over its
# finger count
proc offset_shift_deck {paths} {
    set lines {}
    foreach path $paths {
        lappend lines "alter @$path\[delvto\] = 1m" op \
            "let shifted_mv = (v(out) - v(inp)) * 1e3" \
            "echo \"shift_[lindex [split $path .] 2]_mv = \$&shifted_mv\"" \
            "alter @$path\[delvto\] = 0"
    }
    set deck [bench_deck offset cells/baseband_amp.spice benches/baseband_amp_devices.inc tt]
    set at [string first "\n.endc\n" $deck]
    if {$at < 0} {
        error "offset shift: the deck has no .endc line"
    }
    string replace $deck $at $at "\n[join $lines \n]\n"
}

proc first_finger {design role prefix} {
    foreach device [amp::devices $design] {
        lassign $device name device_role type
        if {$device_role eq $role && [string match $prefix* $name]} {
            return [list n.xdut.[string tolower $name].n$type [string tolower $name]]
        }
    }
    error "no finger of $role named $prefix*"
}

test offset-hand-referral {a 1 mV VT shift of one finger moves the offset by the hand's gain over the fingers, within 5 %} -body {
    lassign [first_finger $amp_design load XM5] load_path load_name
    lassign [first_finger $amp_design pair XM1] pair_path pair_name
    set folder [file join [tcltest::temporaryDirectory] bench offset_shift]
    set shifts [vouch::spice::run $folder offset [offset_shift_deck [list $load_path $pair_path]] \
        [list shift_${load_name}_mv shift_${pair_name}_mv]]
    set gains [dict get [hand::offset $amp_design $offset_figures] gains]
    set result {}
    foreach {role name} [list load $load_name pair $pair_name] {
        set fingers [dict get $amp_design roles $role fingers]
        set hand [expr {[dict get $gains $role] / $fingers}]
        set change [expr {[dict get $shifts shift_${name}_mv] - [dict get $shifts vos_mv]}]
        lappend result [near [expr {abs($change)}] $hand 0.05]
    }
    set result
} -result {1 1}

# The kit's AVT of each type from its mismatch library, in mV·µm
proc kit_avt {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    set text [read_file $path "the kit's mismatch library"]
    set found {}
    foreach type {nmos pmos} {
        if {![regexp -line "^\\.param\\s+sg13g2_hv_${type}_delvto_mm\\s*=\\s*(\\S+)" $text -> value]} {
            error "no sg13g2_hv_${type}_delvto_mm in $path"
        }
        dict set found sg13_hv_$type [expr {$value * 1e3}]
    }
    return $found
}

proc same_avt {avt} {
    set kit [kit_avt]
    lmap type {sg13_hv_nmos sg13_hv_pmos} {
        expr {abs([dict get $avt $type] - [dict get $kit $type]) < 1e-9}
    }
}

proc copy_avt {name patch} {
    set copy [hand_copy [file join [tcltest::temporaryDirectory] $name] $patch offset [list $::probe_log]]
    dict create sg13_hv_nmos [dict get $copy hand_avt_sg13_hv_nmos_mv_um] \
        sg13_hv_pmos [dict get $copy hand_avt_sg13_hv_pmos_mv_um]
}

test offset-hand-avt-kit {the hand script's AVT of each type is the kit's, and so is a clean copy's} -body {
    list [same_avt $hand::avt] [same_avt [copy_avt hand_avt_clean {}]]
} -result {{1 1} {1 1}}

test offset-hand-planted-avt-kit {a copy with the NMOS and PMOS AVT swapped disagrees with the kit} -body {
    same_avt [copy_avt hand_avt_kit tests/faults/hand_offset_avt_swapped.patch]
} -result {0 0}

foreach name {gm_pair_us gm_load_us gds_load_ns} {
    test offset-hand-missing-$name "a missing $name fails the hand sigma" -body {
        hand::offset $amp_design [dict remove $offset_figures $name]
    } -returnCodes error -result "no value printed for $name"
}

test offset-hand-garbled {an unreadable op value fails the hand sigma} -body {
    hand::offset $amp_design [dict replace $offset_figures gm_load_us n/a]
} -returnCodes error -result {gm_load_us: 'n/a' is not a number of zero or more}

puts [format "noise.test at tt: vn_10k_nv %.4g against %.4g by hand; offset sigma of 40 samples %.4g mV against %.4g mV by hand" \
    [dict get $noise_figures vn_10k_nv] [dict get [hand::noise $probe_figures 1e4] vn_nv] \
    $offset_sigma_mv [dict get [hand::offset $amp_design $offset_figures] sigma_mv]]
