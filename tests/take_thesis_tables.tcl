#!/usr/bin/env tclsh
# usage: tclsh tests/take_thesis_tables.tcl REFERENCE_TEXT > tests/fixtures/thesis_tables.tsv
# Copies the sizing columns of the reference thesis's Tables 3.1 to 3.7 from its text, as printed.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/take_thesis_tables.tcl REFERENCE_TEXT"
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
    lappend rows [join [list $table $vbdiff $id $if1 $if2 $w1 $l1 $w2 $l2] \t]
}

puts "# Taken by tests/take_thesis_tables.tcl from the reference thesis (Cahill, 2013), Tables 3.1 to 3.7, as printed."
puts [join {table vbdiff_v id_ua if1 if2 w1_um l1_um w2_um l2_um} \t]
puts [join $rows \n]
