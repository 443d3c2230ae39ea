# The amplifier's two-phase search over the template baseband_amp

namespace eval vouch::search {
    variable keys {template roles split budget ibias unit passives wiring crossings search compare}
    variable required {template roles split budget passives wiring}
    variable crossing_keys {process temp vdd}
    variable role_keys {ic length finger}
    variable passive_keys {cmim rhigh c1 c2}
    variable search_keys {quietest rounds c3_target c3_corner c3_bracket c3_steps r1_bracket r1_steps}
    variable defaults {
        ibias 100n unit 25n
        search {quietest 10 rounds 3 c3_target 400k c3_corner ss_hot_rcmax c3_bracket {0.5 2} c3_steps 8
            r1_bracket {0.5 2} r1_steps 8}
    }

    # The signed-off decks and the probe decks of named devices that every point runs at
    # every corner. The headroom condition is read from probe/headroom, which agrees with
    # the signed-off headroom deck within 1 mV at a quarter of its cost.
    variable benches {openloop noise supply probe/openloop probe/noise probe/headroom}
    variable headroom_benches {probe/headroom}
    variable loop_benches {openloop probe/openloop}

    # The keep conditions: figure, bench, least or most, limit. offset_mv is the hand sigma
    # of the pair and load at tt, pole_ratio the first-stage-output pole 1/(2 pi R1 CI) over
    # the first crossing, and crossing_ratio the first crossing over gm1/(2 pi C3).
    variable conditions {
        gain_db        openloop                   least 100
        gbw_khz        openloop                   least 360
        crossing_ratio {openloop, probe/openloop} most  1.5
        pm_deg         openloop                   least 60
        pole_ratio     {openloop, probe/openloop} least 2
        idd_ua         supply                     most  1.9
        margin_mv      probe/headroom             least 50
        offset_mv      probe/noise                most  1.4
    }
    # The conditions that phase 1 judges, with C3 and R1 from the hand rules
    variable phase1_conditions {gain_db idd_ua margin_mv offset_mv}

    # Figures that each deck always prints. openloop adds gbw_khz and pm_deg where it
    # finds a crossing and gain_bw_khz where it finds the -3 dB point. expected adds the
    # probe decks' figures by group and by role.
    variable expect {
        openloop {gain_db stage1_gain_db crossings}
        noise {vn_1k_nv vn_10k_nv vn_100k_nv}
        supply {idd_ua}
        probe/openloop {r1_kohm ci_ff cx_ff gm_load_us gm1_us gm9_us c3_pf hand_gbw_khz}
        probe/noise {gm1_us gm9_us c3_pf}
        probe/headroom {margin_mv}
    }
    variable share_groups {pair cascode_n load cascode_p tail second_stage bias compensation}

    # The role table of probe/noise, one finger a role: each quantity as the deck names it,
    # and its heading in the report
    variable op_quantities {
        id_na {ID (nA)} vgs_v {VGS (V)} vds_v {VDS (V)} vsb_v {VSB (V)} vth_v {VTH (V)}
        vdsat_v {VDSAT (V)} gm_us {gm (µS)} gds_ns {gds (nS)} gmb_us {gmb (µS)}
        margin_mv {VDS − VDSAT (mV)}
    }
    variable golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
}

# Every figure that BENCH must print; a figure missing from a log fails the run
proc vouch::search::expected {bench} {
    variable expect
    variable share_groups
    variable op_quantities
    if {![dict exists $expect $bench]} {
        error "the search runs no bench $bench"
    }
    set names [dict get $expect $bench]
    if {$bench ni {probe/noise probe/headroom}} {
        return $names
    }
    vouch::templates::baseband_amp::generator
    set groups [dict keys $amp::groups]
    if {$bench eq "probe/headroom"} {
        return [list {*}$names {*}[lmap group $groups {set group margin_${group}_mv}]]
    }
    foreach group $groups {
        lappend names sid_${group}_fa2 sfl_${group}_fa2 gm_${group}_us gds_${group}_ns
    }
    foreach role [amp::roles] {
        foreach quantity [dict keys $op_quantities] {
            lappend names op_${role}_$quantity
        }
    }
    foreach group $share_groups {
        lappend names noise_share_${group}_pct
    }
    return $names
}

proc vouch::search::load {path {limits {}}} {
    if {[catch {check [vouch::sweep::read_text $path] $limits} sweep]} {
        error "$path: $sweep"
    }
    dict set sweep name [file rootname [file tail $path]]
    dict set sweep file $path
    return $sweep
}

proc vouch::search::check {text limits} {
    variable keys
    variable required
    variable role_keys
    variable passive_keys
    variable search_keys
    variable defaults
    vouch::check_dict $text $keys $required "the sweep"
    if {[dict get $text template] ne "baseband_amp"} {
        error "the amplifier search takes the template baseband_amp, not '[dict get $text template]'"
    }
    set template [vouch::sweep::template baseband_amp]
    set sweep [dict create template baseband_amp]

    set roles [dict get $text roles]
    set wanted [set ${template}::roles]
    if {[catch {dict size $roles}]} {
        error "roles must be a dict of role names"
    }
    if {[lsort [dict keys $roles]] ne [lsort [dict keys $wanted]]} {
        error "roles are [join [dict keys $roles] {, }], the template has [join [dict keys $wanted] {, }]"
    }
    dict for {role type} $wanted {
        set spec [dict get $roles $role]
        vouch::check_dict $spec $role_keys $role_keys "role $role"
        set length [vouch::units::number [dict get $spec length] "role $role length"]
        if {[lsearch -exact -real [vouch::kit::lengths $type] $length] < 0} {
            error "role $role length $length um is not a listed length of $type"
        }
        dict set sweep roles $role [dict create \
            ic [vouch::sweep::range [dict get $spec ic] "role $role ic"] length $length \
            finger [vouch::units::positive [dict get $spec finger] "role $role finger"]]
    }

    set splits [dict get $text split]
    if {![llength $splits]} {
        error "split must list the pair's current a side"
    }
    dict set sweep split [lmap value $splits {vouch::units::positive $value split}]
    set budgets [dict get $text budget]
    if {![llength $budgets]} {
        error "budget must list the design's current from VDD"
    }
    dict set sweep budget [lmap value $budgets {vouch::units::positive $value budget}]
    foreach key {ibias unit} {
        set value [expr {[dict exists $text $key] ? [dict get $text $key] : [dict get $defaults $key]}]
        dict set sweep $key [vouch::units::positive $value $key]
    }

    set passives [dict get $text passives]
    vouch::check_dict $passives $passive_keys $passive_keys passives
    foreach key {cmim rhigh} {
        set sizes [dict get $passives $key]
        vouch::check_dict $sizes {w l} {w l} "passives $key"
        foreach size {w l} {
            vouch::units::positive [dict get $sizes $size] "passives $key $size"
        }
    }
    foreach key {c1 c2} {
        set units [dict get $passives $key]
        if {![string is integer -strict $units] || $units < 1} {
            error "passives $key must be a whole number of cmim units, not '$units'"
        }
    }
    dict set sweep passives $passives

    set wiring [dict get $text wiring]
    if {[catch {dict size $wiring}]} {
        error "wiring must be a dict of nets and capacitances"
    }
    dict for {net value} $wiring {
        vouch::units::positive $value "wiring on $net"
    }
    dict set sweep wiring $wiring
    dict set sweep crossings [crossing_corners [expr {[dict exists $text crossings] ? [dict get $text crossings] : {}}]]

    set search [dict get $defaults search]
    if {[dict exists $text search]} {
        set given [dict get $text search]
        vouch::check_dict $given $search_keys {} search
        set search [dict merge $search $given]
    }
    foreach key {quietest rounds c3_steps r1_steps} {
        set value [dict get $search $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "search $key must be a whole number of at least 1, not '$value'"
        }
    }
    foreach key {c3_steps r1_steps} {
        if {[dict get $search $key] < 3} {
            error "search $key must be at least 3: two ends and one step"
        }
    }
    dict set search c3_target [vouch::units::positive [dict get $search c3_target] "search c3_target"]
    foreach key {c3_bracket r1_bracket} {
        set bracket [dict get $search $key]
        if {[llength $bracket] != 2} {
            error "search $key must be {low high}, factors of the hand value"
        }
        lassign [lmap value $bracket {vouch::units::positive $value "search $key"}] low high
        if {$low >= 1 || $high <= 1} {
            error "search $key must hold the hand value: a factor under 1 and one over 1"
        }
        dict set search $key [list $low $high]
    }
    set corners [vouch::corners::read $limits]
    dict set search c3_corner [lindex [vouch::corners::pick $corners [list [dict get $search c3_corner]]] 0]
    dict set sweep search $search
    dict set sweep corners $corners

    dict set sweep compare {}
    if {[dict exists $text compare]} {
        set compare [dict get $text compare]
        set path [expr {[file pathtype $compare] eq "relative" ? [file join $vouch::root $compare] : $compare}]
        vouch::templates::baseband_amp::generator
        amp::load $path
        dict set sweep compare $compare
    }
    return $sweep
}

