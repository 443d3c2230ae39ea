# Runs a testbench of benches/ outside signoff: the corner's libraries, vdd and cload, the
# cell file, then the deck less its title, with its device list read in as signoff does.

lappend auto_path [pwd]
package require vouch
source rules/files.tcl

proc bench_deck {bench cell devices corner} {
    set corners [vouch::corners::read {}]
    set chosen [vouch::corners::pick $corners [list $corner]]
    set settings [lindex $chosen 0]
    set res [expr {[dict exists $settings res] ? "res_[dict get $settings res]" : "res_typ"}]
    set cap [expr {[dict exists $settings cap] ? "cap_[dict get $settings cap]" : "cap_typ"}]

    set lines [list "* $bench on [file tail $cell] at $corner"]
    lappend lines {*}[vouch::spice::corner_lines $settings]
    lappend lines ".lib cornerRES.lib $res" ".lib cornerCAP.lib $cap"
    lappend lines ".param vdd=[dict get $settings vdd] cload=1p"
    lappend lines [read_file $cell "cell file"]
    set body [lrange [split [read_file [file join benches $bench.sp] "bench"] \n] 1 end]
    foreach line $body {
        if {[regexp {^\.include\s+baseband_amp_devices\.inc\s*$} $line]} {
            lappend lines [read_file $devices "device list"]
        } else {
            lappend lines $line
        }
    }
    join $lines \n
}

# The figures that the bench prints, as a dict; every name in EXPECT must be among them
proc bench_run {bench cell devices {corner tt} {expect {}} {tag {}}} {
    set folder [file join [tcltest::temporaryDirectory] bench $bench$tag]
    vouch::spice::run $folder $bench [bench_deck $bench $cell $devices $corner] $expect
}

# The bench's log, as its path and its text
proc bench_log {bench cell devices {corner tt} {tag {}}} {
    set folder [file join [tcltest::temporaryDirectory] bench $bench$tag]
    set text [vouch::spice::run_log $folder $bench [bench_deck $bench $cell $devices $corner]]
    list [file join $folder $bench.log] $text
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}
