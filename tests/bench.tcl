# Runs a testbench of benches/ outside signoff, on a cell file and a device list, with
# the deck that Vouch's amplifier search builds (vouch::bench::deck).

lappend auto_path [pwd]
package require vouch
source rules/files.tcl

proc bench_deck {bench cell devices corner} {
    set settings [lindex [vouch::corners::pick [vouch::corners::read {}] [list $corner]] 0]
    set deck [vouch::bench::deck $bench $settings [read_file $cell "cell file"] [read_file $devices "device list"]]
    return "* $bench on [file tail $cell] at $corner\n[join [lrange [split $deck \n] 1 end] \n]"
}

# The figures that the bench prints, as a dict; every name in EXPECT must be among them.
# A probe deck is named by its path under benches/ (probe/headroom).
proc bench_run {bench cell devices {corner tt} {expect {}} {tag {}}} {
    set folder [file join [tcltest::temporaryDirectory] bench $bench$tag]
    vouch::spice::run $folder [vouch::bench::run_name $bench] [bench_deck $bench $cell $devices $corner] $expect
}

# The bench's log, as its path and its text
proc bench_log {bench cell devices {corner tt} {tag {}}} {
    set folder [file join [tcltest::temporaryDirectory] bench $bench$tag]
    set name [vouch::bench::run_name $bench]
    set text [vouch::spice::run_log $folder $name [bench_deck $bench $cell $devices $corner]]
    list [file join $folder $name.log] $text
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc within {value expected difference} {
    expr {abs($value - $expected) <= $difference}
}

# An empty folder under the tests' temporary folder, as a normalized path
proc fresh_folder {args} {
    set folder [file normalize [file join [tcltest::temporaryDirectory] {*}$args]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of benches/ with PATCH applied, under the test's temporary folder as NAME; set
# vouch::bench::folder to the result to run its decks
proc patched_benches {name patch} {
    set folder [file join [tcltest::temporaryDirectory] patched $name]
    file delete -force $folder
    file mkdir $folder
    file copy benches [file join $folder benches]
    exec patch -s -p1 -d $folder < $patch
    file join $folder benches
}
