#!/usr/bin/env tclsh
# The committed schematic at the crossings: corners that the specification's ranges allow
# beyond the locked set.
# usage: tclsh studies/crossings/run.tcl [-j N] [--design-label TEXT] [--table FILE]
#            [--doc FILE --before FILE] [--out FOLDER]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require vouch
source [file join $root studies crossings report.tcl]

proc usage {message} {
    puts stderr "crossings: $message"
    puts stderr "usage: tclsh studies/crossings/run.tcl \[-j N\] \[--design-label TEXT\] \[--table FILE\] \[--doc FILE --before FILE\] \[--out FOLDER\]"
    exit 2
}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# Options

set options [dict create -j 4 --design-label {the current design} --table {} --doc {} --before {} \
    --out [file join $root build crossings]]
if {[llength $argv] % 2} {
    usage "every option takes a value"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        usage "unknown option $key"
    }
    dict set options $key $value
}
set workers [dict get $options -j]
if {![string is integer -strict $workers] || $workers < 1} {
    usage "-j needs a whole number of at least 1, not '$workers'"
}
if {([dict get $options --doc] eq {}) != ([dict get $options --before] eq {})} {
    usage "--doc and --before go together"
}
foreach key {--table --doc --before --out} {
    if {[dict get $options $key] ne {}} {
        dict set options $key [file normalize [dict get $options $key]]
    }
}

# The command as typed, for the generated files' first lines
proc quoted {word} {
    if {[regexp {^[A-Za-z0-9_./=+-]+$} $word]} {
        return $word
    }
    return '[string map {' '\\''} $word]'
}
set command [join [list tclsh studies/crossings/run.tcl {*}[lmap word $argv {quoted $word}]] { }]

proc git {args} {
    global root
    exec git -C $root {*}$args
}

# Run outcomes and processor time

set outcomes {}
set running 0
set queue {}

proc start {} {
    global queue running outcomes workers
    while {[llength $queue] && $running < $workers} {
        set queue [lassign $queue job]
        lassign $job key folder name deck
        if {[catch {vouch::spice::launch $folder $name $deck [list ::finished $key]} message]} {
            dict set outcomes $key [list 1 $message]
            continue
        }
        incr running
    }
}

proc finished {key code text} {
    global running outcomes total
    incr running -1
    dict set outcomes $key [list $code $text]
    set done [dict size $outcomes]
    if {$done % 10 == 0 || $done == $total} {
        puts stderr "crossings: $done of $total runs"
    }
    start
}

# Seconds of processor time of this process and of every child it has waited for
proc processor_seconds {} {
    set stat [vouch::spice::read_text /proc/self/stat]
    set fields [split [string trim [string range $stat [expr {[string last ) $stat] + 2}] end]]]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {11 12 13 14} {
        incr total [lindex $fields $index]
    }
    expr {double($total) / $ticks}
}

if {[catch {
    set started [clock milliseconds]
    set cell [vouch::spice::read_text [file join $root cells baseband_amp.spice]]
    set devices [vouch::spice::read_text [file join $root benches baseband_amp_devices.inc]]
    set context [crossings::context [file join $root signoff baseband_amp.toml] $cell $devices]
    set commit [git rev-parse --short HEAD]
    set changed [git diff --name-only HEAD -- cells/baseband_amp.spice benches studies/crossings/devices.sp]
    set before_text {}
    if {[dict get $options --before] ne {}} {
        set before_text [string trimright [vouch::spice::read_text [dict get $options --before]] \n]
    }

    # Decks
    set out [dict get $options --out]
    set runs [list {*}$crossings::benches $crossings::probe]
    foreach corner [crossings::corners] {
        set name [dict get $corner name]
        file delete -force [file join $out $name]
        foreach bench $runs {
            set deck [crossings::deck $bench $corner $cell $devices]
            lappend queue [list [list $name $bench] [file join $out $name $bench] $bench $deck]
        }
    }
    set total [llength $queue]

    start
    while {[dict size $outcomes] < $total} {
        vwait outcomes
    }

    # Records
    set records {}
    foreach corner [crossings::corners] {
        set name [dict get $corner name]
        set failures {}
        foreach bench $runs {
            lassign [dict get $outcomes [list $name $bench]] code text
            if {$code} {
                dict set failures $bench [regsub {^\S+\.sp: } $text {}]
            }
        }
        lappend records [crossings::crossing $corner [file join $out $name] $context $failures]
    }
    set table [crossings::table $records]
} message]} {
    fail $message
}

