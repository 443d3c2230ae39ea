# Vouch's amplifier search: the template, the keep conditions, the ranking, the bisection
# and golden-section searches, the whole search on a stand-in for ngspice, and the chosen
# design against the committed one and against signoff's own simulation

source tests/bench.tcl
source design/amp.tcl

set sizing_limits [file normalize signoff/baseband_amp.limits.toml]
set sizing_root [file join [tcltest::temporaryDirectory] sizing]
file mkdir $sizing_root

# A sweep file of the template with the pair's IC as its only range
proc sweep_file {name {extra {}} {pair_ic {0.02 0.07}}} {
    set text [string map [list @PAIR@ [list $pair_ic]] {
template baseband_amp
roles {
    pair              {ic @PAIR@ length 3 finger 5}
    cascode_n         {ic 0.375 length 3 finger 5}
    load              {ic 2 length 5 finger 7}
    cascode_p         {ic 0.065 length 0.5 finger 5}
    m9                {ic 0.4 length 1 finger 5}
    tail_cascode      {ic 0.26 length 3 finger 5}
    reference_cascode {ic 0.25 length 3 finger 5}
    mirror_n          {ic 1 length 10 finger 1}
    bias_p            {ic 8 length 10 finger 0.3}
    diode_p           {ic 8 length 10 finger 0.3}
}
split {300n}
budget {1.75u}
passives {cmim {w 5 l 5} rhigh {w 1 l 2.5} c1 1 c2 1}
wiring {o1 50f x 50f nz 100f OUT 100f}
search {quietest 2 c3_steps 6 r1_steps 6}
}]
    write_text [file join $::sizing_root $name.tcl] "$text$extra\n"
}

# A stand-in for the pool: each run's log comes from fake_log, one event-loop turn later
set fake_rules {}
proc fake_count {deck pattern} {
    llength [regexp -all -inline -line $pattern $deck]
}

# The role table of the stand-in's probe/noise: each role's quantities are 100 times its
# place in the design's roles plus the quantity's place, so a column shows which role it read
proc fake_op_value {role quantity} {
    expr {100 * ([lsearch -exact [amp::roles] $role] + 1) + [lsearch -exact [dict keys $vouch::search::op_quantities] $quantity]}
}

proc fake_probe_noise {} {
    set figures [dict create gm_pair_us 17 gds_pair_ns 35 gm_load_us 7.5 gds_load_ns 10 \
        noise_share_pair_pct 64 noise_share_load_pct 36]
    foreach name [vouch::search::expected probe/noise] {
        if {[regexp {^op_(.+)_([a-z]+_[a-z]+)$} $name -> role quantity]} {
            dict set figures $name [fake_op_value $role $quantity]
        } elseif {![dict exists $figures $name]} {
            dict set figures $name 1
        }
    }
    return $figures
}

# The stand-in's decks print what the final decks print: the signed-off ones only figures
# of the pins, the probe decks the figures of named devices. A rule's figure of fail makes
# the log VALUE, and a VALUE of {} leaves the figure out.
proc fake_log {bench corner deck} {
    set fingers [fake_count $deck {^XM1_\S+ }]
    set c3 [fake_count $deck {^XC3_\S+ }]
    set r1 [fake_count $deck {^XR1_\S+ }]
    set pi [expr {acos(-1)}]
    set hand [expr {8e-6 / (2 * $pi * $c3 * 40e-15) / 1e3}]
    # Crossing at 0.97 of gm1/(2 pi C3); past 30 segments of R1 it runs onto the plateau
    set ratio [expr {$r1 > 30 ? 2.0 : 0.97}]
    set figures [dict create \
        openloop [dict create gain_db 140 stage1_gain_db 100 crossings 1 gbw_khz [expr {$hand * $ratio}] \
            pm_deg [expr {80.0 - ($r1 - 20) ** 2 / 4.0}] gain_bw_khz 500] \
        noise [dict create vn_1k_nv 150 vn_10k_nv [expr {600.0 / sqrt($fingers)}] vn_100k_nv 60] \
        supply [dict create idd_ua 1.8] \
        probe/openloop [dict create r1_kohm [expr {$r1 * 3.7}] ci_ff 80 cx_ff 230 gm_load_us 3.7 \
            gm1_us 8 gm9_us 20 c3_pf [expr {$c3 * 0.04}] hand_gbw_khz $hand] \
        probe/noise [fake_probe_noise] \
        probe/headroom [dict create margin_mv 90 {*}[join [lmap group [dict keys $amp::groups] {list margin_${group}_mv 90}]]]]
    foreach rule $::fake_rules {
        lassign $rule when_fingers when_corner when_bench figure value
        if {$when_fingers == $fingers && $when_corner eq $corner && $when_bench eq $bench} {
            if {$figure eq "fail"} {
                return [list 0 "$value\n"]
            }
            if {$value eq {}} {
                dict unset figures $bench $figure
            } else {
                dict set figures $bench $figure $value
            }
        }
    }
    set lines {}
    dict for {name value} [dict get $figures $bench] {
        lappend lines "$name = $value"
    }
    list 0 [join $lines \n]\n
}

proc fake_run {jobs} {
    set caller [info coroutine]
    after 0 [list $caller go]
    yield
    set outcomes {}
    dict for {key job} $jobs {
        lassign $key bench corner
        dict set outcomes $key [fake_log $bench $corner [lindex $job 1]]
    }
    return $outcomes
}

# Runs the search of a sweep file on the stand-in: {code text state}
proc fake_search {name rules {extra {}}} {
    set ::fake_rules $rules
    set path [sweep_file $name $extra]
    rename vouch::pool::run real_pool_run
    rename fake_run vouch::pool::run
    set code [catch {vouch::search::main $path [file join $::sizing_root $name] 1 $::sizing_limits {}} text]
    rename vouch::pool::run fake_run
    rename real_pool_run vouch::pool::run
    list $code $text $vouch::search::state
}

proc outcome {state phase index} {
    dict get $state outcomes $phase $index
}

# The template

