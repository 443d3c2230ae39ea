# The input pair's pattern in the amplifier's design source, and its rows in pair_cascode

source tests/bench.tcl
source design/groups.tcl

set pair_design [amp::load design/baseband_amp.tcl]

# The pattern check on the committed design with ROWS as its pattern and, if given, FINGERS a side
proc pattern_check {rows {fingers {}}} {
    set design $::pair_design
    dict set design pattern $rows
    if {$fingers ne {}} {
        dict set design roles pair fingers $fingers
    }
    list [catch {amp::check_pattern design $design} message] $message
}

# Rows of letters of a schematic's instances XM1_r1c0 ..., as A for M1, B for M2, C for M3,
# E for M4 and D for a dummy
proc schematic_rows {path} {
    set places {}
    foreach {- device row column} [regexp -all -inline -line {^XM(\d|D)_r(\d+)c(\d+) } [read_file $path schematic]] {
        dict set places $row $column [string map {1 A 2 B 3 C 4 E} $device]
    }
    lmap row [lsort -integer [dict keys $places]] {
        join [lmap column [lsort -integer [dict keys [dict get $places $row]]] {dict get $places $row $column}] ""
    }
}

# Pattern check

test pair-pattern-committed {the committed pattern passes} -body {
    pattern_check [dict get $pair_design pattern]
} -result {0 {}}

foreach {name rows fingers message} {
    letter {ABBAAB BACBBA ABBAAB BAABBA} {} {*row 'BACBBA' holds a letter other than A and B*}
    lengths {ABBAAB BAABBA ABBAABAB BAAB} {} {*rows differ in length*}
    count {ABBAAB BAABBA ABBAAB BAABBA} 10 {*the rows hold 12 fingers of A, not 10 (the pair's fingers must fill whole patterns)}
    empty {} {} {*the pattern holds no rows*}
    a-left {ABBAAB BAABBA ABBAAB BAABAB} {} {*ABBAAB/BAABBA/ABBAAB/BAABAB is not common-centroid*}
    a-right {BABAAB BAABBA ABBAAB BAABBA} {} {*BABAAB/BAABBA/ABBAAB/BAABBA is not common-centroid*}
    a-above {AAAAAA BBBBBB AAAAAA BBBBBB} {} {*is not common-centroid*}
    a-below {BBBBBB AAAAAA BBBBBB AAAAAA} {} {*is not common-centroid*}
} {
    test pair-pattern-$name "a pattern with $name fails" -body {
        pattern_check $rows $fingers
    } -match glob -result [list 1 $message]
}

# Reading a design source

test pair-source-missing {a design source that is not there fails} -body {
    list [catch {pair::read_source [file join [tcltest::temporaryDirectory] nowhere.tcl] amp} message] \
        [string match "*design source not found" $message]
} -result {1 1}

test pair-source-garbled {a design source that is no Tcl fails} -body {
    set path [write_text [file join [tcltest::temporaryDirectory] garbled.tcl] "dict set amp pattern \"ABBA BAAB\n"]
    list [catch {pair::read_source $path amp} message] [string match "*does not read as Tcl*" $message]
} -result {1 1}

test pair-source-no-variable {a design source that sets no amp dict fails} -body {
    set path [write_text [file join [tcltest::temporaryDirectory] other.tcl] "dict set input_pair fingers 6\n"]
    list [catch {pair::read_source $path amp} message] [string match "*sets no amp dict" $message]
} -result {1 1}

# The pair in pair_cascode

test pair-schematic-pattern {cells/pair_cascode.spice holds the design's pattern with a dummy at each row end} -body {
    set rows [schematic_rows cells/pair_cascode.spice]
    set pattern [dict get $pair_design pattern]
    list [expr {[lrange $rows 0 end-1] eq [lmap row $pattern {string cat D $row D}]}] \
        [regexp {^D[CE]+D$} [lindex $rows end]]
} -result {1 1}

# The planted two-finger pair must still read as a design, so that signoff can build it
test pair-fault-two-fingers {the design source under pair_two_fingers.patch loads and deals AB over BA} -body {
    set folder [fresh_folder pair_two_fingers]
    file copy design [file join $folder design]
    exec patch -s -p1 -d $folder < tests/faults/pair_two_fingers.patch
    set path [file join $folder design baseband_amp.tcl]
    set design [amp::load $path]
    set pair [dict get [groups::cell $path $design pair_cascode] pair]
    set schematic [file join $folder pair_cascode.spice]
    exec tclsh cells/gen_groups.tcl $path pair_cascode $schematic
    list [dict get $design roles pair fingers] [dict get $pair rows] [lrange [schematic_rows $schematic] 0 end-1]
} -result {2 {AB BA} {DABD DBAD}}
