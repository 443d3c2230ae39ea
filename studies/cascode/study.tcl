#!/usr/bin/env tclsh
# Writes the cascode study: the runs of make sweep-full held against the reference
# thesis's Tables 3.1, 3.2, 3.6 and 3.7.
# usage: tclsh studies/cascode/study.tcl [-runs DIR] [-speed FILE] [-thesis FILE] [-out FILE]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require vouch

set options [dict create runs build/sweep speed build/bench/sweep_speed_full.txt \
    thesis [file join $root studies cascode thesis_tables.tsv] out doc/cascode_study.md]
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh studies/cascode/study.tcl \[-runs DIR\] \[-speed FILE\] \[-thesis FILE\] \[-out FILE\]"
    exit 2
}
foreach {key value} $argv {
    set name [string range $key 1 end]
    if {![string match -* $key] || ![dict exists $options $name]} {
        puts stderr "unknown option $key"
        exit 2
    }
    dict set options $name $value
}

# The runs: a sweep file's name, its device, and what it holds
set runs {
    cascode_full   {device {hv NMOS} what {the full grid}}
    cascode_full_p {device {hv PMOS} what {the full grid}}
    cascode_zero   {device {hv NMOS} what {VBDIFF = 0 V}}
    cascode_zero_p {device {hv PMOS} what {VBDIFF = 0 V}}
}

# The compared tables: the thesis's title, the runs of each device, the figure ranked,
# and for Table 3.1 the least ID of the ranking its verdict reads (design review R9)
set tables {
    3.1 {title {highest gain} runs {cascode_full cascode_full_p} figure gain least_id 3.16e-6}
    3.2 {title {highest gain at VBDIFF = 0 V} runs {cascode_zero cascode_zero_p} figure gain}
    3.6 {title {highest GBW} runs {cascode_full cascode_full_p} figure gbw}
    3.7 {title {highest GBW per current} runs {cascode_full cascode_full_p} figure gbw_per_id}
}
set figure_names {gain gain gbw GBW gbw_per_id {GBW/ID}}
set top 20

proc fail {message} {
    puts stderr "cascode study: $message"
    exit 1
}

proc g {value} {
    format %.3g $value
}

proc size_text {w l} {
    return "[g $w]/[g $l]"
}

