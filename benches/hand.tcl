#!/usr/bin/env tclsh
# Hand figures beside baseband_amp's noise and offset benches, from the noise probe's op values
# usage: tclsh benches/hand.tcl noise BENCH_LOG PROBE_LOG | offset PROBE_LOG [DESIGN] | shares PROBE_LOG

source [file join [file dirname [file dirname [file normalize [info script]]]] design amp.tcl]

namespace eval hand {
    # The kit's threshold mismatch, sg13g2_hv_nmos_delvto_mm and sg13g2_hv_pmos_delvto_mm, in mV·µm
    variable avt {sg13_hv_nmos 7.0 sg13_hv_pmos 4.5}

    # Groups of the noise probe's split: the design's device groups and the passives
    variable noise_groups [list {*}[dict keys $amp::groups] compensation]
    variable share_tolerance 1.0

    # The noise bench's points, as a figure's label and its frequency
    variable points {1k 1e3 10k 1e4 100k 1e5}
    variable usage "usage: tclsh benches/hand.tcl noise BENCH_LOG PROBE_LOG | offset PROBE_LOG \[DESIGN\] | shares PROBE_LOG"
}

proc hand::need {figures name} {
    if {![dict exists $figures $name]} {
        error "no value printed for $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || $value < 0} {
        error "$name: '$value' is not a number of zero or more"
    }
    return $value
}

proc hand::positive {figures name} {
    set value [need $figures $name]
    if {$value == 0} {
        error "$name: must be greater than zero"
    }
    return $value
}

# Each device group's drain-noise current at the frequency, referred to the input:
# the pair and the load directly through gm1, a cascode through the output conductance
# of the device below it, and the second stage through the first stage's gain gm1/(2π·f·C3)
# above the dominant pole. The tail and the bias branches reach both sides alike, and the
# passives are left out.
proc hand::noise {figures {frequency 1e4}} {
    set gm1 [expr {[positive $figures gm1_us] * 1e-6}]
    set gm9 [expr {[positive $figures gm9_us] * 1e-6}]
    set c3 [expr {[positive $figures c3_pf] * 1e-12}]
    foreach group {pair cascode_n load cascode_p} {
        set gm($group) [expr {[positive $figures gm_${group}_us] * 1e-6}]
        set gds($group) [expr {[positive $figures gds_${group}_ns] * 1e-9}]
    }
    set pi [expr {acos(-1)}]
    set gain [dict create \
        pair 1.0 \
        cascode_n [expr {$gds(pair) / $gm(cascode_n)}] \
        load 1.0 \
        cascode_p [expr {$gds(load) / $gm(cascode_p)}] \
        tail 0.0 \
        second_stage [expr {2 * $pi * $frequency * $c3 / $gm9}] \
        bias 0.0]

    set powers {}
    set total 0.0
    foreach group [dict keys $amp::groups] {
        if {![dict exists $gain $group]} {
            error "no noise referral for the device group $group"
        }
        set white [need $figures sid_${group}_fa2]
        set flicker [need $figures sfl_${group}_fa2]
        set density [expr {($white + $flicker / $frequency) * 1e-30}]
        set power [expr {$density * ([dict get $gain $group] / $gm1) ** 2}]
        dict set powers $group $power
        set total [expr {$total + $power}]
    }
    dict set powers compensation 0.0

    set shares {}
    dict for {group power} $powers {
        dict set shares $group [expr {100.0 * $power / $total}]
    }
    dict create vn_nv [expr {sqrt($total) * 1e9}] shares $shares
}

