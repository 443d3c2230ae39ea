# The cascode study: its readers of a sweep's run folder and of the thesis's rows, its
# ranking and regions, and the report written from a short run

lappend auto_path [pwd]
package require vouch

set study_root [file join [tcltest::temporaryDirectory] study]
file delete -force $study_root
file mkdir $study_root

# A copy of tests/cases/study_run with FILE's text changed by MAP, or with LINE added
proc damaged_run {name file map {line {}}} {
    set folder [file join $::study_root $name]
    file delete -force $folder
    file copy tests/cases/study_run $folder
    set path [file join $folder $file]
    set text [string map $map [vouch::spice::read_text $path]]
    if {$line ne {}} {
        append text $line\n
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test study-run {the case run reads three results, one failure and its record} -body {
    set run [vouch::study::read_run tests/cases/study_run]
    list [lmap row [dict get $run results] {dict get $row point}] \
        [lmap row [dict get $run failed] {dict get $row reason}] [dict get $run record points] \
        [dict get $run record failures]
} -result {{0 1 2} {{no bandwidth}} 4 {{no bandwidth} 1}}

test study-failed-in-results {a point that stands in the failed log and in the results fails} -body {
    vouch::study::read_run [damaged_run both failed.log {{point 3} {point 1}}]
} -returnCodes error -match glob -result {*point 1 stands in the results and in the failed log}

test study-unparsable-value {a value that is not a number fails} -body {
    vouch::study::read_run [damaged_run garbled results.tsv [list "0.3\t0.3\t3.65631" "0.3\t0.3\t3.6563x"]]
} -returnCodes error -match glob -result {*results.tsv:2: w_m1 '3.6563x' is not a number}

test study-short-row {a row with a field fewer than the header fails} -body {
    vouch::study::read_run [damaged_run short results.tsv [list "0.3\t0.3\t3.65631\t" "0.3\t0.3\t"]]
} -returnCodes error -match glob -result {*results.tsv:2: * fields where the header has *}

test study-missing-column {a results table without the gain column fails} -body {
    vouch::study::read_run [damaged_run no_gain results.tsv [list "\tgain\t" "\tagain\t"]]
} -returnCodes error -match glob -result {*results.tsv:1: the header has no column gain}

test study-unknown-reason {a failed-log line that names no known reason fails} -body {
    vouch::study::read_run [damaged_run reason failed.log [list "no bandwidth: no -3" "bandwidth low: no -3"]]
} -returnCodes error -match glob -result {*failed.log:1: unknown reason 'bandwidth low'}

test study-unparsable-failure {a failed-log line without its inputs fails} -body {
    vouch::study::read_run [damaged_run unread failed.log [list "point 3 vbdiff 0.3 id 1e-06 " "point 3 "]]
} -returnCodes error -match glob -result {*failed.log:1: cannot read *}

test study-count-mismatch {a run record whose point count disagrees with the files fails} -body {
    vouch::study::read_run [damaged_run count run.txt [list "points\t4" "points\t5"]]
} -returnCodes error -match glob -result {*3 results and 1 failed points, where the run record has 3 and 1 of 5}

test study-failed-count {a run record whose failed count disagrees with the log fails} -body {
    vouch::study::read_run [damaged_run failed_count run.txt [list "failed\t1" "failed\t2"]]
} -returnCodes error -match glob -result {*3 results and 1 failed points, where the run record has 3 and 2 of 4}

test study-leading-zero {a failed point written as 01 is point 1, which stands in the results too} -body {
    vouch::study::read_run [damaged_run zero failed.log {{point 3} {point 01}}]
} -returnCodes error -match glob -result {*point 1 stands in the results and in the failed log}

test study-reason-mismatch {a run record whose failures by reason disagree with the log fails} -body {
    vouch::study::read_run [damaged_run reasons run.txt [list "failed:no bandwidth" "failed:no convergence"]]
} -returnCodes error -match glob -result {*the failed log has * points for *, the run record *}

test study-record-missing {a run record without its time fails} -body {
    vouch::study::read_run [damaged_run no_time run.txt [list "seconds\t0.4\n" ""]]
} -returnCodes error -match glob -result {*has no seconds}

test study-missing-run {a run folder without its failed log fails} -body {
    set folder [damaged_run no_log run.txt {}]
    file delete [file join $folder failed.log]
    vouch::study::read_run $folder
} -returnCodes error -match glob -result {failed log * not found}

# Ranking: two rows of unequal gain in both orders, and two of equal gain in both orders

proc row {point gain} {
    dict create point $point gain $gain
}

test study-top-both-orders {two rows of unequal gain rank the same whichever comes first} -body {
    list [lmap row [vouch::study::top [list [row 4 10.0] [row 7 20.0]] gain 2] {dict get $row point}] \
        [lmap row [vouch::study::top [list [row 7 20.0] [row 4 10.0]] gain 2] {dict get $row point}]
} -result {{7 4} {7 4}}

test study-top-ties {two rows of equal gain keep the order of their points, whichever comes first} -body {
    list [lmap row [vouch::study::top [list [row 4 10.0] [row 7 10.0]] gain 2] {dict get $row point}] \
        [lmap row [vouch::study::top [list [row 7 10.0] [row 4 10.0]] gain 2] {dict get $row point}]
} -result {{4 7} {4 7}}

test study-top-count {the top one of three is the greatest} -body {
    dict get [lindex [vouch::study::top [list [row 1 5.0] [row 2 50.0] [row 3 25.0]] gain 1] 0] point
} -result 2

# Regions, read at the thesis's grid value nearest the IC: the edges lie at the geometric
# means sqrt(0.03 * 0.1) = 0.0548 and sqrt(10 * 30) = 17.3
foreach {ic expected} {0.054 weak 0.056 moderate 0.0948683 moderate 9.48683 moderate 17.0 moderate 17.6 strong 300 strong} {
    test study-region-$ic "IC = $ic lies in $expected inversion" -body {
        vouch::study::region $ic
    } -result $expected
}

proc ics {values} {
    lmap value $values {dict create ic_m1 $value}
}

test study-majority-both-orders {the region most rows share, whichever order they come in} -body {
    list [vouch::study::majority [ics {0.003 30 100}] ic_m1] [vouch::study::majority [ics {100 30 0.003}] ic_m1]
} -result {strong strong}

test study-majority-tie {a tie gives both regions} -body {
    vouch::study::majority [ics {0.003 30}] ic_m1
} -result {weak strong}

test study-majority-none {no rows give no region} -body {
    vouch::study::majority {} ic_m1
} -returnCodes error -result {no rows to take a region from}

test study-verdict-holds {rows whose regions agree with the thesis's hold} -body {
    vouch::study::verdict [list {ic_m1 3 ic_m2 94.87} {ic_m1 0.95 ic_m2 300}] [list {if1 3 if2 100} {if1 10 if2 300}]
} -result {holds {}}

test study-verdict-split {rows split evenly between the thesis's region and another hold in part} -body {
    vouch::study::verdict [list {ic_m1 0.003 ic_m2 1} {ic_m1 0.3 ic_m2 3}] [list {if1 0.003 if2 1} {if1 0.003 if2 3}]
} -result {{holds in part} {{M1 is split evenly between weak and moderate inversion, where the thesis's rows put it in weak inversion}}}

test study-verdict-thesis-split {one region of ours that lies among the thesis's two, split evenly, holds} -body {
    vouch::study::verdict [list {ic_m1 3 ic_m2 0.003} {ic_m1 9.49 ic_m2 0.0095}] [list {if1 3 if2 0.003} {if1 30 if2 0.01}]
} -result {holds {}}

test study-verdict-differs {rows with M2 in weak inversion differ from a thesis with M2 in strong} -body {
    vouch::study::verdict [list {ic_m1 3 ic_m2 0.003} {ic_m1 0.95 ic_m2 0.0095}] [list {if1 3 if2 100} {if1 10 if2 300}]
} -result {differs {{M2 sits mostly in weak inversion where the thesis's rows put it in strong inversion}}}

# Hand figure: at 0.316 uA and IC = 300, M2 at L = 10 um needs W = 0.316e-6 * 10 / (221.43e-9 * 300)
# = 0.0476 um, with the committed table's I0 of 221.43 nA at 10 um
test study-undrawable {the reason a thesis row at 0.3 uA and IC2 = 300 has no counterpart} -body {
    vouch::study::undrawable sg13_hv_nmos 3.16228e-7 3 300
} -result {M2: W = 0.0476 um at L = 10.0 um, under the minimum of 0.3 um}

test study-drawable {a point whose two roles can be drawn gives no reason} -body {
    vouch::study::undrawable sg13_hv_nmos 1e-5 0.3 30
} -result {}

# The thesis's rows

test study-thesis {the committed rows hold every row of Tables 3.1 to 3.7, with the figures as printed} -body {
    set rows [vouch::study::read_thesis studies/cascode/thesis_tables.tsv]
    list [llength $rows] [dict get [lindex $rows 0] gain] [dict get [lindex $rows end] gbw_per_ua]
} -result {122 1950000.0 1060000000.0}

test study-thesis-garbled {a thesis row with a garbled figure fails} -body {
    set path [file join $study_root thesis.tsv]
    set channel [open $path w]
    puts $channel [join $vouch::study::thesis_columns \t]
    puts $channel [join {3.1 2.4 0.3 3 300 3.0 7.7 3.0 687.5 1.95E+006x 6.37E+001 1.24E+008 4.14E+008} \t]
    close $channel
    vouch::study::read_thesis $path
} -returnCodes error -match glob -result "*thesis.tsv:2: gain '1.95E+006x' is not a number"

# The report from a short run standing in for all four runs

proc short_study {speed} {
    set runs [file join $::study_root runs]
    if {![file isdirectory $runs]} {
        exec tclsh bin/vouch sweep sweeps/cascode_short.tcl -j 2 -out [file join $runs cascode_full] 2>@1
        foreach name {cascode_full_p cascode_zero cascode_zero_p} {
            file copy [file join $runs cascode_full] [file join $runs $name]
        }
    }
    set out [file join $::study_root study.md]
    file delete $out
    set code [catch {exec tclsh studies/cascode/study.tcl -runs $runs -speed $speed -out $out 2>@1} text]
    list $code $text $out
}

test study-report {the report from a short run has each compared table, its verdicts and the speed} -body {
    lassign [short_study tests/cases/study_speed.txt] code text out
    set report [vouch::spice::read_text $out]
    list $code [regexp -all -line {^## Table 3\.[1267]: } $report] [regexp -all -line {^\| 3\.[1267] \| .* \| (holds|holds in part|differs|cannot be compared) \| (holds|holds in part|differs|cannot be compared) \|$} $report] \
        [string match {*took 4.50 times as long*} $report]
} -result {0 4 4 1}

test study-report-no-speed {a speed file without its summary line fails the report} -body {
    set path [file join $study_root speed.txt]
    set channel [open $path w]
    puts $channel "# left out: 3 out of model range"
    close $channel
    lassign [short_study $path] code text
    list $code [lindex [split $text \n] 0]
} -result [list 1 "cascode study: [file join $study_root speed.txt] has no summary line"]