# The speed bench's summary: its last line and the points it left out
proc read_speed {path} {
    set left {}
    set summary {}
    if {![file readable $path]} {
        error "speed bench output $path not found"
    }
    foreach line [split [vouch::spice::read_text $path] \n] {
        if {[regexp {^# left out: ([0-9]+) (.+)$} $line -> count reason]} {
            lappend left "$count $reason"
        } elseif {[regexp {^# ([0-9]+) points: Vouch ([0-9.]+) s, the thesis's method ([0-9.]+) s, ratio ([0-9.]+)$} \
                $line -> points vouch thesis ratio]} {
            set summary [dict create points $points vouch $vouch thesis $thesis ratio $ratio]
        }
    }
    if {$summary eq {}} {
        error "$path has no summary line"
    }
    dict set summary left $left
    return $summary
}

if {[catch {
    set loaded {}
    foreach {name -} $runs {
        dict set loaded $name [vouch::study::read_run [file join [dict get $options runs] $name]]
    }
    set speed [read_speed [dict get $options speed]]
    set thesis [vouch::study::read_thesis [dict get $options thesis]]
    vouch::size::table {}
} message]} {
    fail $message
}

# The values each sweep input takes in a run, to find the point nearest a thesis row
proc grid {run} {
    set rows [concat [dict get $run results] [dict get $run failed]]
    set grid {}
    foreach key {vbdiff id ic_m1 ic_m2} {
        dict set grid $key [lsort -real -unique [lmap row $rows {dict get $row $key}]]
    }
    return $grid
}

proc nearest_linear {value list} {
    set best {}
    foreach candidate $list {
        if {$best eq {} || abs($candidate - $value) < abs($best - $value)} {
            set best $candidate
        }
    }
    return $best
}

proc same {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

# The point of RUN (whose GRID gives its inputs' values) nearest a thesis row: a results
# row, or a failed row with its reason
proc counterpart {run grid row} {
    set vbdiff [nearest_linear [dict get $row vbdiff_v] [dict get $grid vbdiff]]
    set id [vouch::study::nearest [expr {[dict get $row id_ua] * 1e-6}] [dict get $grid id]]
    set ic1 [vouch::study::nearest [dict get $row if1] [dict get $grid ic_m1]]
    set ic2 [vouch::study::nearest [dict get $row if2] [dict get $grid ic_m2]]
    foreach kind {results failed} {
        foreach candidate [dict get $run $kind] {
            if {[same [dict get $candidate vbdiff] $vbdiff] && [same [dict get $candidate id] $id] &&
                [same [dict get $candidate ic_m1] $ic1] && [same [dict get $candidate ic_m2] $ic2]} {
                return [list $kind $candidate]
            }
        }
    }
    error "no point of the run lies at VBDIFF $vbdiff, ID $id, IC $ic1 and $ic2"
}

proc region_text {counts total} {
    join [lmap pair $counts {
        lassign $pair name count
        format "%s (%d of %d)" $name $count $total
    }] ", "
}

proc id_list {rows key scale} {
    join [lmap value [lsort -real -unique [lmap row $rows {dict get $row $key}]] {g [expr {$value * $scale}]}] ", "
}

proc range_text {rows key} {
    set values [lsort -real [lmap row $rows {dict get $row $key}]]
    if {[lindex $values 0] == [lindex $values end]} {
        return [g [lindex $values 0]]
    }
    return "[g [lindex $values 0]] to [g [lindex $values end]]"
}

set lines {}
proc out {args} {
    global lines
    lappend lines {*}$args
}

out "# The cascode study: the reference thesis's Chapter 3 on SG13G2" "" \
    "Generated by \`studies/cascode/study.tcl\` (the last step of \`make sweep-full\`) from the runs below; do not edit. The thesis's rows are those that \`studies/cascode/take_thesis_tables.tcl\` took from its Tables 3.1 to 3.7, as printed." ""

out "## Runs" "" \
    "Each run is the thesis's experiment of its Figure 3.1 (Chapter 3, Cascode Experiment) on the kit's thick-oxide devices at tt and 27 °C, with VDD = 3.3 V, an ideal current source as load, and each role sized by the thesis's rule from the type's minimum L (0.45 µm hv NMOS, 0.4 µm hv PMOS) with a least W of 0.3 µm. The grid takes the thesis's ranges of IC (0.003 to 300 for each device) and ID (0.1 to 10 µA) at two points per decade, as the thesis did, and VBDIFF from 0.01 to 1 V at two points per decade where the thesis stepped 0 to 3 V by 0.1 V; a fixed run at VBDIFF = 0 V stands in for Table 3.2." "" \
    "| run | device | grid | points | ran | failed, by reason | time | finished |" \
    "|---|---|---|---|---|---|---|---|"
foreach {name info} $runs {
    set record [dict get $loaded $name record]
    set reasons [lmap {reason count} [dict get $record failures] {format "%d %s" $count $reason}]
    out [format "| \`%s\` | %s | %s | %d | %d | %d: %s | %s s on %d workers | %s |" [dict get $record file] \
        [dict get $info device] [dict get $info what] [dict get $record points] [dict get $record ran] \
        [dict get $record failed] [expr {[llength $reasons] ? [join $reasons ", "] : "none"}] \
        [dict get $record seconds] [dict get $record workers] [dict get $record finished]]
}
out "" [format "Speed (\`%s\`): on the first %d points of the full hv NMOS grid that the model can draw and that Vouch's search measures, the thesis's method (three .dc runs at 1 mV, 1 µV and 1 nV steps, then op, then ac, each its own ngspice run) took %s times as long as Vouch's one-process search: %s s against %s s, one ngspice run at a time.%s" \
    [dict get $options speed] [dict get $speed points] [dict get $speed ratio] [dict get $speed thesis] [dict get $speed vouch] \
    [expr {[llength [dict get $speed left]] ? " Left out on the way: [join [dict get $speed left] {, }]." : ""}]] ""

out "## What can and cannot be compared" "" \
    "The thesis ran at VDD = 5 V with L up to hundreds of µm. The kit's models stop at L = 10 µm and W = 0.3 µm, so a device needs W/L of at least 0.03, and at the thesis's lowest currents a device in strong inversion cannot be drawn: those points fail with \`out of model range\` and are counted above. VBDIFF ends at 1 V here against about 3 V in the thesis, so each thesis row is matched to the nearest point of our grid in ID, IC1 and IC2 (nearest in log) and in VBDIFF (nearest, at most 1 V). A thesis row has no counterpart where that point cannot be drawn or failed; the tables below give the reason. The inversion region is read at the thesis's grid value nearest the IC: weak under 0.1, strong over 10, moderate between. The verdict of each table asks whether the regions of M1 and M2 that most of its rows share agree with the thesis's: it holds, holds in part where our rows split evenly between the thesis's region and another, or differs." ""

set summary {}
foreach {number spec} $tables {
    set figure [dict get $spec figure]
    lassign [dict get $::vouch::study::figures $figure] column thesis_column
    set figure_name [dict get $figure_names $figure]
    set theirs [lmap row $thesis {
        if {[dict get $row table] ne $number} continue
        set row
    }]
    if {![llength $theirs]} {
        fail "the thesis table holds no row of Table $number"
    }
    out "## Table $number: [dict get $spec title]" ""

    # The rankings of each device, and for the verdict the one with the least ID if set
    set rankings {}
    foreach name [dict get $spec runs] {
        set rows [dict get $loaded $name results]
        dict set rankings $name all [vouch::study::top $rows $column $top]
        if {[dict exists $spec least_id]} {
            set kept [lmap row $rows {
                if {[dict get $row id] < [dict get $spec least_id] * (1 - 1e-6)} continue
                set row
            }]
            dict set rankings $name judged [vouch::study::top $kept $column $top]
        } else {
            dict set rankings $name judged [dict get $rankings $name all]
        }
    }

    set paragraph [format "The thesis's %d rows put M1 in %s inversion and M2 in %s inversion, at ID %s µA and VBDIFF %s V, with %s from %s." \
        [llength $theirs] [region_text [vouch::study::regions $theirs if1] [llength $theirs]] \
        [region_text [vouch::study::regions $theirs if2] [llength $theirs]] [id_list $theirs id_ua 1] \
        [range_text $theirs vbdiff_v] $figure_name [range_text $theirs $thesis_column]]
    set verdicts {}
    foreach name [dict get $spec runs] {
        set device [dict get $runs $name device]
        set judged [dict get $rankings $name judged]
        if {![llength $judged]} {
            lappend verdicts $device "cannot be compared"
            append paragraph " On $device no point ran, so the table cannot be compared."
            continue
        }
        set scope [expr {[dict exists $spec least_id] ? " at ID of at least [g [expr {[dict get $spec least_id] * 1e6}]] µA" : ""}]
        lassign [vouch::study::verdict $judged $theirs] word differences
        lappend verdicts $device $word
        append paragraph [format " Our top %d on %s%s put M1 in %s inversion and M2 in %s inversion, at ID %s µA and VBDIFF %s V, with %s from %s: the finding %s on %s" \
            [llength $judged] $device $scope \
            [region_text [vouch::study::regions $judged ic_m1] [llength $judged]] \
            [region_text [vouch::study::regions $judged ic_m2] [llength $judged]] \
            [id_list $judged id 1e6] [range_text $judged vbdiff] $figure_name [range_text $judged $column] $word $device]
        append paragraph [expr {[llength $differences] ? " ([join $differences {; }])." : "."}]
    }
    if {[dict exists $spec least_id]} {
        set name [lindex [dict get $spec runs] 0]
        set all [dict get $rankings $name all]
        append paragraph [format " Over every ID, the top %d on %s sit at ID %s µA with M1 in %s inversion and M2 in %s inversion." \
            [llength $all] [dict get $runs $name device] [id_list $all id 1e6] \
            [region_text [vouch::study::regions $all ic_m1] [llength $all]] \
            [region_text [vouch::study::regions $all ic_m2] [llength $all]]]
    }
    dict set summary $number [list [dict get $spec title] $verdicts]

    # Counterparts of the thesis's rows on hv NMOS, the thesis's own device
    set name [lindex [dict get $spec runs] 0]
    set run [dict get $loaded $name]
    set run_grid [grid $run]
    set none 0
    set counterpart_lines [list "| thesis VBDIFF (V) | ID (µA) | IC1 | IC2 | W1/L1 (µm) | W2/L2 (µm) | thesis $figure_name | our point | VBDIFF | ID (µA) | IC1 | IC2 | our $figure_name | why none |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $theirs {
        lassign [counterpart $run $run_grid $row] kind point
        set head [format "| %s | %s | %s | %s | %s | %s | %s |" [g [dict get $row vbdiff_v]] [g [dict get $row id_ua]] \
            [g [dict get $row if1]] [g [dict get $row if2]] [size_text [dict get $row w1_um] [dict get $row l1_um]] \
            [size_text [dict get $row w2_um] [dict get $row l2_um]] [g [dict get $row $thesis_column]]]
        set where [format " %d | %s | %s | %s | %s |" [dict get $point point] [g [dict get $point vbdiff]] \
            [g [expr {[dict get $point id] * 1e6}]] [g [dict get $point ic_m1]] [g [dict get $point ic_m2]]]
        if {$kind eq "results"} {
            lappend counterpart_lines "$head$where [g [dict get $point $column]] | |"
        } else {
            incr none
            set why [dict get $point reason]
            if {$why eq "out of model range"} {
                append why ": " [vouch::study::undrawable sg13_hv_nmos [dict get $point id] [dict get $point ic_m1] [dict get $point ic_m2]]
            } else {
                append why ": " [dict get $point detail]
            }
            lappend counterpart_lines "$head$where - | $why |"
        }
    }
    append paragraph [format " %d of the thesis's %d rows have no counterpart on hv NMOS; the reasons stand in the last column below." \
        $none [llength $theirs]]
    out $paragraph "" "### The thesis's rows and the nearest points on hv NMOS" "" {*}$counterpart_lines ""

    foreach name [dict get $spec runs] {
        foreach kind [expr {[dict exists $spec least_id] ? {judged all} : {all}}] {
            set ranking [dict get $rankings $name $kind]
            set scope [expr {$kind eq "judged" ? " at ID of at least [g [expr {[dict get $spec least_id] * 1e6}]] µA" : ""}]
            out "### [dict get $runs $name device], top [llength $ranking] by $figure_name$scope (\`[dict get $loaded $name record file]\`)" "" \
                "| rank | point | VBDIFF (V) | ID (µA) | IC1 | W1/L1 (µm) | IC2 | W2/L2 (µm) | regions | gain | BW (Hz) | GBW (Hz) | GBW/ID (Hz/µA) |" \
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
            set place 0
            foreach row $ranking {
                incr place
                out [format "| %d | %d | %s | %s | %s | %s | %s | %s | %s/%s | %s | %s | %s | %s |" $place [dict get $row point] \
                    [g [dict get $row vbdiff]] [g [expr {[dict get $row id] * 1e6}]] [g [dict get $row ic_m1]] \
                    [size_text [dict get $row w_m1] [dict get $row l_m1]] [g [dict get $row ic_m2]] \
                    [size_text [dict get $row w_m2] [dict get $row l_m2]] \
                    [vouch::study::region [dict get $row ic_m1]] [vouch::study::region [dict get $row ic_m2]] \
                    [g [dict get $row gain]] [g [dict get $row bw_hz]] [g [dict get $row gbw_hz]] [g [dict get $row gbw_per_ua]]]
            }
            out ""
        }
    }
}

out "## Summary" "" "| table | finding | hv NMOS | hv PMOS |" "|---|---|---|---|"
dict for {number entry} $summary {
    lassign $entry title verdicts
    out "| $number | $title | [dict get $verdicts {hv NMOS}] | [dict get $verdicts {hv PMOS}] |"
}

set channel [open [dict get $options out] w]
puts $channel [join $lines \n]
close $channel
puts "cascode study: wrote [dict get $options out]"
