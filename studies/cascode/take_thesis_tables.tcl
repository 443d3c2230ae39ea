#!/usr/bin/env tclsh
# usage: tclsh studies/cascode/take_thesis_tables.tcl REFERENCE_TEXT > studies/cascode/thesis_tables.tsv
# Copies the sizing columns and the gain, bandwidth, GBW and GBW/ID of the reference thesis's
# Tables 3.1 to 3.7 from its text, as printed; a table without a column gives '-' there.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh studies/cascode/take_thesis_tables.tcl REFERENCE_TEXT"
    exit 2
}
set channel [open [lindex $argv 0]]
set lines [split [read $channel] \n]
close $channel

set wanted {V_{BDIFF} I_D i_{f1} i_{f2} W_1/L_1 W_2/L_2}
set table {}
set columns {}
set rows {}
foreach line $lines {
    if {[regexp {^Table (3\.[1-7]):} $line -> number]} {
        set table $number
        set columns {}
        continue
    }
    if {$table eq {}} {
        continue
    }
    set fields [split $line \t]
    if {$columns eq {}} {
        if {[lrange $fields 0 5] eq $wanted} {
            set columns $fields
        }
        continue
    }
    if {[llength $fields] != [llength $columns]} {
        # a blank or prose line ends the table
        set table {}
        continue
    }
    lassign $fields vbdiff id if1 if2 first second
    if {![regexp {^([0-9.]+)/([0-9.]+)$} $first -> w1 l1] || ![regexp {^([0-9.]+)/([0-9.]+)$} $second -> w2 l2]} {
        puts stderr "Table $table: cannot read '$line'"
        exit 1
    }
    set figures {}
    foreach name {Gain BW GBW {GBW/ I_D}} {
        set index [lsearch -exact $columns $name]
        if {$index < 0} {
            lappend figures -
            continue
        }
        set value [lindex $fields $index]
        if {![string is double -strict $value]} {
            puts stderr "Table $table: cannot read $name in '$line'"
            exit 1
        }
        lappend figures $value
    }
    lappend rows [join [list $table $vbdiff $id $if1 $if2 $w1 $l1 $w2 $l2 {*}$figures] \t]
}

puts "# Taken by studies/cascode/take_thesis_tables.tcl from the reference thesis (Cahill, 2013), Tables 3.1 to 3.7, as printed."
puts [join {table vbdiff_v id_ua if1 if2 w1_um l1_um w2_um l2_um gain bw_hz gbw_hz gbw_per_ua} \t]
puts [join $rows \n]