test sizing-template-first-cut {the template at the first cut's ICs builds the first cut's roles} -body {
    set sweep [vouch::search::load [sweep_file first_cut {} 0.0625] $sizing_limits]
    lassign [vouch::search::design $sweep [lindex [vouch::search::points $sweep] 0] {} 65 21] design
    set first [amp::load design/baseband_amp_first_cut.tcl]
    set differ {}
    foreach role [amp::roles] {
        foreach key {type w l fingers id} {
            set built [dict get $design roles $role $key]
            set kept [dict get $first roles $role $key]
            if {$key eq "type" ? $built ne $kept : abs([vouch::units::number $built $key] - [vouch::units::number $kept $key]) > 1e-12} {
                lappend differ "$role $key $built $kept"
            }
        }
    }
    list $differ [expr {[amp::schematic $design x] eq [amp::schematic $first x]}]
} -result {{} 1}

test sizing-template-grid {every point of both sweep files lies on the layout grid: whole pair patterns, mirrors in unit fingers} -body {
    set wrong {}
    set count 0
    foreach path {sweeps/baseband_amp_short.tcl sweeps/baseband_amp_full.tcl} {
        set sweep [vouch::search::load $path $sizing_limits]
        foreach point [vouch::search::points $sweep] {
            if {[catch {vouch::search::design $sweep $point {}} built]} {
                continue
            }
            incr count
            set design [lindex $built 0]
            set roles [dict get $design roles]
            if {[dict get $roles pair fingers] % 6} {
                lappend wrong "[dict get $point index] pair"
            }
            foreach role {m10 tail reference bias_p_sink} {
                set units [expr {[vouch::units::number [dict get $roles $role id] id] / 25e-9}]
                if {[dict get $roles $role fingers] != round($units) || [dict get $roles $role w] != [dict get $roles m10 w]} {
                    lappend wrong "[dict get $point index] $role"
                }
            }
        }
    }
    list [expr {$count > 0}] $wrong
} -result {1 {}}

test sizing-template-off-grid {a split whose tail is no whole number of mirror units fails with the reason} -body {
    catch {vouch::templates::baseband_amp::currents 310e-9 1.75e-6 100e-9 25e-9} message
    set message
} -match glob -result {off the mirror grid: tail carries 6.45e-07 A*}

test sizing-template-no-m9 {a split that leaves M9 no current fails} -body {
    catch {vouch::templates::baseband_amp::currents 800e-9 1.75e-6 100e-9 25e-9} message
    set message
} -match glob -result {off the mirror grid: *leaves M9 no current*}

test sizing-multiple {the pair rounds to whole patterns of six, nearest in log, and a W under one pattern fails} -body {
    set counts {}
    foreach width {40 46 100} {
        lappend counts [lindex [vouch::size::fingers $width 5 10 6] 0]
    }
    lappend counts [catch {vouch::size::fingers 20 5 10 6} message] $message
} -result {6 12 18 1 {W = 20 um is under one pattern of 6 fingers of 5 um; take a narrower finger}}

# The sweep file

foreach {name extra pattern} {
    unknown-key {colour blue} {*unknown key 'colour'*}
    bad-template {} {*takes the template baseband_amp*}
    bracket-outside {search {c3_bracket {1.2 2}}} {*must hold the hand value*}
    few-steps {search {r1_steps 2}} {*r1_steps must be at least 3*}
    garbled-split {split {300x}} {*split*}
    missing-compare {compare design/nothing.tcl} {*design source not found*}
} {
    test sizing-file-$name "a sweep file with $name fails" -body {
        set path [sweep_file $name $extra]
        if {$name eq "bad-template"} {
            write_text $path [string map {"template baseband_amp" "template cascode_n"} [vouch::spice::read_text $path]]
        }
        list [catch {vouch::search::load $path $sizing_limits} message] $message
    } -match glob -result [list 1 $pattern]
}

test sizing-file-missing {a sweep file that is not there fails} -body {
    list [catch {vouch::search::load [file join $sizing_root absent.tcl] $sizing_limits} message] $message
} -match glob -result {1 {*not found*}}

# Keep conditions, each just past its limit and just inside it

set record_base [dict create corners [dict create tt {gain_db 130 gbw_khz 500 crossing_ratio 1.0 pm_deg 70
    pole_ratio 10 idd_ua 1.8 margin_mv 90 offset_mv 0.9 vn_10k_nv 70}]]
foreach {figure past inside} {
    gain_db 99.99 100.01  gbw_khz 359.9 360.1  crossing_ratio 1.501 1.499  pm_deg 59.99 60.01
    pole_ratio 1.999 2.001  idd_ua 1.9001 1.8999  margin_mv 49.99 50.01  offset_mv 1.4001 1.3999
} {
    test sizing-keep-$figure "$figure just past its limit is a miss, just inside it is not" -body {
        set names [dict keys $vouch::search::conditions]
        set missed [vouch::search::misses [dict set record_base corners tt $figure $past] $names]
        set clear [vouch::search::misses [dict set record_base corners tt $figure $inside] $names]
        list [lmap miss $missed {lindex $miss 0}] $clear
    } -result [list $figure {}]
}

test sizing-keep-missing-figure {a corner without a crossing misses the crossing conditions} -body {
    set record [dict create corners [dict create ss_hot_rcmax {gain_db 130 idd_ua 1.8 margin_mv 90}]]
    lmap miss [vouch::search::misses $record {gbw_khz pm_deg crossing_ratio}] {lrange $miss 0 2}
} -result {{gbw_khz ss_hot_rcmax none} {crossing_ratio ss_hot_rcmax none} {pm_deg ss_hot_rcmax none}}

test sizing-keep-offset-tt {the hand offset is judged at tt only} -body {
    set record [dict create corners [dict create tt {offset_mv 1.0} ss_hot_rcmax {offset_mv 2.0}]]
    vouch::search::misses $record offset_mv
} -result {}

# Headroom at the crossing corners

