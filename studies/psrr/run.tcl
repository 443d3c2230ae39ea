#!/usr/bin/env tclsh
# The amplifier's PSRR at 100 Hz beside its open-loop differential and supply gains at 1 mHz and 100 Hz,
# on the committed schematic at the five locked corners.
# usage: tclsh studies/psrr/run.tcl [OUT_FOLDER]

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require vouch

set out [lindex $argv 0]
if {$out eq {}} {
    set out [file join $root build psrr]
}

set cell [vouch::spice::read_text [file join $root cells baseband_amp.spice]]
set devices [vouch::spice::read_text [file join $root benches baseband_amp_devices.inc]]
set corners [vouch::corners::read {}]

# One deck of FOLDER at a corner, through the deck builder that the search and the tests use
proc figures {folder bench corner expect} {
    global cell devices out
    set vouch::bench::folder $folder
    set deck [vouch::bench::deck $bench $corner $cell $devices]
    vouch::spice::run [file join $out [dict get $corner name] $bench] $bench $deck $expect
}

puts "Open-loop gain Ad and supply-to-output gain As in dB, and the follower's psrr_100_db"
puts [format "%-14s %9s %9s %9s %9s %9s %9s %9s" corner Ad_1m As_1m Ad-As_1m Ad_100 As_100 Ad-As_100 psrr_100]
foreach corner $corners {
    set open [figures [file join studies psrr] supply_gain $corner \
        {ad_1m_db supply_1m_db rejection_1m_db ad_100_db supply_100_db rejection_100_db}]
    set follower [figures benches psrr $corner psrr_100_db]
    puts [format "%-14s %9.2f %9.3f %9.2f %9.2f %9.3f %9.2f %9.2f" [dict get $corner name] \
        {*}[lmap name {ad_1m_db supply_1m_db rejection_1m_db ad_100_db supply_100_db rejection_100_db} {
            dict get $open $name
        }] [dict get $follower psrr_100_db]]
}