# Threshold mismatch of each matched pair of devices, referred to the input: the pair
# directly, the load through gm_load/gm1, and a cascode through the output conductance of
# the device below it. The tail and the bias are common to both sides, so they add none.
proc hand::offset {design figures} {
    variable avt
    set gm1 [expr {[positive $figures gm_pair_us] * 1e-6}]
    foreach group {pair load} {
        set gm($group) [expr {[positive $figures gm_${group}_us] * 1e-6}]
        set gds($group) [expr {[positive $figures gds_${group}_ns] * 1e-9}]
    }
    set gain [dict create \
        pair 1.0 \
        load [expr {$gm(load) / $gm1}] \
        cascode_n [expr {$gds(pair) / $gm1}] \
        cascode_p [expr {$gds(load) / $gm1}]]

    set terms {}
    set total 0.0
    dict for {role factor} $gain {
        set sizes [dict get $design roles $role]
        set type [dict get $sizes type]
        set area [expr {[dict get $sizes w] * [dict get $sizes l] * [dict get $sizes fingers]}]
        set sigma [expr {sqrt(2.0) * [dict get $avt $type] / sqrt($area) * $factor}]
        dict set terms $role $sigma
        set total [expr {$total + $sigma ** 2}]
    }
    dict create sigma_mv [expr {sqrt($total)}] terms $terms gains $gain
}

# The noise probe's shares by group from its log: every group once, as a number, summing to 100 %
proc hand::shares {text} {
    variable noise_groups
    variable share_tolerance
    set shares {}
    foreach line [split $text \n] {
        if {![string match noise_share_* $line]} {
            continue
        }
        if {![regexp {^noise_share_([a-z0-9_]+)_pct = (\S+)$} $line -> group value]
                || ![string is double -strict $value] || $value < 0} {
            error "unparsable share line '$line'"
        }
        if {$group ni $noise_groups} {
            error "share of an unknown group in '$line'"
        }
        if {[dict exists $shares $group]} {
            error "the share of $group is printed twice"
        }
        dict set shares $group $value
    }
    set sum 0.0
    foreach group $noise_groups {
        if {![dict exists $shares $group]} {
            error "no share printed for $group"
        }
        set sum [expr {$sum + [dict get $shares $group]}]
    }
    if {abs($sum - 100.0) > $share_tolerance} {
        error [format "the shares sum to %.2f %%, not 100 %%" $sum]
    }
    return $shares
}

proc hand::largest {shares} {
    set best {}
    dict for {group share} $shares {
        if {$best eq {} || $share > [dict get $shares $best]} {
            set best $group
        }
    }
    return $best
}

proc hand::log_figures {log {expect {}}} {
    vouch::spice::figures $log [vouch::spice::read_text $log] $expect
}

proc hand::main {arguments} {
    variable usage
    variable points
    set arguments [lassign $arguments command]
    switch -- $command {
        noise {
            if {[llength $arguments] != 2} {
                error $usage
            }
            lassign $arguments bench_log probe_log
            set bench [log_figures $bench_log [lmap {label frequency} $points {string cat vn_ $label _nv}]]
            set probe [log_figures $probe_log]
            foreach {label frequency} $points {
                set hand_nv [dict get [noise $probe $frequency] vn_nv]
                puts [format "hand_vn_%s_nv = %.4g" $label $hand_nv]
                puts [format "hand_over_bench_%s = %.4g" $label [expr {$hand_nv / [dict get $bench vn_${label}_nv]}]]
            }
            set hand [noise $probe 1e4]
            dict for {group share} [dict get $hand shares] {
                puts [format "hand_share_%s_pct = %.4g" $group $share]
            }
            puts "largest: [largest [dict get $hand shares]]"
        }
        offset {
            if {[llength $arguments] < 1 || [llength $arguments] > 2} {
                error $usage
            }
            lassign $arguments probe_log design
            if {$design eq {}} {
                set design [file join [file dirname [file dirname [file normalize [info script]]]] \
                    design baseband_amp.tcl]
            }
            set hand [offset [amp::load $design] [log_figures $probe_log]]
            puts [format "hand_offset_sigma_mv = %.4g" [dict get $hand sigma_mv]]
            dict for {role sigma} [dict get $hand terms] {
                puts [format "hand_offset_%s_mv = %.4g" $role $sigma]
            }
            variable avt
            dict for {type value} $avt {
                puts "hand_avt_${type}_mv_um = $value"
            }
        }
        shares {
            if {[llength $arguments] != 1} {
                error $usage
            }
            set shares [shares [vouch::spice::read_text [lindex $arguments 0]]]
            puts "largest: [largest $shares]"
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $argv} message]} {
        puts stderr "hand: $message"
        exit 1
    }
}