set design "commit $commit"
if {$changed ne {}} {
    append design " with uncommitted changes to [join [split $changed \n] {, }]"
}
set label [dict get $options --design-label]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[dict get $options --table] ne {}} {
    write_file [dict get $options --table] \
        "Generated by `$command` at $design on $label; do not edit.\n\n$table\n"
}

if {[dict get $options --doc] ne {}} {
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set processor [processor_seconds]
    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    set left {}
    foreach {name reason} [dict get $context left] {
        lappend left "The $name row is not judged, because $reason."
    }
    set rows {}
    foreach row [dict get $context rows] {
        set limit [expr {[dict exists $row min] ? "≥ [format %g [dict get $row min]]" : "≤ [format %g [dict get $row max]]"}]
        if {[dict exists $row unit]} {
            append limit " [dict get $row unit]"
        }
        set where {}
        dict for {key values} [dict get $row conditions] {
            set values [lmap value $values {format [expr {$key eq "temp" ? "%g" : "%.1f"}] $value}]
            set text "[join [lrange $values 0 end-1] {, }][expr {[llength $values] > 1 ? " or " : ""}][lindex $values end]"
            lappend where [expr {$key eq "temp" ? "$text °C" : "VDD $text V"}]
        }
        set count [llength [lmap corner [crossings::corners] {
            if {![crossings::applies $row $corner]} continue
            set corner
        }]]
        set where [expr {[llength $where] ? "[join $where {, }] ($count crossings)" : "every crossing"}]
        set from [expr {[dict exists $row included] ? "specification" : "project"}]
        lappend rows "| [dict get $row name] | [dict get $row figure] | $limit | $where | $from |"
    }
    set lines {}
    lappend lines "# Crossings of baseband_amp" ""
    lappend lines [format "Generated by `%s` on %s at %s, in %.0f s of processor time and %.0f s of wall time on %d workers. `make crossings` regenerates it, so do not edit it." \
        $command $date $design $processor $wall $workers] ""
    lappend lines [join [list \
        "The locked corners pair ss with 125 °C and ff with −40 °C at 3.3 V, so they never show a fast device hot." \
        "This study runs the committed schematic at [llength $records] corners beyond that set:" \
        "ss at −40 °C, ff at 125 °C with VDD at 3.0 V, rhigh and cmim in opposite directions at both process extremes," \
        "VDD at 3.0 V and 3.6 V at tt, ss_hot_rcmax and ff_cold_rcmin, and sf and fs at 27 °C and 125 °C." \
        "At each one the [join [lrange $crossings::benches 0 end-1] {, }] and [lindex $crossings::benches end] testbenches run with a 1 pF load," \
        "beside a probe deck of the study's own that gives every device's least VDS − VDSAT over an input common mode of 1.15 V to 2.15 V." \
        "The least device and its margin in the tables come from that probe."] { }] ""
    lappend lines "Each crossing is judged against the binding rows that hold there." ""
    lappend lines "| row | figure | limit | where | from |" "|---|---|---|---|---|" {*}$rows ""
    lappend lines [join [list \
        {*}$left \
        "The stretch rows are not judged, and the psrr, cmrr, slew and thd testbenches are not run." \
        "A run that failed, did not converge or printed an unreadable figure is marked FAILED and never counts as met."] { }] ""
    lappend lines "## [string toupper [string index $label 0]][string range $label 1 end]" "" $table ""
    lappend lines "## The design before the mend" "" $before_text
    write_file [dict get $options --doc] [join $lines \n]\n
}

puts $table
set failed 0
foreach record $records {
    if {[llength [dict get $record failed]]} {
        puts stderr "crossings: [dict get $record corner name]: [join [dict get $record failed] {; }]"
        incr failed
    }
}
if {$failed} {
    fail "$failed of [llength $records] crossings have a failed run"
}
