# Input-pair design source and its generated schematic

source design/pair.tcl

proc generate {design output} {
    set code [catch {exec tclsh cells/gen_input_pair.tcl $design $output 2>@1} message]
    return [list $code $message]
}

# Rows of A, B and D read back from the instance names XA_r1c0 ...
proc schematic_rows {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cells {}
    foreach {- side row column} [regexp -all -inline -line {^X([ABD])_r(\d+)c(\d+) } $text] {
        dict set cells $row $column $side
    }
    set rows {}
    foreach row [lsort -integer [dict keys $cells]] {
        set line ""
        foreach column [lsort -integer [dict keys [dict get $cells $row]]] {
            append line [dict get $cells $row $column]
        }
        lappend rows $line
    }
    return $rows
}

proc count_lines {path pattern} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [llength [regexp -all -inline -line $pattern $text]]
}

test pair-schematic-pattern {the committed schematic has the design's pattern with a dummy at each row end} -body {
    set design [pair::load design/input_pair.tcl]
    set expected {}
    foreach row [dict get $design rows] {
        lappend expected D${row}D
    }
    expr {[schematic_rows cells/input_pair.spice] eq $expected}
} -result 1

test pair-schematic-fingers {the committed schematic has the design's finger count a side} -body {
    set design [pair::load design/input_pair.tcl]
    set fingers [dict get $design fingers]
    list [expr {[count_lines cells/input_pair.spice {^XA_\S+ D1 INP TAIL VSS }] == $fingers}] \
        [expr {[count_lines cells/input_pair.spice {^XB_\S+ D2 INN TAIL VSS }] == $fingers}]
} -result {1 1}

test pair-schematic-size {every finger has the design's W and L} -body {
    set design [pair::load design/input_pair.tcl]
    set size "w=[dict get $design w]u l=[dict get $design l]u ng=1"
    expr {[count_lines cells/input_pair.spice "^X\\S+ .* sg13_hv_nmos $size\$"] == [count_lines cells/input_pair.spice {^X}]}
} -result 1

test pair-other-design {a two-finger design gives its own pattern} -body {
    set output [makeFile {} fine.spice]
    lassign [generate tests/cases/pair_fine.tcl $output] code
    list $code [schematic_rows $output] [count_lines $output {^XA_}]
} -result {0 {DABBAD DBAABD} 4}

test pair-committed-fresh {the committed schematic equals a fresh generation} -body {
    set output [makeFile {} fresh.spice]
    generate design/input_pair.tcl $output
    set channel [open $output]
    set fresh [read $channel]
    close $channel
    set channel [open cells/input_pair.spice]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

foreach {case message} {
    missing       {design source not found}
    pair_garbled  {does not read as Tcl}
    pair_no_rows  {key 'rows' is missing}
    pair_letter   {holds a letter other than A and B}
    pair_count    {the rows hold 6 fingers of A, not 5}
    pair_off_centre {is not common-centroid}
    pair_lengths  {rows differ in length}
    pair_width    {w must be a positive number}
} {
    test pair-bad-$case "a bad design source ($case) fails the generator" -body {
        set output [file join [tcltest::temporaryDirectory] bad.spice]
        file delete $output
        lassign [generate tests/cases/$case.tcl $output] code text
        list $code [string match *$message* $text] [file exists $output]
    } -result {1 1 0}
}