# The crossings at which the headroom bench also runs: every combination of the listed
# processes, temperatures and supplies, named as ff_125c_3v0 or ss_m40c_3v6
proc vouch::search::crossing_corners {text} {
    variable crossing_keys
    if {$text eq {}} {
        return {}
    }
    vouch::check_dict $text $crossing_keys $crossing_keys crossings
    set corners {}
    foreach process [dict get $text process] {
        foreach temp [dict get $text temp] {
            foreach vdd [dict get $text vdd] {
                if {![vouch::units::is_number $vdd] || $vdd <= 0} {
                    error "crossings: the supply '$vdd' is not a number above 0"
                }
                set degrees [expr {$temp < 0 ? "m[string range $temp 1 end]" : $temp}]
                set name ${process}_${degrees}c_[string map {. v} [format %.1f $vdd]]
                lappend corners [vouch::corners::finish crossings \
                    [dict create name $name process $process temp $temp vdd $vdd]]
            }
        }
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "crossings repeat: [join $names {, }]"
    }
    return $corners
}

# Every point in grid order: the budget outermost, then the split, then each role's IC in
# the template's order
proc vouch::search::points {sweep} {
    set points {}
    foreach budget [dict get $sweep budget] {
        foreach split [dict get $sweep split] {
            foreach combination [vouch::sweep::combinations [dict get $sweep roles]] {
                lappend points [dict create index [llength $points] budget $budget split $split ic $combination]
            }
        }
    }
    return $points
}

# The design of a point with C3 and R1 in units (hand rules where they are {}), and the
# sizing of its roles: {design sizing c3 r1}
proc vouch::search::design {sweep point table {c3 {}} {r1 {}}} {
    set template [vouch::sweep::template baseband_amp]
    set specs {}
    dict for {role spec} [dict get $sweep roles] {
        dict set specs $role [dict create ic [dict get $point ic $role] length [dict get $spec length] \
            finger [dict get $spec finger]]
    }
    set passives [dict get $sweep passives]
    set settings [dict create split [dict get $point split] budget [dict get $point budget] \
        ibias [dict get $sweep ibias] unit [dict get $sweep unit] \
        cmim [dict get $passives cmim] rhigh [dict get $passives rhigh] \
        c1 [dict get $passives c1] c2 [dict get $passives c2] c3 1 r1 1 wiring [dict get $sweep wiring]]
    lassign [${template}::design $specs $settings $table] design sizing

    set tt [corner $sweep tt]
    set m9 [vouch::units::number [dict get $design roles m9 id] "M9 current"]
    if {$c3 eq {}} {
        set search [dict get $sweep search]
        set c3 [${template}::hand_c3 $sizing [dict get $point split] [dict get $passives cmim] \
            [dict get $search c3_corner] [dict get $search c3_target] [vouch::size::table $table]]
    }
    if {$r1 eq {}} {
        set r1 [${template}::hand_r1 $sizing [dict get $point split] $m9 [dict get $passives rhigh] \
            $tt [vouch::size::table $table]]
    }
    dict set design c3 $c3
    dict set design r1 $r1
    list $design $sizing $c3 $r1
}