test sizing-crossing-margin {a crossing corner's margin of 49.9 mV is a miss named by the crossing, 50.1 mV is not} -body {
    set record [dict create corners [dict create tt {margin_mv 90}] crossings [dict create ff_125c_3v0 {margin_mv 49.9}]]
    set missed [vouch::search::misses $record margin_mv]
    dict set record crossings ff_125c_3v0 margin_mv 50.1
    list [lmap miss $missed {lrange $miss 0 2}] [vouch::search::misses $record margin_mv]
} -result {{{margin_mv ff_125c_3v0 49.9}} {}}

test sizing-crossing-other-figures {a crossing corner is judged on the headroom alone, not on the figures it does not run} -body {
    set record [dict create corners [dict create tt {gain_db 130 margin_mv 90}] crossings [dict create ss_m40c_3v6 {margin_mv 80}]]
    vouch::search::misses $record {gain_db margin_mv}
} -result {}

foreach order {forward reverse} {
    test sizing-crossing-limiting-$order "the least margin over corners and crossing corners is the limiting one ($order)" -body {
        set crossings [list sf_125c_3v0 {margin_mv 61} fs_125c_3v0 {margin_mv 55}]
        if {$order eq "reverse"} {
            set crossings [list fs_125c_3v0 {margin_mv 55} sf_125c_3v0 {margin_mv 61}]
        }
        set record [dict create corners [dict create tt {margin_mv 90}] crossings $crossings]
        lrange [vouch::search::limiting $record margin_mv] 0 2
    } -result {margin_mv fs_125c_3v0 55}
}

test sizing-crossing-names {the crossing corners are every combination, named by process, temperature and supply} -body {
    lmap corner [vouch::search::crossing_corners {process {ss ff} temp {-40 125} vdd {3.0 3.6}}] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]
    }
} -result {{ss_m40c_3v0 ss -40 3.0} {ss_m40c_3v6 ss -40 3.6} {ss_125c_3v0 ss 125 3.0} {ss_125c_3v6 ss 125 3.6} {ff_m40c_3v0 ff -40 3.0} {ff_m40c_3v6 ff -40 3.6} {ff_125c_3v0 ff 125 3.0} {ff_125c_3v6 ff 125 3.6}}

test sizing-crossing-bad-process {a crossing of an unknown process fails} -body {
    list [catch {vouch::search::crossing_corners {process {tt xx} temp 125 vdd 3.0}} message] $message
} -match glob -result {1 {*process 'xx'*}}

test sizing-crossing-bad-supply {a crossing supply that is no number fails} -body {
    list [catch {vouch::search::crossing_corners {process tt temp 125 vdd 3.0V}} message] $message
} -result {1 {crossings: the supply '3.0V' is not a number above 0}}

test sizing-crossing-missing-key {crossings without a temperature fail} -body {
    list [catch {vouch::search::crossing_corners {process tt vdd 3.0}} message] $message
} -result {1 {crossings has no temp}}

test sizing-crossing-repeat {a crossing listed twice fails} -body {
    list [catch {vouch::search::crossing_corners {process {tt tt} temp 125 vdd 3.0}} message] $message
} -match glob -result {1 {crossings repeat: *}}

test sizing-wiring-missing {a sweep file without a wiring allowance fails} -body {
    set path [file join $sizing_root no_wiring.tcl]
    write_text $path [string map [list "wiring {o1 50f x 50f nz 100f OUT 100f}\n" ""] [vouch::spice::read_text [sweep_file with_wiring]]]
    list [catch {vouch::search::load $path $sizing_limits} message] $message
} -match glob -result {1 {*the sweep has no wiring*}}

test sizing-wiring-negative {a wiring allowance that is not above zero fails} -body {
    list [catch {vouch::search::load [sweep_file bad_wiring "wiring {o1 -50f}"] $sizing_limits} message] $message
} -match glob -result {1 {*wiring on o1*}}

# The committed design's decks carry its wiring allowance, the schematic none of it
test sizing-wiring-decks {each deck of a point holds the four capacitors of the design source, and the schematic none} -body {
    set design [amp::load design/baseband_amp.tcl]
    set corners [vouch::corners::pick [vouch::corners::read {}] tt]
    set found {}
    set wiring {{CW_OUT OUT VSS 100f} {CW_nz nz VSS 100f} {CW_o1 o1 VSS 50f} {CW_x x VSS 50f}}
    set wrong {}
    dict for {key job} [vouch::search::jobs $design $vouch::search::benches $corners test] {
        set capacitors [lsort [regexp -all -inline -line {^CW_\S+ \S+ VSS \S+$} [lindex $job 1]]]
        if {$capacitors ne $wiring} {
            lappend wrong "[lindex $key 0]: $capacitors"
        }
    }
    set schematic [vouch::spice::read_text cells/baseband_amp.spice]
    list [dict get $design wiring] $wrong [regexp -all -line {^[Cc]} $schematic]
} -result {{o1 50f x 50f nz 100f OUT 100f} {} 0}

test sizing-wiring-ci {the allowance on o1 and x counts in the openloop bench's CI and CX} -body {
    set design [amp::load design/baseband_amp.tcl]
    lassign [vouch::templates::baseband_amp::views $design test] cell devices
    list [regexp -line {^set amp_c1 = \( \$amp_c1 c\.xdut\.cw_o1 \)$} $devices] \
        [regexp -line {^set amp_c2 = \( \$amp_c2 c\.xdut\.cw_x \)$} $devices]
} -result {1 1}

foreach order {forward reverse} {
    test sizing-limiting-$order "the limiting figure is the least margin whichever corner comes first ($order)" -body {
        set corners [list tt {pm_deg 75 gain_db 130} ff_cold_rcmax {pm_deg 62 gain_db 140}]
        if {$order eq "reverse"} {
            set corners [list ff_cold_rcmax {pm_deg 62 gain_db 140} tt {pm_deg 75 gain_db 130}]
        }
        lrange [vouch::search::limiting [dict create corners $corners] {pm_deg gain_db}] 0 2
    } -result {pm_deg ff_cold_rcmax 62}
}

# Ranking

proc ranked_record {index noise c3} {
    dict create index $index design [dict create c3 $c3 c1 1 c2 1] \
        corners [dict create tt [dict create vn_10k_nv [expr {$noise * 0.75}]] ss_hot_rcmax [dict create vn_10k_nv $noise]]
}

