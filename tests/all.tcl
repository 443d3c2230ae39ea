#!/usr/bin/env tclsh
# Runs every tests/*.test file and exits non-zero on any failure outside tests/known_misses.

package require tcltest 2

# -file PATTERN runs only the test files whose names match it
set pattern *.test
if {[llength $argv] == 2 && [lindex $argv 0] eq "-file"} {
    set pattern [lindex $argv 1]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh tests/all.tcl \[-file PATTERN\]"
    exit 2
}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
file mkdir [file join $root build tests]
tcltest::configure -testdir $here -tmpdir [file join $root build tests] -verbose {error}

# Known misses: a test name a line, then its reason. The runner's own lists live in a
# namespace, because test files set globals of their own.
namespace eval all_tests {
    variable misses {}
    variable outcomes {}
}
set miss_file [file join $here known_misses]
if {[file exists $miss_file]} {
    set channel [open $miss_file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
            lappend all_tests::misses $name
        }
    }
    close $channel
}

# Each test is tallied by the change it makes to tcltest's counters
rename tcltest::test tcltest::RealTest
proc tcltest::test {name args} {
    variable numTests
    set failed_before $numTests(Failed)
    set skipped_before $numTests(Skipped)
    uplevel 1 [list tcltest::RealTest $name {*}$args]
    if {$numTests(Failed) > $failed_before} {
        lappend ::all_tests::outcomes [list $name fail]
    } elseif {$numTests(Skipped) > $skipped_before} {
        lappend ::all_tests::outcomes [list $name skip]
    } else {
        lappend ::all_tests::outcomes [list $name pass]
    }
}
namespace import tcltest::*

set files [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $files]} {
    puts "no test file matches $pattern"
    exit 1
}
foreach file $files {
    if {[catch {source $file} message]} {
        lappend all_tests::outcomes [list "[file tail $file] (loading)" fail]
        puts "ERROR in [file tail $file]: $message"
    }
}

set passed 0
set failed 0
set skipped 0
foreach outcome $all_tests::outcomes {
    lassign $outcome name result
    switch $result {
        pass {incr passed}
        skip {
            # a skipped test is never a pass here
            incr skipped
            incr failed
            puts "SKIPPED, counted as failed: $name"
        }
        fail {
            if {$name in $all_tests::misses} {
                puts "known miss: $name"
            } else {
                incr failed
                puts "FAILED: $name"
            }
        }
    }
}
foreach name $all_tests::misses {
    if {$pattern eq "*.test" && [lsearch -index 0 $all_tests::outcomes $name] < 0} {
        puts "known_misses names $name, which no test file holds"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