proc vouch::search::corner {sweep name} {
    foreach corner [dict get $sweep corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name among the locked corners"
}

# The runs of a design: each bench at each corner, keyed {bench corner}
proc vouch::search::jobs {design benches corners stamp} {
    set template [vouch::sweep::template baseband_amp]
    lassign [${template}::views $design $stamp] cell devices
    set jobs {}
    foreach corner $corners {
        foreach bench $benches {
            dict set jobs [list $bench [dict get $corner name]] \
                [list [vouch::bench::run_name $bench] [vouch::bench::deck $bench $corner $cell $devices]]
        }
    }
    return $jobs
}

# Reads the outcomes of the runs into figures by corner and bench. The first run that
# failed, printed an unreadable line or left out a figure fails the whole point, with its
# corner named.
proc vouch::search::collect {outcomes} {
    set figures {}
    foreach key [lsort [dict keys $outcomes]] {
        lassign $key bench corner
        lassign [dict get $outcomes $key] code text
        if {$code} {
            error "[vouch::sweep::classify $text] at $corner ($bench): $text"
        }
        if {[catch {vouch::spice::figures $bench $text [expected $bench]} found]} {
            error "[vouch::sweep::classify $found] at $corner ($bench): $found"
        }
        dict set figures $corner $bench $found
    }
    return $figures
}

# The keep figures of one corner from its benches' figures: the gain, crossing and phase
# margin from openloop, the compensation figures from probe/openloop, the hand offset, the
# noise split and the role table from probe/noise, and the headroom from probe/headroom
proc vouch::search::corner_figures {benches design} {
    set template [vouch::sweep::template baseband_amp]
    set result {}
    if {[dict exists $benches openloop]} {
        set open [dict get $benches openloop]
        foreach key {gain_db stage1_gain_db crossings} {
            dict set result $key [dict get $open $key]
        }
        if {[dict get $open crossings] >= 1} {
            foreach key {gbw_khz pm_deg} {
                if {![dict exists $open $key]} {
                    error "openloop counts a crossing and prints no $key"
                }
                dict set result $key [dict get $open $key]
            }
        }
        # openloop prints gain_bw_khz as 10^(gain_db/20) f3 / 1e3, so f3 follows exactly
        if {[dict exists $open gain_bw_khz]} {
            dict set result gain_bw_khz [dict get $open gain_bw_khz]
            dict set result bandwidth_hz [expr {[dict get $open gain_bw_khz] * 1e3 / 10 ** ([dict get $open gain_db] / 20.0)}]
        }
    }
    if {[dict exists $benches probe/openloop]} {
        set probe [dict get $benches probe/openloop]
        foreach key {gm1_us gm9_us c3_pf hand_gbw_khz r1_kohm ci_ff cx_ff gm_load_us} {
            dict set result $key [dict get $probe $key]
        }
        if {[dict exists $result gbw_khz]} {
            set gbw [expr {[dict get $result gbw_khz] * 1e3}]
            dict set result crossing_ratio [expr {[dict get $result gbw_khz] / [dict get $probe hand_gbw_khz]}]
            set pole [expr {1.0 / (2 * acos(-1) * [dict get $probe r1_kohm] * 1e3 * [dict get $probe ci_ff] * 1e-15)}]
            dict set result pole_ratio [expr {$pole / $gbw}]
        }
    }
    if {[dict exists $benches noise]} {
        foreach key {vn_1k_nv vn_10k_nv vn_100k_nv} {
            dict set result $key [dict get $benches noise $key]
        }
    }
    if {[dict exists $benches probe/noise]} {
        set probe [dict get $benches probe/noise]
        dict for {key value} $probe {
            if {[string match noise_share_*_pct $key] || [string match op_* $key]} {
                dict set result $key $value
            }
        }
        dict set result offset_mv [${template}::hand_offset $design $probe]
    }
    if {[dict exists $benches supply]} {
        dict set result idd_ua [dict get $benches supply idd_ua]
        if {[dict exists $result gbw_khz]} {
            dict set result gbw_per_id_khz_ua [expr {[dict get $result gbw_khz] / [dict get $result idd_ua]}]
        }
    }
    if {[dict exists $benches probe/headroom]} {
        dict set result margin_mv [dict get $benches probe/headroom margin_mv]
    }
    return $result
}

# Each judged figure of a record under the named conditions, as {figure corner value
# limit sense}; the hand offset is a tt figure, and a figure that a corner lacks has the
# value none
proc vouch::search::judged {record names} {
    variable conditions
    set found {}
    foreach {figure bench sense limit} $conditions {
        if {$figure ni $names} {
            continue
        }
        set corners [dict get $record corners]
        if {$figure eq "margin_mv" && [dict exists $record crossings]} {
            set corners [dict merge $corners [dict get $record crossings]]
        }
        dict for {corner values} $corners {
            if {$figure eq "offset_mv" && $corner ne "tt"} {
                continue
            }
            set value [expr {[dict exists $values $figure] ? [dict get $values $figure] : "none"}]
            lappend found [list $figure $corner $value $limit $sense]
        }
    }
    return $found
}

proc vouch::search::misses {record names} {
    lmap item [judged $record $names] {
        lassign $item figure corner value limit sense
        if {$value ne "none" && (($sense eq "least" && $value >= $limit) || ($sense eq "most" && $value <= $limit))} {
            continue
        }
        set item
    }
}

# The figure with the least margin over its limit, relative to the limit: {figure corner value limit sense share}
proc vouch::search::limiting {record names} {
    set best {}
    foreach item [judged $record $names] {
        lassign $item figure corner value limit sense
        if {$value eq "none"} {
            continue
        }
        set share [expr {$sense eq "least" ? ($value - $limit) / double($limit) : ($limit - $value) / double($limit)}]
        if {$best eq {} || $share < [lindex $best end]} {
            set best [list {*}$item $share]
        }
    }
    return $best
}

proc vouch::search::format_miss {miss} {
    lassign $miss figure corner value limit sense
    set word [expr {$sense eq "least" ? "at least" : "at most"}]
    if {$value eq "none"} {
        return "$figure at $corner: none printed ($word $limit)"
    }
    format "%s at %s: %.4g (%s %g)" $figure $corner $value $word $limit
}

# The worst-corner noise at 10 kHz and its corner
proc vouch::search::worst_noise {record} {
    set worst {}
    dict for {corner values} [dict get $record corners] {
        if {![dict exists $values vn_10k_nv]} {
            continue
        }
        set value [dict get $values vn_10k_nv]
        if {$worst eq {} || $value > [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    if {$worst eq {}} {
        error "point [dict get $record index] has no noise figure"
    }
    return $worst
}

# C3, C1 and C2 in cmim units, the record's total capacitance in units
proc vouch::search::capacitance {record} {
    set design [dict get $record design]
    expr {[dict get $design c3] + [dict get $design c1] + [dict get $design c2]}
}

# Kept records, quietest worst corner first; equal noise goes to the smaller total
# capacitance, then to the grid order
proc vouch::search::rank {records} {
    set keyed [lmap record $records {
        list [lindex [worst_noise $record] 0] [capacitance $record] [dict get $record index] $record
    }]
    set sorted [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $keyed]]]
    lmap item $sorted {lindex $item 3}
}

# Bisection on whole units for the largest X in LOW..HIGH whose value, which falls as X
# grows, stays at TARGET or above. EVALUATE X returns the value; STEPS counts evaluations,
# the two ends included. Returns {x value steps}.
proc vouch::search::bisect {evaluate low high target steps} {
    if {$low >= $high} {
        error "bisection bracket $low to $high is empty"
    }
    set at_low [{*}$evaluate $low]
    set at_high [{*}$evaluate $high]
    set used 2
    if {$at_low < $target} {
        error [format "no value in %d to %d reaches %g: %.4g at %d, the end that gives the most" \
            $low $high $target $at_low $low]
    }
    if {$at_high >= $target} {
        error [format "every value in %d to %d stays at %g or above (%.4g at %d), so the bracket holds no point that sets it" \
            $low $high $target $at_high $high]
    }
    while {$high - $low > 1 && $used < $steps} {
        set middle [expr {($low + $high) / 2}]
        set value [{*}$evaluate $middle]
        incr used
        if {$value >= $target} {
            set low $middle
            set at_low $value
        } else {
            set high $middle
        }
    }
    list $low $at_low $used
}

# Golden-section search on whole units for the X in LOW..HIGH with the greatest value.
# EVALUATE X returns {valid value reason}; an invalid X ranks below every valid one, and
# where both inner points are invalid the search keeps the lower part, because the
# invalid end of the amplifier's R1 is the lead-zero plateau at large R1. STEPS counts
# distinct evaluations. Returns {x value steps}; with no valid X it fails.
proc vouch::search::golden {evaluate low high steps} {
    variable golden
    if {$low >= $high} {
        error "golden-section bracket $low to $high is empty"
    }
    set seen {}
    set a $low
    set b $high
    while {$b - $a > 2 && [dict size $seen] < $steps} {
        set span [expr {$b - $a}]
        set c [expr {$b - int(round($golden * $span))}]
        set d [expr {$a + int(round($golden * $span))}]
        if {$c >= $d} {
            set d [expr {$c + 1}]
        }
        foreach x [list $c $d] {
            if {![dict exists $seen $x] && [dict size $seen] < $steps} {
                dict set seen $x [{*}$evaluate $x]
            }
        }
        if {![dict exists $seen $c] || ![dict exists $seen $d]} {
            break
        }
        if {[better [dict get $seen $c] [dict get $seen $d]] >= 0} {
            set b $d
        } else {
            set a $c
        }
    }
    for {set x $a} {$b - $a <= 2 && $x <= $b && [dict size $seen] < $steps} {incr x} {
        if {![dict exists $seen $x]} {
            dict set seen $x [{*}$evaluate $x]
        }
    }
    set best {}
    foreach x [lsort -integer [dict keys $seen]] {
        set outcome [dict get $seen $x]
        if {![lindex $outcome 0]} {
            continue
        }
        if {$best eq {} || [lindex $outcome 1] > [lindex $best 1]} {
            set best [list $x [lindex $outcome 1]]
        }
    }
    if {$best eq {}} {
        set reasons [lsort -unique [lmap x [dict keys $seen] {lindex [dict get $seen $x] 2}]]
        error "no value in $low to $high is valid after [dict size $seen] steps: [join $reasons {; }]"
    }
    list {*}$best [dict size $seen]
}

# 1 where outcome A ranks above B, 0 where they tie, -1 below
proc vouch::search::better {a b} {
    lassign $a valid_a value_a
    lassign $b valid_b value_b
    if {$valid_a != $valid_b} {
        return [expr {$valid_a ? 1 : -1}]
    }
    if {!$valid_a || $value_a == $value_b} {
        return 0
    }
    expr {$value_a > $value_b ? 1 : -1}
}

# The state of a search: each point's outcome by index, the phase-2 steps, the coroutines
# still running, and the compared design's record
namespace eval vouch::search {
    variable state {}
    variable active 0
    variable serial 0
    variable tally {}
}

# Runs BODY (a command) as a coroutine; an error is stored as the point's failure
proc vouch::search::spawn {index phase command} {
    variable active
    variable serial
    incr active
    incr serial
    coroutine ::vouch::search::task$serial ::vouch::search::guarded $index $phase $command
}

proc vouch::search::guarded {index phase command} {
    variable state
    variable active
    if {[catch {{*}$command} message]} {
        dict set state outcomes $phase $index [list failed [reason $message] $message]
    }
    progress $phase
    incr active -1
}

# A line on stderr at every tenth of a phase's points and at its end
proc vouch::search::progress {phase} {
    variable state
    variable tally
    if {$phase eq "compare"} {
        return
    }
    dict incr tally $phase
    set done [dict get $tally $phase]
    set total [dict get $state total $phase]
    set step [expr {max(1, $total / 10)}]
    if {$done % $step == 0 || $done == $total} {
        puts stderr "size [dict get $state name]: phase $phase: $done of $total points"
    }
}

proc vouch::search::reason {message} {
    foreach {pattern reason} {
        {^C3 search:} {c3 search} {^R1 search:} {r1 search} {off the mirror grid} {off the mirror grid}
        {under one pattern} {out of pattern} {under one finger} {out of model range}
    } {
        if {[regexp $pattern $message]} {
            return $reason
        }
    }
    vouch::sweep::classify $message
}

proc vouch::search::wait {} {
    variable active
    while {$active > 0} {
        vwait vouch::search::active
    }
}

proc vouch::search::stamp {sweep point} {
    return "generated by bin/vouch sweep [dict get $sweep file], point [dict get $point index]"
}

# Runs BENCHES at CORNERS on a design and returns {corner {figure value ...}}
proc vouch::search::measure {sweep design stamp benches corners} {
    set figures [collect [vouch::pool::run [jobs $design $benches $corners $stamp]]]
    set result {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set result $name [corner_figures [dict get $figures $name] $design]
    }
    return $result
}

proc vouch::search::record {point design sizing corners phase {crossings {}}} {
    dict create index [dict get $point index] point $point design $design sizing $sizing \
        phase $phase corners $corners crossings $crossings
}

# The headroom probe at the sweep's crossings
proc vouch::search::crossings {sweep design stamp} {
    variable headroom_benches
    if {![llength [dict get $sweep crossings]]} {
        return {}
    }
    measure $sweep $design $stamp $headroom_benches [dict get $sweep crossings]
}

proc vouch::search::phase1 {sweep point table} {
    variable state
    variable benches
    variable phase1_conditions
    lassign [design $sweep $point $table] design sizing
    set corners [measure $sweep $design [stamp $sweep $point] $benches [dict get $sweep corners]]
    set record [record $point $design $sizing $corners 1 [crossings $sweep $design [stamp $sweep $point]]]
    set missed [misses $record $phase1_conditions]
    dict set state outcomes 1 [dict get $point index] \
        [list [expr {[llength $missed] ? "dropped" : "ok"}] $record $missed]
}

proc vouch::search::step {index search x figures} {
    variable state
    set steps [expr {[dict exists $state steps $index] ? [dict get $state steps $index] : {}}]
    dict set state steps $index [lappend steps [list $search $x $figures]]
}

proc vouch::search::c3_value {sweep point table r1 index units} {
    variable loop_benches
    set search [dict get $sweep search]
    set corner [dict get $search c3_corner]
    lassign [design $sweep $point $table $units $r1] design
    set figures [dict get [measure $sweep $design [stamp $sweep $point] $loop_benches [list $corner]] \
        [dict get $corner name]]
    step $index c3 $units $figures
    if {![dict exists $figures gbw_khz]} {
        error "no 0 dB crossing at [dict get $corner name] with C3 of $units units"
    }
    expr {[dict get $figures gbw_khz] * 1e3}
}

proc vouch::search::r1_value {sweep point table c3 index segments} {
    variable loop_benches
    lassign [design $sweep $point $table $c3 $segments] design
    set corners [measure $sweep $design [stamp $sweep $point] $loop_benches [dict get $sweep corners]]
    set record [dict create corners $corners]
    set missed [misses $record {crossing_ratio pole_ratio}]
    set least {}
    dict for {corner values} $corners {
        if {![dict exists $values pm_deg]} {
            lappend missed [list pm_deg $corner none 0 least]
            continue
        }
        if {$least eq {} || [dict get $values pm_deg] < $least} {
            set least [dict get $values pm_deg]
        }
    }
    step $index r1 $segments $corners
    if {[llength $missed]} {
        return [list 0 {} [format_miss [lindex $missed 0]]]
    }
    list 1 $least {}
}

proc vouch::search::phase2 {sweep first table} {
    variable state
    variable benches
    variable conditions
    set point [dict get $first point]
    set index [dict get $point index]
    set search [dict get $sweep search]
    set hand_c3 [dict get $first design c3]
    set hand_r1 [dict get $first design r1]

    lassign [dict get $search c3_bracket] low high
    set c3_low [expr {max(1, int(floor($hand_c3 * $low)))}]
    set c3_high [expr {max($c3_low + 1, int(ceil($hand_c3 * $high)))}]
    if {[catch {bisect [list vouch::search::c3_value $sweep $point $table $hand_r1 $index] \
            $c3_low $c3_high [dict get $search c3_target] [dict get $search c3_steps]} found]} {
        error "C3 search: $found"
    }
    set c3 [lindex $found 0]

    lassign [dict get $search r1_bracket] low high
    set r1_low [expr {max(1, int(floor($hand_r1 * $low)))}]
    set r1_high [expr {max($r1_low + 1, int(ceil($hand_r1 * $high)))}]
    if {[catch {golden [list vouch::search::r1_value $sweep $point $table $c3 $index] \
            $r1_low $r1_high [dict get $search r1_steps]} found]} {
        error "R1 search: $found"
    }
    set r1 [lindex $found 0]

    lassign [design $sweep $point $table $c3 $r1] design sizing
    set corners [measure $sweep $design [stamp $sweep $point] $benches [dict get $sweep corners]]
    set record [record $point $design $sizing $corners 2 [crossings $sweep $design [stamp $sweep $point]]]
    dict set record hand [list c3 $hand_c3 r1 $hand_r1 c3_bracket [list $c3_low $c3_high] \
        r1_bracket [list $r1_low $r1_high]]
    set missed [misses $record [dict keys $conditions]]
    dict set state outcomes 2 $index [list [expr {[llength $missed] ? "dropped" : "ok"}] $record $missed]
}

proc vouch::search::compared {sweep path} {
    variable state
    variable benches
    set full [expr {[file pathtype $path] eq "relative" ? [file join $vouch::root $path] : $path}]
    vouch::templates::baseband_amp::generator
    set design [amp::load $full]
    if {![dict exists $design wiring]} {
        dict set design wiring [dict get $sweep wiring]
    }
    set stamp "the compared design $path"
    set corners [measure $sweep $design $stamp $benches [dict get $sweep corners]]
    dict set state compare [dict create index compare design $design corners $corners path $path \
        crossings [crossings $sweep $design $stamp]]
}

# The whole search; returns the state: outcomes by phase and index, steps, compare
proc vouch::search::run {sweep folder workers {table {}}} {
    variable state
    variable tally
    set state [dict create outcomes {1 {} 2 {}} steps {} compare {} name [dict get $sweep name] table $table]
    set tally {}
    vouch::pool::setup $folder $workers
    set points [points $sweep]
    dict set state points $points
    dict set state total 1 [llength $points]

    foreach point $points {
        spawn [dict get $point index] 1 [list vouch::search::phase1 $sweep $point $table]
    }
    if {[dict get $sweep compare] ne {}} {
        spawn compare compare [list vouch::search::compared $sweep [dict get $sweep compare]]
    }
    wait
    if {[dict exists $state outcomes compare]} {
        error "the compared design failed: [lindex [dict get $state outcomes compare compare] 2]"
    }

    set passed {}
    foreach point $points {
        lassign [dict get $state outcomes 1 [dict get $point index]] status record
        if {$status eq "ok"} {
            lappend passed $record
        }
    }
    # Phase 2 in rounds down the phase-1 ranking, until a round keeps a point
    set queue [rank $passed]
    set size [dict get $sweep search quietest]
    dict set state searched {}
    dict set state rounds 0
    set kept {}
    while {![llength $kept] && [llength $queue] && [dict get $state rounds] < [dict get $sweep search rounds]} {
        set batch [lrange $queue 0 [expr {$size - 1}]]
        set queue [lrange $queue $size end]
        dict incr state rounds
        dict set state total 2 [expr {[llength [dict get $state searched]] + [llength $batch]}]
        foreach record $batch {
            dict lappend state searched [dict get $record index]
            spawn [dict get $record index] 2 [list vouch::search::phase2 $sweep $record $table]
        }
        wait
        foreach record $batch {
            lassign [dict get $state outcomes 2 [dict get $record index]] status found
            if {$status eq "ok"} {
                lappend kept $found
            }
        }
    }
    dict set state ranked [rank $kept]
    return $state
}

# Output files

proc vouch::search::value {values key {form %.4g}} {
    if {![dict exists $values $key]} {
        return -
    }
    format $form [dict get $values $key]
}

# A current as the design source writes it: 300n, or 1.75u from 1 uA up
proc vouch::search::nano {current} {
    if {$current >= 1e-6} {
        return [format %gu [format %.4g [expr {$current * 1e6}]]]
    }
    format %gn [format %.4g [expr {$current * 1e9}]]
}

proc vouch::search::point_fields {sweep point} {
    set fields [list [dict get $point index] [nano [dict get $point budget]] [nano [dict get $point split]]]
    foreach role [dict keys [dict get $sweep roles]] {
        lappend fields [format %.3g [dict get $point ic $role]]
    }
    return $fields
}

proc vouch::search::point_columns {sweep} {
    set columns {point budget split}
    foreach role [dict keys [dict get $sweep roles]] {
        lappend columns ic_$role
    }
    return $columns
}

namespace eval vouch::search {
    variable result_figures {
        gain_db stage1_gain_db bandwidth_hz gbw_khz gbw_per_id_khz_ua pm_deg crossings crossing_ratio
        pole_ratio hand_gbw_khz c3_pf r1_kohm gm1_us gm9_us ci_ff cx_ff gm_load_us vn_1k_nv vn_10k_nv
        vn_100k_nv idd_ua margin_mv offset_mv
    }
}

proc vouch::search::result_lines {sweep state} {
    variable result_figures
    variable share_groups
    variable op_quantities
    set read_roles $vouch::templates::baseband_amp::read_roles
    set roles [dict keys [dict get $sweep roles]]
    set columns [list {*}[point_columns $sweep] phase corner m9 c3 r1]
    foreach role $roles {
        lappend columns w_$role l_$role fingers_$role ic_rounded_$role
    }
    lappend columns {*}$result_figures {*}[lmap group $share_groups {set group share_$group}]
    foreach role $roles {
        foreach quantity [dict keys $op_quantities] {
            lappend columns ${quantity}_$role
        }
    }
    set lines [list [join $columns \t]]
    foreach phase {1 2} {
        foreach point [dict get $state points] {
            set index [dict get $point index]
            if {![dict exists $state outcomes $phase $index]} {
                continue
            }
            lassign [dict get $state outcomes $phase $index] status record
            if {$status eq "failed"} {
                continue
            }
            set design [dict get $record design]
            dict for {corner values} [dict merge [dict get $record corners] [dict get $record crossings]] {
                set fields [point_fields $sweep $point]
                lappend fields $phase $corner [nano [vouch::units::number [dict get $design roles m9 id] "M9 current"]] [dict get $design c3] [dict get $design r1]
                dict for {role sized} [dict get $record sizing] {
                    lappend fields [format %.4g [dict get $sized finger]] [format %.4g [dict get $sized l]] \
                        [dict get $sized fingers] [format %.4g [dict get $sized ic]]
                }
                foreach figure $result_figures {
                    if {$figure eq "offset_mv" && $corner ne "tt"} {
                        lappend fields -
                    } else {
                        lappend fields [value $values $figure]
                    }
                }
                foreach group $share_groups {
                    lappend fields [value $values noise_share_${group}_pct]
                }
                foreach role $roles {
                    set read [dict get $read_roles $role]
                    foreach quantity [dict keys $op_quantities] {
                        lappend fields [value $values op_${read}_$quantity]
                    }
                }
                lappend lines [join $fields \t]
            }
        }
    }
    return $lines
}

proc vouch::search::failed_lines {sweep state} {
    set lines {}
    foreach phase {1 2} {
        foreach point [dict get $state points] {
            set index [dict get $point index]
            if {![dict exists $state outcomes $phase $index]} {
                continue
            }
            lassign [dict get $state outcomes $phase $index] status detail missed
            set head "point $index budget [nano [dict get $point budget]] split [nano [dict get $point split]]"
            dict for {role ic} [dict get $point ic] {
                append head " ic_$role [format %.3g $ic]"
            }
            switch $status {
                failed {
                    set text [string map {\n { }} $missed]
                    lappend lines "$head: phase $phase: failed: $detail: $text"
                }
                dropped {
                    lappend lines "$head: phase $phase: dropped: [join [lmap miss $missed {format_miss $miss}] {; }]"
                }
            }
        }
    }
    return $lines
}

proc vouch::search::step_lines {state} {
    set lines {}
    foreach index [dict get $state searched] {
        if {![dict exists $state steps $index]} {
            continue
        }
        set number [dict create c3 0 r1 0]
        foreach step [dict get $state steps $index] {
            lassign $step search x figures
            dict incr number $search
            set number_here [dict get $number $search]
            if {$search eq "c3"} {
                lappend lines [format "point %d c3 step %d: %d units, crossing %s kHz, ratio %s" $index $number_here $x \
                    [value $figures gbw_khz] [value $figures crossing_ratio]]
            } else {
                set parts {}
                dict for {corner values} $figures {
                    lappend parts "$corner [value $values pm_deg %.1f] deg [value $values gbw_khz %.0f] kHz ratio [value $values crossing_ratio %.2f]"
                }
                lappend lines [format "point %d r1 step %d: %d segments: %s" $index $number_here $x [join $parts {, }]]
            }
        }
    }
    return $lines
}

proc vouch::search::ranked_lines {sweep state} {
    variable conditions
    set lines [list "# [dict get $sweep name]: kept points, the quietest worst-corner noise at 10 kHz first (equal noise: the smaller total capacitance)"]
    lappend lines [join [list rank {*}[point_columns $sweep] m9 c3 r1 cap_units vn_10k_worst_nv worst_corner vn_10k_tt_nv limiting] \t]
    set place 0
    foreach record [dict get $state ranked] {
        incr place
        lassign [worst_noise $record] worst corner
        set design [dict get $record design]
        lappend lines [join [list $place {*}[point_fields $sweep [dict get $record point]] \
            [nano [vouch::units::number [dict get $design roles m9 id] "M9 current"]] [dict get $design c3] [dict get $design r1] [capacitance $record] \
            [format %.4g $worst] $corner [value [dict get $record corners tt] vn_10k_nv] \
            [format_limit [limiting $record [dict keys $conditions]]]] \t]
    }
    return $lines
}

proc vouch::search::format_limit {limit} {
    if {$limit eq {}} {
        return -
    }
    lassign $limit figure corner value bound sense share
    format "%s %.4g at %s (%s %g, %.1f %% margin)" $figure $value $corner \
        [expr {$sense eq "least" ? "at least" : "at most"}] $bound [expr {$share * 100}]
}

# The points nearest to being kept: fewest misses first, then the smallest worst miss
proc vouch::search::nearest {state count} {
    set candidates {}
    foreach phase {2 1} {
        dict for {index outcome} [dict get $state outcomes $phase] {
            lassign $outcome status record missed
            if {$status ne "dropped"} {
                continue
            }
            if {$phase == 1 && [dict exists $state outcomes 2 $index]} {
                continue
            }
            set worst 0.0
            foreach miss $missed {
                lassign $miss figure corner value limit sense
                if {$value eq "none"} {
                    set share 1e9
                } else {
                    set share [expr {abs($value - $limit) / abs(double($limit))}]
                }
                set worst [expr {max($worst, $share)}]
            }
            lappend candidates [list [llength $missed] $worst $index $phase $missed]
        }
    }
    set sorted [lsort -integer -index 0 [lsort -real -index 1 [lsort -integer -index 2 $candidates]]]
    lmap item [lrange $sorted 0 [expr {$count - 1}]] {
        lassign $item - - index phase missed
        format "point %s (phase %s): %s" $index $phase [join [lmap miss $missed {format_miss $miss}] {; }]
    }
}

# The chosen design as a design source
proc vouch::search::design_text {sweep state record command} {
    vouch::templates::baseband_amp::generator
    set design [dict get $record design]
    set sizing [dict get $record sizing]
    set point [dict get $record point]
    set total [llength [dict get $state points]]
    set lines [list \
        "# Baseband amplifier: roles, sizes and passives at tt, the source of cells/baseband_amp.spice." \
        "# Generated by Vouch, do not edit: the quietest kept point of" \
        "#   \$ $command" \
        "# which is point [dict get $point index] of $total (budget [nano [dict get $point budget]] from VDD, pair [nano [dict get $point split]] a side, M9 [nano [vouch::units::number [dict get $design roles m9 id] "M9 current"]])." \
        "# Currents are per device, and the pair's fingers and current are per side." \
        "" \
        "dict set amp ibias [nano [vouch::units::number [dict get $design ibias] ibias]]" \
        "dict set amp pattern [list [dict get $design pattern]]"]
    set sized_for {
        pair pair cascode_n cascode_n load load cascode_p cascode_p m9 m9 m10 mirror_n tail mirror_n
        tail_cascode tail_cascode reference mirror_n reference_cascode reference_cascode
        vbdiff diode_p vbdiff_source bias_p bias_p bias_p bias_p_sink mirror_n
        cascode_bias diode_p cascode_bias_source bias_p
    }
    set described {}
    dict for {role sizes} [dict get $design roles] {
        set source [dict get $sized_for $role]
        if {$source ni $described} {
            lappend described $source
            set sized [dict get $sizing $source]
            lappend lines "" [format "# %s: IC %.4g asked at L = %g um, %.4g built as %d x %g um (I0 %.2f nA, n %.4f at tt)" \
                $source [dict get $sized ic_target] [dict get $sized l] [dict get $sized ic] \
                [dict get $sized fingers] [dict get $sized finger] [expr {[dict get $sized i0] * 1e9}] [dict get $sized n]]
        }
        set entry [dict create type [dict get $sizes type] w [dict get $sizes w] l [dict get $sizes l] \
            fingers [dict get $sizes fingers] id [nano [vouch::units::number [dict get $sizes id] "current of $role"]]]
        lappend lines "dict set amp roles $role [list $entry]"
    }
    lappend lines "" "# Leaf cells: a unit finger and its dummy for each device type and length, and the passives' units"
    dict for {key leaf} [amp::leaves_for $design] {
        lappend lines "dict set amp leaves $key [list $leaf]"
    }
    set hand [dict get $record hand]
    lappend lines "" \
        "# Compensation: C3 by bisection on the first crossing at [dict get $sweep search c3_corner name] (hand rule [dict get $hand c3] units)," \
        "# R1 by the golden-section search on the least phase margin of the five corners (hand rule [dict get $hand r1] segments)" \
        "dict set amp cmim [list [dict get $design cmim]]" \
        "dict set amp c3 [dict get $design c3]" \
        "dict set amp c1 [dict get $design c1]" \
        "dict set amp c2 [dict get $design c2]" \
        "dict set amp rhigh [list [dict get $design rhigh]]" \
        "dict set amp r1 [dict get $design r1]" \
        "" \
        "# Wiring allowance: capacitance to VSS that Vouch's decks add and the schematic leaves out" \
        "dict set amp wiring [list [dict get $design wiring]]"
    join $lines \n
}

# The chosen point's schematic from the generator of cells/baseband_amp.spice. The wiring
# allowance is left out, as in the committed schematic.
proc vouch::search::netlist_text {record command} {
    set template [vouch::sweep::template baseband_amp]
    set design [dict remove [dict get $record design] wiring]
    set stamp "generated by $command, point [dict get $record index], do not edit"
    lindex [${template}::views $design $stamp] 0
}

proc vouch::search::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc vouch::search::counts {state} {
    set counts {}
    foreach phase {1 2} {
        dict for {index outcome} [dict get $state outcomes $phase] {
            dict incr counts "$phase [lindex $outcome 0]"
            if {[lindex $outcome 0] eq "failed"} {
                dict incr counts "$phase failed:[lindex $outcome 1]"
            }
        }
    }
    return $counts
}

# Writes results.tsv, failed.log, searches.log, ranked.txt, run.txt, sizing.md and, with
# a kept point, baseband_amp.tcl and baseband_amp.spice; returns the counts
proc vouch::search::write_all {sweep folder state command seconds workers} {
    file mkdir $folder
    foreach {name lines} [list results.tsv [result_lines $sweep $state] failed.log [failed_lines $sweep $state] \
            searches.log [step_lines $state] ranked.txt [ranked_lines $sweep $state]] {
        write_file [file join $folder $name] [join $lines \n]
    }
    set design_path [file join $folder baseband_amp.tcl]
    set netlist_path [file join $folder baseband_amp.spice]
    file delete $design_path $netlist_path
    set ranked [dict get $state ranked]
    if {[llength $ranked]} {
        write_file $design_path [design_text $sweep $state [lindex $ranked 0] $command]
        write_file $netlist_path [string trimright [netlist_text [lindex $ranked 0] $command] \n]
    }
    set counts [counts $state]
    set lines [list "# Written by bin/vouch sweep: the run that made the files beside it" \
        "command\t$command" "points\t[llength [dict get $state points]]" \
        "searched\t[llength [dict get $state searched]]" "kept\t[llength $ranked]" \
        "seconds\t[format %.1f $seconds]" "workers\t$workers" \
        "finished\t[clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S UTC} -timezone :UTC]"]
    foreach key [lsort [dict keys $counts]] {
        lappend lines "phase [lindex $key 0] [lindex $key 1]\t[dict get $counts $key]"
    }
    write_file [file join $folder run.txt] [join $lines \n]
    write_file [file join $folder sizing.md] [report_text $sweep $state $command $seconds $workers [revision]]
    return $counts
}

# The sizing report

proc vouch::search::cell {values key {form %.4g}} {
    value $values $key $form
}

proc vouch::search::table_lines {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# The compensation figures of one corner: R1, gm9, R1 gm9, the lead zero with its sign,
# the first-stage-output pole, the mirror pole, the crossing and its ratio
proc vouch::search::compensation {values} {
    set pi [expr {acos(-1)}]
    set r1 [expr {[dict get $values r1_kohm] * 1e3}]
    set gm9 [expr {[dict get $values gm9_us] * 1e-6}]
    set c3 [expr {[dict get $values c3_pf] * 1e-12}]
    set gap [expr {$r1 - 1.0 / $gm9}]
    set zero [expr {$gap == 0 ? "none" : [format "%.3g %s" [expr {1.0 / (2 * $pi * $c3 * abs($gap)) / 1e6}] \
        [expr {$gap > 0 ? "left" : "right"}]]}]
    set output_pole [expr {1.0 / (2 * $pi * $r1 * [dict get $values ci_ff] * 1e-15) / 1e6}]
    set mirror_pole [expr {[dict get $values gm_load_us] * 1e-6 / (2 * $pi * [dict get $values cx_ff] * 1e-15) / 1e6}]
    list [format %.1f [dict get $values r1_kohm]] [format %.2f [dict get $values gm9_us]] \
        [format %.2f [expr {$r1 * $gm9}]] $zero [format %.1f [dict get $values ci_ff]] \
        [format %.3g $output_pole] [format %.3g $mirror_pole] [cell $values gbw_khz %.0f] \
        [format %.0f [dict get $values hand_gbw_khz]] [cell $values crossing_ratio %.2f]
}

proc vouch::search::corner_rows {record} {
    set rows {}
    dict for {corner values} [dict get $record corners] {
        lappend rows [list $corner [cell $values gain_db %.1f] [cell $values bandwidth_hz %.3g] [cell $values gbw_khz %.0f] \
            [cell $values crossing_ratio %.2f] [cell $values pm_deg %.1f] [cell $values crossings %.0f] \
            [cell $values idd_ua %.3f] [cell $values gbw_per_id_khz_ua %.0f] [cell $values margin_mv %.0f] \
            [cell $values vn_1k_nv %.1f] [cell $values vn_10k_nv %.1f] [cell $values vn_100k_nv %.1f]]
    }
    return $rows
}

# A voltage to the millivolt, without the sign of a value that rounds to zero
proc vouch::search::volts {values key} {
    regsub {^-(0\.0+)$} [cell $values $key %.3f] {\1}
}

# The report's role table: one finger of every design role at each corner, and the pair's
# gm/ID against the EKV figure at tt
proc vouch::search::role_lines {record tt table} {
    variable op_quantities
    set template [vouch::sweep::template baseband_amp]
    set design [dict get $record design]
    set lines [list "## Operating point by role" ""]
    set ratio [${template}::gm_ratio $design pair [dict get $record corners tt] $tt [vouch::size::table $table]]
    lappend lines [format "One finger of each role, from the op run of probe/noise, the amplifier as a unity-gain follower at VDD/2. The model gives a PMOS device's voltages with the type's sign, so both types read positive. At tt the pair's gm/ID is %.3f times the EKV figure 2/(n·UT·(1 + √(1 + 4·IC))) at its IC as built." $ratio] ""
    dict for {corner values} [dict get $record corners] {
        set rows {}
        foreach role [amp::roles] {
            set row [list $role]
            foreach quantity [dict keys $op_quantities] {
                switch -glob $quantity {
                    *_v {lappend row [volts $values op_${role}_$quantity]}
                    margin_mv {lappend row [cell $values op_${role}_$quantity %.0f]}
                    default {lappend row [cell $values op_${role}_$quantity %.4g]}
                }
            }
            lappend rows $row
        }
        lappend lines "### $corner" "" {*}[table_lines [list role {*}[dict values $op_quantities]] $rows] ""
    }
    return $lines
}

proc vouch::search::report_text {sweep state command seconds workers revision} {
    variable conditions
    variable share_groups
    set points [dict get $state points]
    set ranked [dict get $state ranked]
    set counts [counts $state]
    set finished [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -timezone :UTC]
    set lines [list "# Sizing of baseband_amp" "" \
        "Generated by Vouch from the run \`$command\` ($finished, $revision, [format %.0f $seconds] s on $workers workers); do not edit. Every figure is from that run, on the schematic of each point at the five locked corners. The gain, bandwidth, crossing, phase margin, noise density and supply current come from the signed-off decks \`openloop\`, \`noise\` and \`supply\` of \`benches/\`. The compensation figures come from the probe deck \`probe/openloop\`, the role table and the noise split from \`probe/noise\`, and the headroom from \`probe/headroom\`, all in \`benches/probe/\`. The offset sigma is the hand figure of \`benches/hand.tcl\` from the op values of \`probe/noise\` at tt." ""]

    lappend lines "## The search" ""
    lappend lines "Phase 1 ran [llength $points] points with C3 and R1 from the hand rules (C3 from gm1/(2π·C3) = [format %g [expr {[dict get $sweep search c3_target] / 1e3}]] kHz at [dict get $sweep search c3_corner name], R1 = 1/gm9 + 1/(4·gm1) at tt, both by the EKV interpolation with the I0 table) and judged the gain, supply, headroom and offset conditions."
    if {[llength [dict get $sweep crossings]]} {
        lappend lines "probe/headroom also ran at [llength [dict get $sweep crossings]] crossing corners beyond the locked ones, every combination of process, temperature and VDD that the sweep lists, with typical passives ([join [lmap corner [dict get $sweep crossings] {dict get $corner name}] {, }], where m40c is −40 °C and 3v0 is 3.0 V). The headroom condition held there too."
    }
    lappend lines "Every deck of the search carries the wiring allowance of the design source, capacitors to VSS of [join [lmap {net value} [dict get $sweep wiring] {format {%s on %s} $value $net}] {, }], which the schematic leaves out."
    set parts {}
    foreach key [lsort [dict keys $counts]] {
        lassign $key phase what
        lappend parts "phase $phase $what: [dict get $counts $key]"
    }
    lappend lines "Counts: [join $parts {; }]." ""
    lappend lines "Phase 2 took the quietest points of phase 1 in rounds of [dict get $sweep search quietest], until a round kept a point or [dict get $sweep search rounds] rounds had run. It ran [dict get $state rounds] rounds on [llength [dict get $state searched]] points (points [join [dict get $state searched] {, }]). For each, C3 came from a bisection on the first crossing at [dict get $sweep search c3_corner name] (largest C3 whose crossing stays at [format %g [expr {[dict get $sweep search c3_target] / 1e3}]] kHz or above, at most [dict get $sweep search c3_steps] runs), then R1 from a golden-section search for the greatest least phase margin over the five corners, among R1 that keep the crossing within 1.5 times gm1/(2π·C3) and the pole 1/(2π·R1·CI) above twice the crossing at every corner (at most [dict get $sweep search r1_steps] evaluations). Both brackets run from [lindex [dict get $sweep search c3_bracket] 0] to [lindex [dict get $sweep search c3_bracket] 1] and from [lindex [dict get $sweep search r1_bracket] 0] to [lindex [dict get $sweep search r1_bracket] 1] times the hand value. Each searched point then ran every bench again at the five corners and was kept only where it met every condition below at every corner." ""
    set rows {}
    foreach {figure bench sense limit} $conditions {
        lappend rows [list $figure $bench [expr {$sense eq "least" ? "at least" : "at most"}] $limit \
            [expr {$figure eq "offset_mv" ? "tt" : $figure eq "margin_mv" && [llength [dict get $sweep crossings]] ? "every corner and crossing corner" : "every corner"}]]
    }
    lappend lines {*}[table_lines {condition bench sense limit where} $rows] ""

    if {![llength $ranked]} {
        lappend lines "No point was kept. The nearest:" ""
        foreach line [nearest $state 5] {
            lappend lines "- $line"
        }
        return [join $lines \n]
    }
    set chosen [lindex $ranked 0]
    set design [dict get $chosen design]
    lassign [worst_noise $chosen] worst worst_corner
    lappend lines "## The chosen point" ""
    lappend lines [format "Point %d: the lowest worst-corner noise at 10 kHz of the %d kept points, %.1f nV/√Hz at %s. Budget %s from VDD, the pair %s a side, M9 %s." \
        [dict get $chosen index] [llength $ranked] $worst $worst_corner [nano [dict get $chosen point budget]] \
        [nano [dict get $chosen point split]] [nano [vouch::units::number [dict get $design roles m9 id] "M9 current"]]] ""
    set rows {}
    dict for {role sized} [dict get $chosen sizing] {
        lappend rows [list $role [dict get $sized type] [format %.4g [dict get $sized ic_target]] \
            [format %.4g [dict get $sized ic]] "[dict get $sized fingers] × [format %g [dict get $sized finger]]" \
            [format %g [dict get $sized l]] [nano [dict get $sized id]]]
    }
    lappend lines {*}[table_lines {role type {IC asked} {IC built} {fingers × W (µm)} {L (µm)} current} $rows] ""
    set hand [dict get $chosen hand]
    lappend lines [format "C3 is %d cmim units of %s × %s µm (hand rule %d, bracket %s), C1 and C2 %d and %d units, R1 %d rhigh segments of %s × %s µm (hand rule %d, bracket %s)." \
        [dict get $design c3] [dict get $design cmim w] [dict get $design cmim l] [dict get $hand c3] \
        [join [dict get $hand c3_bracket] { to }] [dict get $design c1] [dict get $design c2] [dict get $design r1] \
        [dict get $design rhigh w] [dict get $design rhigh l] [dict get $hand r1] [join [dict get $hand r1_bracket] { to }]] ""

    lappend lines "## Figures at the five corners" ""
    lappend lines {*}[table_lines {corner {gain (dB)} {f3 (Hz)} {crossing (kHz)} {ratio to gm1/(2π·C3)} {PM (°)} crossings {IDD (µA)} {GBW/ID (kHz/µA)} {margin (mV)} {vn 1 kHz} {vn 10 kHz} {vn 100 kHz}} \
        [corner_rows $chosen]] ""
    lappend lines [format "Noise in nV/√Hz. The hand offset sigma of the pair and load at tt is %.3f mV; the limiting figure is %s." \
        [dict get $chosen corners tt offset_mv] [format_limit [limiting $chosen [dict keys $conditions]]]] ""

    if {[llength [dict get $chosen crossings]]} {
        lappend lines "## Headroom at the crossing corners" ""
        set rows {}
        set compare [expr {[dict exists $state compare] && [dict get $state compare] ne {} ? [dict get $state compare] : {}}]
        dict for {corner values} [dict get $chosen crossings] {
            set row [list $corner [cell $values margin_mv %.0f]]
            if {$compare ne {}} {
                lappend row [cell [dict get $compare crossings $corner] margin_mv %.0f]
            }
            lappend rows $row
        }
        set header {{crossing corner} {margin (mV)}}
        if {$compare ne {}} {
            lappend header {first cut (mV)}
        }
        lappend lines {*}[table_lines $header $rows] ""
        lappend lines "The least VDS − VDSAT of every device for an input common mode from 1.15 V to 2.15 V, from probe/headroom at each crossing corner." ""
    }

    lappend lines "## The next five points" ""
    set rows {}
    set place 1
    foreach record [lrange $ranked 1 5] {
        incr place
        lassign [worst_noise $record] noise corner
        set point [dict get $record point]
        lappend rows [list $place [dict get $record index] [nano [dict get $point budget]] [nano [dict get $point split]] \
            [format %.3g [dict get $point ic pair]] [format %.3g [dict get $point ic load]] [format %.3g [dict get $point ic m9]] \
            [dict get $record design c3] [dict get $record design r1] "[format %.1f $noise] at $corner" \
            [format_limit [limiting $record [dict keys $conditions]]]]
    }
    if {[llength $rows]} {
        lappend lines {*}[table_lines {rank point budget split {IC pair} {IC load} {IC M9} C3 R1 {worst vn 10 kHz} limiting} $rows] ""
    } else {
        lappend lines "No other point was kept." ""
    }

    lappend lines "## Noise split at 10 kHz" "" "Each group's share of the output noise power at 10 kHz, in %, from the noise run of probe/noise." ""
    set rows {}
    dict for {corner values} [dict get $chosen corners] {
        set row [list $corner]
        foreach group $share_groups {
            lappend row [cell $values noise_share_${group}_pct %.2f]
        }
        lappend rows $row
    }
    lappend lines {*}[table_lines [list corner {*}$share_groups] $rows] ""

    lappend lines "## Compensation" "" "R1 is the sum of the segments' small-signal resistance, CI is C1 plus the gate capacitance of M9, the mirror pole is gm of one load device over C2 and the load's gates, and the zero is 1/(2π·C3·(R1 − 1/gm9)), in the left half plane where R1 exceeds 1/gm9. The crossing is from openloop and the rest from the op values of probe/openloop." ""
    set rows {}
    dict for {corner values} [dict get $chosen corners] {
        lappend rows [list $corner {*}[compensation $values]]
    }
    lappend lines {*}[table_lines {corner {R1 (kΩ)} {gm9 (µS)} R1·gm9 {zero (MHz, half plane)} {CI (fF)} {R1·CI pole (MHz)} {mirror pole (MHz)} {crossing (kHz)} {gm1/(2π·C3) (kHz)} ratio} $rows] ""

    lappend lines {*}[role_lines $chosen [corner $sweep tt] [dict get $state table]]

    lappend lines "## Against the first cut and the plan's probe" ""
    set rows {}
    set records [list "chosen point [dict get $chosen index]" $chosen]
    if {[dict exists $state compare] && [dict get $state compare] ne {}} {
        lappend records "first cut ([dict get $state compare path])" [dict get $state compare]
    }
    foreach {label record} $records {
        set row [list $label]
        foreach corner [lmap corner [dict get $sweep corners] {dict get $corner name}] {
            lappend row [cell [dict get $record corners $corner] vn_10k_nv %.1f]
        }
        lassign [worst_noise $record] noise
        lappend row [format %.1f $noise]
        lappend rows $row
    }
    lappend rows [list "the plan's probe (the architecture's Hand figures)" 68 91 91 53 53 91]
    lappend lines {*}[table_lines [list design {*}[lmap corner [dict get $sweep corners] {dict get $corner name}] worst] $rows] ""
    lappend lines "Noise at 10 kHz in nV/√Hz. The plan's probe gives 68 at tt, 91 at ss and 125 °C and 53 at ff and −40 °C, one figure for both passive corners." ""
    if {[dict exists $state compare] && [dict get $state compare] ne {}} {
        set first [dict get $state compare]
        set missed [misses [dict create corners [dict get $first corners] crossings [dict get $first crossings]] [dict keys $conditions]]
        lappend lines "The first cut, with its own C3 of [dict get $first design c3] units and R1 of [dict get $first design r1] segments:" ""
        lappend lines {*}[table_lines {corner {gain (dB)} {f3 (Hz)} {crossing (kHz)} {ratio to gm1/(2π·C3)} {PM (°)} crossings {IDD (µA)} {GBW/ID (kHz/µA)} {margin (mV)} {vn 1 kHz} {vn 10 kHz} {vn 100 kHz}} \
            [corner_rows $first]] ""
        if {[llength $missed]} {
            lappend lines "Against the keep conditions it misses [join [lmap miss $missed {format_miss $miss}] {; }]." ""
        } else {
            lappend lines "It meets every keep condition." ""
        }
    }
    join $lines \n
}

# The commit of the project's checkout, marked where files differ from it
proc vouch::search::revision {} {
    if {[catch {exec git -C $vouch::root describe --always --dirty --abbrev=7} text]} {
        return "no git revision"
    }
    return "commit $text"
}

# The search of a sweep file as bin/vouch sweep runs it: writes the outputs into OUT and
# returns the lines to print; with no kept point it fails and names the nearest points.
proc vouch::search::main {path out workers limits table} {
    set sweep [load $path $limits]
    set command "bin/vouch sweep $path"
    set started [clock milliseconds]
    set state [run $sweep $out $workers $table]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set counts [write_all $sweep $out $state $command $seconds $workers]

    set lines [list [vouch::spice::read_text [file join $out ranked.txt]]]
    lappend lines [format "# %s: %d points, %d searched in phase 2, %d kept, %.1f s on %d workers (%s)" \
        [dict get $sweep name] [llength [dict get $state points]] [llength [dict get $state searched]] \
        [llength [dict get $state ranked]] $seconds $workers $out]
    foreach key [lsort [dict keys $counts]] {
        lappend lines "#   phase [lindex $key 0] [lindex $key 1]: [dict get $counts $key]"
    }
    if {![llength [dict get $state ranked]]} {
        lappend lines "# no point is kept; the nearest:"
        foreach line [nearest $state 5] {
            lappend lines "#   $line"
        }
        error [join $lines \n]
    }
    join $lines \n
}