foreach order {forward reverse} {
    test sizing-rank-noise-$order "the lower worst-corner noise ranks first in either order ($order)" -body {
        set records [list [ranked_record 0 91.0 50] [ranked_record 1 85.0 70]]
        if {$order eq "reverse"} {
            set records [lreverse $records]
        }
        lmap record [vouch::search::rank $records] {dict get $record index}
    } -result {1 0}

    test sizing-rank-capacitance-$order "equal noise goes to the smaller total capacitance in either order ($order)" -body {
        set records [list [ranked_record 0 85.0 70] [ranked_record 1 85.0 50]]
        if {$order eq "reverse"} {
            set records [lreverse $records]
        }
        lmap record [vouch::search::rank $records] {dict get $record index}
    } -result {1 0}
}

test sizing-worst-noise {the worst corner is the greatest density, not the last or the first} -body {
    vouch::search::worst_noise [dict create index 0 corners {tt {vn_10k_nv 68} ss_hot_rcmax {vn_10k_nv 91} ff_cold_rcmax {vn_10k_nv 53}}]
} -result {91 ss_hot_rcmax}

# Bisection and golden section

set calls 0
proc counted_crossing {x} {
    incr ::calls
    expr {40000.0 / $x}
}

test sizing-bisect-steps {bisection stops at its step count, the two ends included} -body {
    set ::calls 0
    set found [vouch::search::bisect counted_crossing 10 1000 400 5]
    list $::calls [lindex $found 2] [expr {[counted_crossing [lindex $found 0]] >= 400}]
} -result {5 5 1}

test sizing-bisect-converges {with enough steps bisection finds the largest whole X at or above the target} -body {
    lrange [vouch::search::bisect counted_crossing 10 1000 400 20] 0 0
} -result 100

test sizing-bisect-low-end {a bracket whose best end misses the target fails and returns no end} -body {
    list [catch {vouch::search::bisect counted_crossing 200 1000 400 8} message] $message
} -match glob -result {1 {no value in 200 to 1000 reaches 400*}}

test sizing-bisect-high-end {a bracket whose far end still meets the target fails and returns no end} -body {
    list [catch {vouch::search::bisect counted_crossing 10 50 400 8} message] $message
} -match glob -result {1 {every value in 10 to 50 stays at 400 or above*}}

proc counted_margin {x} {
    incr ::calls
    if {$x > 30} {
        return [list 0 {} "plateau at $x"]
    }
    list 1 [expr {80.0 - ($x - 21) ** 2}] {}
}

test sizing-golden-steps {the golden-section search stops at its count of evaluations} -body {
    set ::calls 0
    set found [vouch::search::golden counted_margin 10 48 4]
    list $::calls [lindex $found 2]
} -result {4 4}

test sizing-golden-maximum {with enough steps the golden-section search finds the greatest valid value beside an invalid end} -body {
    set ::calls 0
    set found [vouch::search::golden counted_margin 10 48 12]
    list [lindex $found 0] [expr {$::calls <= 12}]
} -result {21 1}

test sizing-golden-none-valid {a bracket with no valid value fails with the reasons, not an end} -body {
    list [catch {vouch::search::golden counted_margin 31 60 6} message] $message
} -match glob -result {1 {no value in 31 to 60 is valid after * steps: plateau at *}}

test sizing-pool-outside {the pool refuses a caller that is not a coroutine} -body {
    list [catch {vouch::pool::run {}} message] $message
} -match glob -result {1 {*must be called from a coroutine}}

# The whole search on the stand-in

test sizing-search-quietest {both points kept, the one with more pair fingers is quieter and chosen} -body {
    lassign [fake_search both {}] code text state
    list $code [lmap record [dict get $state ranked] {dict get $record index}] \
        [file exists [file join $sizing_root both baseband_amp.tcl]]
} -result {0 {0 1} 1}

test sizing-search-corner-fails {a point whose run at one corner does not converge is failed with the corner named, and never ranked} -body {
    lassign [fake_search fails {{36 ss_hot_rcmin openloop fail {doAnalyses: iteration limit reached}}}] code text state
    lassign [outcome $state 1 0] status reason detail
    list $code $status $reason [string match "*at ss_hot_rcmin (openloop)*" $detail] \
        [lmap record [dict get $state ranked] {dict get $record index}] \
        [string match "*phase 1: failed: no convergence: *ss_hot_rcmin*" [vouch::spice::read_text [file join $sizing_root fails failed.log]]]
} -result {0 failed {no convergence} 1 1 1}

test sizing-search-one-miss {a point that misses one condition at one corner is dropped with it named} -body {
    lassign [fake_search miss {{36 ff_cold_rcmin probe/headroom margin_mv 49}}] code text state
    lassign [outcome $state 1 0] status record missed
    list $code $status [lmap miss $missed {vouch::search::format_miss $miss}] \
        [lmap record [dict get $state ranked] {dict get $record index}]
} -result {0 dropped {{margin_mv at ff_cold_rcmin: 49 (at least 50)}} 1}

test sizing-search-crossing-miss {a point whose headroom misses at a crossing corner is dropped with the crossing named, and the other is kept} -body {
    lassign [fake_search crossing {{36 sf_125c_3v0 probe/headroom margin_mv 49}} "crossings {process {ff sf} temp 125 vdd 3.0}"] code text state
    lassign [outcome $state 1 0] status record missed
    list $code $status [lmap miss $missed {vouch::search::format_miss $miss}] [dict keys [dict get $record crossings]] \
        [lmap record [dict get $state ranked] {dict get $record index}]
} -result {0 dropped {{margin_mv at sf_125c_3v0: 49 (at least 50)}} {ff_125c_3v0 sf_125c_3v0} 1}

