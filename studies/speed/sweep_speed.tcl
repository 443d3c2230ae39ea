#!/usr/bin/env tclsh
# Speed of Vouch's one-process bias search against the reference thesis's method, on the
# first COUNT points of a sweep (by default 20 of the short sweep) that the model can draw
# and that Vouch's search measures, one ngspice run at a time. Points left out are counted
# by reason; a failure of the thesis's method on a point that Vouch measures fails the bench.
# usage: tclsh studies/speed/sweep_speed.tcl [SWEEP_FILE] [COUNT] [OUT]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require vouch

lassign $argv path count out
if {$path eq {}} {
    set path [file join $root sweeps cascode_short.tcl]
}
if {$count eq {}} {
    set count 20
}
if {$out eq {}} {
    set out [file join build bench sweep_speed]
}

set sweep [vouch::sweep::load $path]
set name [dict get $sweep template]
set vdd $vouch::sweep::vdd
set half [expr {$vdd / 2.0}]

proc circuit {point sized} {
    global sweep name
    list "* $name, point [dict get $point index], the reference thesis's method" \
        {*}[vouch::sweep::circuit $sweep $point $sized device]
}

proc timed {script} {
    set started [clock microseconds]
    set result [uplevel 1 $script]
    list [expr {([clock microseconds] - $started) * 1e-6}] $result
}

# One dc sweep in its own ngspice run; returns the VBIAS whose VOUT lies nearest mid-supply
# and that VOUT, as the thesis's parse_dc does
proc thesis_dc {folder point sized start stop step} {
    global half
    set lines [circuit $point $sized]
    lappend lines .control "option numdgt=12" "dc VB $start $stop $step" "set wr_singlescale" "set wr_vecnames" \
        "wrdata dc.dat v(out)" .endc .end
    vouch::spice::run $folder dc [join $lines \n]\n
    set data [vouch::spice::read_columns [file join $folder dc.dat] v-sweep v(out)]
    set best {}
    foreach vbias [dict get $data sweep] vout [dict get $data v(out)] {
        if {$best eq {} || abs($vout - $half) < abs([lindex $best 1] - $half)} {
            set best [list $vbias $vout]
        }
    }
    return $best
}

proc thesis_method {folder point sized} {
    global half vdd
    set top [expr {$vdd - [dict get $point vbdiff]}]
    lassign [thesis_dc $folder $point $sized 0 $top 1e-3] vin vout
    foreach {width step} {1e-3 1e-6 1e-6 1e-9} {
        set start [expr {$vout < $half ? $vin - $width : $vin}]
        lassign [thesis_dc $folder $point $sized $start [expr {$start + $width}] $step] vin vout
    }
    set lines [circuit $point $sized]
    lappend lines "VB bias 0 $vin" .control "option numdgt=12" op "let vout = v(out)" "print vout" .endc .end
    set lines [lsearch -all -inline -not -glob $lines {VB bias 0 0}]
    set figures [vouch::spice::run $folder op [join $lines \n]\n vout]
    set lines [circuit $point $sized]
    lappend lines "VB bias 0 $vin" .control "ac $vouch::sweep::ac_sweep" "let gain_mag = mag(v(out))" \
        "set wr_singlescale" "set wr_vecnames" "wrdata ac.dat gain_mag" .endc .end
    set lines [lsearch -all -inline -not -glob $lines {VB bias 0 0}]
    vouch::spice::run $folder ac [join $lines \n]\n
    set curve [vouch::spice::read_columns [file join $folder ac.dat] frequency gain_mag]
    lassign [vouch::sweep::bandwidth [dict get $curve sweep] [dict get $curve gain_mag]] gain bandwidth
    list [dict get $figures vout] $gain
}

proc vouch_method {folder point sized} {
    global sweep
    set text [vouch::spice::run_log $folder point [vouch::sweep::deck $sweep $point $sized]]
    set record [vouch::sweep::measure $sweep $point $sized [file join $folder point.sp] $text [file join $folder ac.dat]]
    list [dict get $record vout] [dict get $record gain]
}

if {$name ne "cascode_n"} {
    puts stderr "the thesis's method here searches an NMOS stage only, not $name"
    exit 1
}
puts [format "%-6s %10s %10s %7s %14s %14s %10s" point vouch_s thesis_s ratio vouch_err_uv thesis_err_uv gain_ratio]
set totals {0.0 0.0}
set done 0
set left_out {}
foreach point [vouch::sweep::points $sweep] {
    if {$done == $count} {
        break
    }
    if {[catch {vouch::sweep::size_point $sweep $point {}} sized]} {
        dict incr left_out [vouch::sweep::classify $sized]
        continue
    }
    if {[catch {timed {vouch_method [file join $out vouch] $point $sized}} timing]} {
        dict incr left_out [vouch::sweep::classify $timing]
        continue
    }
    lassign $timing vouch_time vouch_result
    lassign [timed {thesis_method [file join $out thesis] $point $sized}] thesis_time thesis_result
    lassign $vouch_result vouch_vout vouch_gain
    lassign $thesis_result thesis_vout thesis_gain
    puts [format "%-6d %10.3f %10.3f %7.2f %14.3f %14.3f %10.6f" [dict get $point index] $vouch_time $thesis_time \
        [expr {$thesis_time / $vouch_time}] [expr {abs($vouch_vout - $half) * 1e6}] \
        [expr {abs($thesis_vout - $half) * 1e6}] [expr {$thesis_gain / $vouch_gain}]]
    lset totals 0 [expr {[lindex $totals 0] + $vouch_time}]
    lset totals 1 [expr {[lindex $totals 1] + $thesis_time}]
    incr done
}
if {$done < $count} {
    puts stderr "the sweep has only $done points that both methods can run, not $count"
    exit 1
}
lassign $totals vouch_total thesis_total
dict for {reason number} $left_out {
    puts "# left out: $number $reason"
}
puts [format "# %d points: Vouch %.2f s, the thesis's method %.2f s, ratio %.2f" $done $vouch_total $thesis_total \
    [expr {$thesis_total / $vouch_total}]]