test sizing-search-none-kept {with no point kept the command fails and names the nearest points and their misses} -body {
    lassign [fake_search none {{36 tt supply idd_ua 1.95} {12 tt supply idd_ua 1.97}}] code text state
    list $code [regexp {no point is kept; the nearest:\n#   point 0 \(phase 1\): idd_ua at tt: 1.95 \(at most 1.9\)\n#   point 1 \(phase 1\): idd_ua at tt: 1.97} $text] \
        [file exists [file join $sizing_root none baseband_amp.tcl]]
} -result {1 1 0}

test sizing-search-rounds {when the quietest point is dropped in phase 2, a second round searches the next and keeps it} -body {
    lassign [fake_search rounds {{36 ss_hot_rcmin openloop pm_deg 50}} {search {quietest 1 rounds 2 c3_steps 6 r1_steps 6}}] code text state
    list $code [dict get $state rounds] [dict get $state searched] [lindex [outcome $state 2 0] 0] \
        [lmap record [dict get $state ranked] {dict get $record index}]
} -result {0 2 {0 1} dropped 1}

test sizing-search-rounds-limit {the rounds stop at their count, and with none kept the command fails} -body {
    lassign [fake_search rounds_limit {{36 ss_hot_rcmin openloop pm_deg 50}} {search {quietest 1 rounds 1 c3_steps 6 r1_steps 6}}] code text state
    list $code [dict get $state rounds] [dict get $state searched] [string match "*point 0 (phase 2): pm_deg at ss_hot_rcmin: 50 (at least 60)*" $text]
} -result {1 1 0 1}

test sizing-search-phase2 {phase 2 finds the stand-in's R1 of 20 segments and the C3 whose crossing stays at 400 kHz} -body {
    lassign [fake_search phase2 {} {search {quietest 2 c3_steps 12 r1_steps 8}}] code text state
    set design [dict get [lindex [dict get $state ranked] 0] design]
    set c3 [dict get $design c3]
    set crossing [expr {0.97 * 8e-6 / (2 * acos(-1) * $c3 * 40e-15)}]
    set above [expr {0.97 * 8e-6 / (2 * acos(-1) * ($c3 + 1) * 40e-15)}]
    list [dict get $design r1] [expr {$crossing >= 400e3 && $above < 400e3}]
} -result {20 1}

# The benches and the probe decks

test sizing-run-names {every run of a point has a plain file name, the probe decks' folder folded into it} -body {
    set design [amp::load design/baseband_amp.tcl]
    set corners [vouch::corners::pick [vouch::corners::read {}] tt]
    lmap {key job} [vouch::search::jobs $design $vouch::search::benches $corners test] {
        list [lindex $key 0] [lindex $job 0]
    }
} -result {{openloop openloop} {noise noise} {supply supply} {probe/openloop probe_openloop} {probe/noise probe_noise} {probe/headroom probe_headroom}}

test sizing-pool-slash {the pool refuses a run name with a slash before it runs anything} -body {
    list [catch {vouch::pool::run [dict create {probe/noise tt} {probe/noise {* deck}}]} message] $message
} -result {1 {run name 'probe/noise' is no plain file name}}

test sizing-expect-probe-noise {probe/noise must print the whole role table, every group's sums and every share} -body {
    set names [vouch::search::expected probe/noise]
    list [llength [lsearch -all -glob $names op_*]] [expr {"op_cascode_bias_source_margin_mv" in $names}] \
        [llength [lsearch -all -glob $names noise_share_*]] [expr {"gds_load_ns" in $names}]
} -result {160 1 8 1}

test sizing-expect-signed-off {the signed-off decks are expected to print only figures of the pins} -body {
    lmap bench {openloop noise supply} {vouch::search::expected $bench}
} -result {{gain_db stage1_gain_db crossings} {vn_1k_nv vn_10k_nv vn_100k_nv} idd_ua}

test sizing-probe-missing-role {a probe/noise log without one role's value fails the run, the role and corner named} -body {
    lassign [fake_search missing_role {{36 tt probe/noise op_tail_vth_v {}}}] code text state
    lassign [outcome $state 1 0] status reason detail
    list $status $reason [string match "*at tt (probe/noise)*no value printed for op_tail_vth_v*" $detail] \
        [lmap record [dict get $state ranked] {dict get $record index}]
} -result {failed {unreadable output} 1 1}

test sizing-probe-garbled-role {a garbled value in the role table fails the run} -body {
    lassign [fake_search garbled_role {{36 ff_cold_rcmin probe/noise op_pair_gm_us 0.61x}}] code text state
    lassign [outcome $state 1 0] status reason detail
    list $status $reason [string match "*unreadable value in line 'op_pair_gm_us = 0.61x'*" $detail]
} -result {failed {unreadable output} 1}

test sizing-probe-missing-compensation {a probe/openloop log without CI fails the run} -body {
    lassign [fake_search missing_ci {{12 ss_hot_rcmax probe/openloop ci_ff {}}}] code text state
    lassign [outcome $state 1 1] status reason detail
    list $status [string match "*at ss_hot_rcmax (probe/openloop)*no value printed for ci_ff*" $detail]
} -result {failed 1}

# The results table's rows of point INDEX in PHASE, by corner
proc result_rows {folder phase index} {
    set lines [split [string trim [vouch::spice::read_text [file join $folder results.tsv]]] \n]
    set header [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $header value [split $line \t] {
            dict set row $name $value
        }
        if {[dict get $row point] == $index && [dict get $row phase] == $phase} {
            dict set rows [dict get $row corner] $row
        }
    }
    return $rows
}

test sizing-results-bandwidth {bandwidth_hz and gbw_per_id_khz_ua of a row follow from its gain, gain-bandwidth, crossing and supply current} -body {
    lassign [fake_search bandwidth {}] code text state
    set row [dict get [result_rows [file join $sizing_root bandwidth] 1 0] tt]
    set gain [dict get $row gain_db]
    set crossing [dict get $row gbw_khz]
    set f3 [expr {500e3 / 10 ** ($gain / 20.0)}]
    set per_id [expr {$crossing / [dict get $row idd_ua]}]
    list $gain [dict get $row idd_ua] [near [dict get $row bandwidth_hz] $f3 2e-3] [near [dict get $row bandwidth_hz] 0.05 2e-3] \
        [near [dict get $row gbw_per_id_khz_ua] $per_id 2e-3] [near [dict get $row gbw_per_id_khz_ua] [expr {$crossing / 1.8}] 2e-3]
} -result {140 1.8 1 1 1 1}

test sizing-results-no-bandwidth {a corner whose openloop prints no gain_bw_khz gets - for its bandwidth, not a zero, and a corner without a crossing - for gbw_per_id} -body {
    lassign [fake_search no_bandwidth {{36 tt openloop gain_bw_khz {}} {36 ss_hot_rcmin openloop crossings 0}
        {36 ss_hot_rcmin openloop gbw_khz {}} {36 ss_hot_rcmin openloop pm_deg {}}}] code text state
    set rows [result_rows [file join $sizing_root no_bandwidth] 1 0]
    list [dict get $rows tt bandwidth_hz] [expr {[dict get $rows tt gbw_per_id_khz_ua] > 0}] \
        [dict get $rows ss_hot_rcmin gbw_per_id_khz_ua] [expr {[dict get $rows ss_hot_rcmin bandwidth_hz] > 0}]
} -result {- 1 - 1}

test sizing-results-roles {each sized role's operating-point columns read the design role built from it} -body {
    lassign [fake_search role_columns {}] code text state
    set row [dict get [result_rows [file join $sizing_root role_columns] 1 0] tt]
    set wrong {}
    dict for {sized read} $vouch::templates::baseband_amp::read_roles {
        foreach quantity [dict keys $vouch::search::op_quantities] {
            set want [fake_op_value $read $quantity]
            if {[dict get $row ${quantity}_$sized] != $want} {
                lappend wrong "${quantity}_$sized [dict get $row ${quantity}_$sized], not $want"
            }
        }
    }
    list [dict get $row id_na_mirror_n] [dict get $row gm_us_diode_p] [dict get $row margin_mv_pair] $wrong
} -result {700 1106 109 {}}

test sizing-results-crossing-roles {a crossing corner's row, which runs only probe/headroom, has - in the role columns} -body {
    lassign [fake_search crossing_roles {} "crossings {process ff temp 125 vdd 3.0}"] code text state
    set row [dict get [result_rows [file join $sizing_root crossing_roles] 1 0] ff_125c_3v0]
    list [dict get $row margin_mv] [dict get $row id_na_pair] [dict get $row bandwidth_hz]
} -result {90 - -}

test sizing-report-roles {the report names its decks first and holds the role table of every design role at each corner} -body {
    lassign [fake_search report_roles {}] code text state
    set report [vouch::spice::read_text [file join $sizing_root report_roles sizing.md]]
    set first [lindex [split $report \n] 2]
    set named [lmap deck {openloop noise supply probe/openloop probe/noise probe/headroom} {
        expr {[string first "`$deck`" $first] >= 0}
    }]
    set section [string range $report [string first "## Operating point by role" $report] end]
    set section [string range $section 0 [string first "## Against" $section]]
    set missing {}
    foreach corner {tt ss_hot_rcmax ss_hot_rcmin ff_cold_rcmax ff_cold_rcmin} {
        set start [string first "### $corner\n" $section]
        if {$start < 0} {
            lappend missing $corner
            continue
        }
        foreach role [amp::roles] {
            set line [regexp -inline -line "^\\| $role \\|.*\$" [string range $section $start end]]
            if {![llength $line]} {
                lappend missing "$corner $role"
            }
        }
    }
    list $named $missing [regexp -line {^\| vbdiff \| 1100 \| 1101\.000 \| 1102\.000 \|} $section]
} -result {{1 1 1 1 1 1} {} 1}

test sizing-sized-netlist {the output folder holds the chosen point's schematic from the design source's generator, without the wiring allowance} -body {
    lassign [fake_search netlist {}] code text state
    set folder [file join $sizing_root netlist]
    set chosen [lindex [dict get $state ranked] 0]
    set netlist [vouch::spice::read_text [file join $folder baseband_amp.spice]]
    set design [amp::load [file join $folder baseband_amp.tcl]]
    set lines [split $netlist \n]
    list [string match "* baseband_amp: generated by bin/vouch sweep *, point [dict get $chosen index], do not edit" [lindex $lines 0]] \
        [expr {[join [lrange $lines 1 end] \n] eq [join [lrange [split [amp::schematic $design x] \n] 1 end] \n]}] \
        [regexp -line {^CW_} $netlist]
} -result {1 1 0}

test sizing-sized-netlist-none {with no point kept no sized netlist is left behind} -body {
    set folder [file join $sizing_root none_netlist]
    file mkdir $folder
    write_text [file join $folder baseband_amp.spice] "* stale\n"
    lassign [fake_search none_netlist {{36 tt supply idd_ua 1.95} {12 tt supply idd_ua 1.97}}] code text state
    list $code [file exists [file join $folder baseband_amp.spice]]
} -result {1 0}

# Hand rules against the simulated figures (from the committed schematic's probe decks)

# The role table of probe/noise on the committed schematic at tt, run once
set role_figures {}
proc role_table {} {
    if {$::role_figures eq {}} {
        set ::role_figures [bench_run probe/noise cells/baseband_amp.spice benches/baseband_amp_devices.inc tt \
            [vouch::search::expected probe/noise] _roles]
    }
    return $::role_figures
}

proc pair_ratio {figures} {
    set tt [lindex [vouch::corners::pick [vouch::corners::read {}] tt] 0]
    vouch::templates::baseband_amp::gm_ratio [amp::load design/baseband_amp.tcl] pair $figures $tt [vouch::size::table {}]
}

# The check: the pair's gm/ID within 10 % of the EKV figure at its IC
proc pair_gm_holds {figures} {
    near [pair_ratio $figures] 1.0 0.1
}

test sizing-role-inputs {the EKV figure takes the pair's IC as built and n at tt from the committed I0 table} -body {
    set pair [dict get [amp::load design/baseband_amp.tcl] roles pair]
    set row [vouch::i0::at [vouch::size::table {}] sg13_hv_nmos tt [dict get $pair l]]
    set ic [expr {[vouch::units::number [dict get $pair id] id] * [dict get $pair l] / ([dict get $row i0] * [dict get $pair w] * [dict get $pair fingers])}]
    list [format %.4f $ic] [format %.4f [dict get $row n]]
} -result {0.0521 1.3656}

test sizing-role-pair {at tt the pair's printed gm/ID lies within 10 % of the EKV figure at its IC, and its ID is its current a finger within 2 %} -body {
    set figures [role_table]
    set pair [dict get [amp::load design/baseband_amp.tcl] roles pair]
    set finger [expr {[vouch::units::number [dict get $pair id] id] / [dict get $pair fingers]}]
    list [pair_gm_holds $figures] [format %.2f [pair_ratio $figures]] [near [expr {[dict get $figures op_pair_id_na] * 1e-9}] $finger 0.02]
} -result {1 1.09 1}

test sizing-role-other-gm {the check fails the gm of every other role in the pair's place} -body {
    set figures [role_table]
    set holding {}
    foreach role [amp::roles] {
        if {$role eq "pair"} {
            continue
        }
        if {[pair_gm_holds [dict replace $figures op_pair_gm_us [dict get $figures op_${role}_gm_us]]]} {
            lappend holding $role
        }
    }
    set holding
} -result {}

test sizing-role-doubled {the check fails the pair's gm doubled or halved} -body {
    set figures [role_table]
    set gm [dict get $figures op_pair_gm_us]
    lmap factor {2.0 0.5} {pair_gm_holds [dict replace $figures op_pair_gm_us [expr {$gm * $factor}]]}
} -result {0 0}

test sizing-role-window {a ratio just past 10 % either side fails and one just inside holds} -body {
    set figures [role_table]
    set ratio [pair_ratio $figures]
    set gm [dict get $figures op_pair_gm_us]
    lmap target {0.899 0.901 1.099 1.101} {
        pair_gm_holds [dict replace $figures op_pair_gm_us [expr {$gm * $target / $ratio}]]
    }
} -result {0 1 1 0}

test sizing-role-unreadable {a role table without the pair's gm, with a garbled ID or with a zero ID fails the check} -body {
    set figures [role_table]
    set messages {}
    foreach altered [list [dict remove $figures op_pair_gm_us] [dict replace $figures op_pair_id_na 20.7x] \
            [dict replace $figures op_pair_id_na 0]] {
        catch {pair_gm_holds $altered} message
        lappend messages $message
    }
    set messages
} -result {{the role table holds no op_pair_gm_us} {the role table's op_pair_id_na is '20.7x', not a number above 0} {the role table's op_pair_id_na is '0', not a number above 0}}

test sizing-hand-cmim {one cmim unit by the kit's area and edge capacitance matches C3 over its units at tt and ss_hot_rcmax within 1 %} -body {
    set design [amp::load design/baseband_amp.tcl]
    set wrong {}
    foreach corner {tt ss_hot_rcmax} {
        set figures [bench_run probe/openloop cells/baseband_amp.spice benches/baseband_amp_devices.inc $corner {c3_pf r1_kohm} _$corner]
        set settings [lindex [vouch::corners::pick [vouch::corners::read {}] [list $corner]] 0]
        set hand [expr {[vouch::templates::baseband_amp::cmim_unit [dict get $design cmim] $settings] * [dict get $design c3]}]
        if {![near [expr {[dict get $figures c3_pf] * 1e-12}] $hand 0.01]} {
            lappend wrong "$corner [dict get $figures c3_pf] pF against $hand F"
        }
    }
    set wrong
} -result {}

test sizing-hand-rhigh {one rhigh segment by sheet resistance times squares and its two ends matches R1 over its segments at tt within 2 %} -body {
    set design [amp::load design/baseband_amp.tcl]
    set figures [bench_run probe/openloop cells/baseband_amp.spice benches/baseband_amp_devices.inc tt {r1_kohm} _rhigh]
    set settings [lindex [vouch::corners::pick [vouch::corners::read {}] tt] 0]
    set hand [expr {[vouch::templates::baseband_amp::rhigh_segment [dict get $design rhigh] $settings] * [dict get $design r1]}]
    near [expr {[dict get $figures r1_kohm] * 1e3}] $hand 0.02
} -result 1

# The gate oxide of hv PMOS is 6.945 nm (toxo in the kit's sg13g2_moshv_parm.lib), so
# Cox = 3.9 e0 / tox = 4.97 fF/um2. In weak inversion the gate sees Cox W L (n - 1)/n to the
# bulk, and each edge about 10 nm of overlap.
test sizing-hand-ci {CI, C1 and the gates of M9, lies within 15 % of the cmim unit and M9's weak-inversion gate capacitance by hand at tt} -body {
    set design [amp::load design/baseband_amp.tcl]
    set settings [lindex [vouch::corners::pick [vouch::corners::read {}] tt] 0]
    set m9 [dict get $design roles m9]
    set cox [expr {3.9 * 8.854e-12 / 6.945e-9 * 1e-12}]
    set area [expr {[dict get $m9 w] * [dict get $m9 l] * [dict get $m9 fingers]}]
    set n [dict get [vouch::i0::at [vouch::size::table {}] sg13_hv_pmos tt [dict get $m9 l]] n]
    set overlap [expr {2 * 0.01 * [dict get $m9 w] * [dict get $m9 fingers] * $cox}]
    set hand [expr {[vouch::templates::baseband_amp::cmim_unit [dict get $design cmim] $settings] * [dict get $design c1] \
        + $cox * $area * ($n - 1) / $n + $overlap}]
    set figures [bench_run probe/openloop cells/baseband_amp.spice benches/baseband_amp_devices.inc tt {ci_ff gm_load_us} _ci]
    near [expr {[dict get $figures ci_ff] * 1e-15}] $hand 0.15
} -result 1

test sizing-hand-gm-load {gm of one load device lies within 20 % of the EKV figure at its IC at tt} -body {
    set design [amp::load design/baseband_amp.tcl]
    set load [dict get $design roles load]
    set current [vouch::units::number [dict get $load id] id]
    set sized [dict create type sg13_hv_pmos l [dict get $load l] w [expr {[dict get $load w] * [dict get $load fingers]}]]
    set settings [lindex [vouch::corners::pick [vouch::corners::read {}] tt] 0]
    set hand [vouch::templates::baseband_amp::hand_gm $sized $current $settings [vouch::size::table {}]]
    set figures [bench_run probe/openloop cells/baseband_amp.spice benches/baseband_amp_devices.inc tt {gm_load_us} _gm_load]
    near [expr {[dict get $figures gm_load_us] * 1e-6}] $hand 0.2
} -result 1

test sizing-hand-gm1 {the hand gm1 of the C3 rule lies within 20 % of the bench's gm1 at ss_hot_rcmax} -body {
    set sweep [vouch::search::load sweeps/baseband_amp_short.tcl $sizing_limits]
    set design [amp::load design/baseband_amp.tcl]
    set chosen {}
    foreach point [vouch::search::points $sweep] {
        lassign [vouch::search::design $sweep $point {}] built sizing
        if {[amp::devices $built] eq [amp::devices $design]} {
            set chosen [list $point $sizing]
        }
    }
    if {$chosen eq {}} {
        error "no point of the short sweep builds the committed design's roles"
    }
    lassign $chosen point sizing
    set settings [lindex [vouch::corners::pick [vouch::corners::read {}] ss_hot_rcmax] 0]
    set hand [vouch::templates::baseband_amp::hand_gm [dict get $sizing pair] [dict get $point split] $settings [vouch::size::table {}]]
    set figures [bench_run probe/openloop cells/baseband_amp.spice benches/baseband_amp_devices.inc ss_hot_rcmax {gm1_us} _gm1]
    near $hand [expr {[dict get $figures gm1_us] * 1e-6}] 0.2
} -result 1

# The chosen design against the committed one, and Vouch's figures against signoff's

set short_folder build/sweep/baseband_amp_short

test sizing-chosen-committed {the short search's chosen design is the committed design source, and it and the search's sized netlist regenerate the committed schematic} -body {
    set built [file join $short_folder baseband_amp.tcl]
    set netlist [file join $short_folder baseband_amp.spice]
    foreach path [list $built $netlist] {
        if {![file exists $path]} {
            error "$path is missing: run make size first"
        }
    }
    set folder [file join $sizing_root regenerated]
    file mkdir $folder
    exec tclsh cells/gen_baseband_amp.tcl $built [file join $folder baseband_amp.spice] [file join $folder devices.inc]
    set committed [vouch::spice::read_text cells/baseband_amp.spice]
    set below [lrange [split [vouch::spice::read_text $netlist] \n] 1 end]
    list [expr {[vouch::spice::read_text $built] eq [vouch::spice::read_text design/baseband_amp.tcl]}] \
        [expr {[vouch::spice::read_text [file join $folder baseband_amp.spice]] eq $committed}] \
        [expr {$below eq [lrange [split $committed \n] 1 end]}]
} -result {1 1 1}

# The rows of the short search's results for its chosen point in phase 2, by corner
proc chosen_rows {folder} {
    set ranked [split [string trim [vouch::spice::read_text [file join $folder ranked.txt]]] \n]
    set chosen [lindex [split [lindex $ranked 2] \t] 1]
    set lines [split [string trim [vouch::spice::read_text [file join $folder results.tsv]]] \n]
    set header [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $header value [split $line \t] {
            dict set row $name $value
        }
        if {[dict get $row point] eq $chosen && [dict get $row phase] == 2} {
            dict set rows [dict get $row corner] $row
        }
    }
    return $rows
}

# signoff sim prints a few figures of a bench; the rest stand in the ngspice log of its run folder
proc signoff_figures {bench corner} {
    exec signoff sim signoff/baseband_amp.toml $bench --corner $corner --schematic 2>@1
    set logs [glob -nocomplain build/signoff/baseband_amp.sim.$bench/spec/$bench/${corner}_*/run.log]
    if {[llength $logs] != 1} {
        error "signoff sim left [llength $logs] logs of $bench at $corner"
    }
    set log [lindex $logs 0]
    vouch::spice::figures $log [vouch::spice::read_text $log] {}
}

# The search's decks carry the wiring allowance and signoff's schematic does not, so the
# phase margin and the crossing are compared on Vouch's deck of the committed schematic alone,
# and the search's own rows only on the figures that the allowance leaves alone.
test sizing-second-simulation {Vouch's figures of the chosen point agree with signoff sim on the committed schematic at tt and ss_hot_rcmax} -body {
    set rows [chosen_rows $short_folder]
    set wrong {}
    foreach corner {tt ss_hot_rcmax} {
        if {![dict exists $rows $corner]} {
            error "the short search's results hold no phase-2 row of its chosen point at $corner"
        }
        set row [dict get $rows $corner]
        set open [signoff_figures openloop $corner]
        set noise [signoff_figures noise $corner]
        set supply [signoff_figures supply $corner]
        set bare [bench_run openloop cells/baseband_amp.spice benches/baseband_amp_devices.inc $corner {gbw_khz pm_deg} _bare_$corner]
        foreach {name ours theirs tolerance kind} [list \
            gain_db [dict get $row gain_db] [dict get $open gain_db] 0.5 absolute \
            pm_deg [dict get $bare pm_deg] [dict get $open pm_deg] 1.0 absolute \
            gbw_khz [dict get $bare gbw_khz] [dict get $open gbw_khz] 0.01 relative \
            vn_10k_nv [dict get $row vn_10k_nv] [dict get $noise vn_10k_nv] 0.01 relative \
            idd_ua [dict get $row idd_ua] [dict get $supply idd_ua] 0.01 relative] {
            set ok [expr {$kind eq "absolute" ? abs($ours - $theirs) <= $tolerance : [near $ours $theirs $tolerance]}]
            if {!$ok} {
                lappend wrong "$corner $name: Vouch $ours, signoff $theirs"
            }
        }
        if {[dict get $row pm_deg] >= [dict get $bare pm_deg]} {
            lappend wrong "$corner: the allowance left the phase margin at [dict get $row pm_deg] against [dict get $bare pm_deg] without it"
        }
    }
    set wrong
} -result {}
