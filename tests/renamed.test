# The amplifier renamed as an extraction names it, and every signed-off deck on it against the schematic

source tests/bench.tcl
source tests/rename_netlist.tcl

set renamed_config signoff/baseband_amp.toml
set renamed_schematic cells/baseband_amp.spice
set renamed_tolerance 1e-5
# Two runs at a time, as CI has two cores
set renamed_workers 2

set renamed_folder [fresh_folder renamed]
set renamed_result [rename_netlist::rename [read_file $renamed_schematic "schematic"] $renamed_schematic]
set renamed_cell [write_text [file join $renamed_folder baseband_amp.spice] [dict get $renamed_result text]]
set no_devices [write_text [file join $renamed_folder no_devices.inc] {}]

# Reading a netlist back

# Instances of TEXT's subcircuit as a list of {name nodes model params}, R elements as {name nodes value}
proc netlist_elements {text} {
    set instances {}
    set resistors {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $words 0] {
            {^[Xx]} {
                set params [lsearch -all -inline $words *=*]
                set plain [lsearch -all -inline -not $words *=*]
                lappend instances [list [lindex $plain 0] [lrange $plain 1 end-1] [lindex $plain end] $params]
            }
            {^[Rr]} {
                lappend resistors [list [lindex $words 0] [lrange $words 1 2] [lindex $words 3]]
            }
        }
    }
    list $instances $resistors
}

proc model_counts {instances} {
    set counts {}
    foreach instance $instances {
        dict incr counts [lindex $instance 2]
    }
    lsort -stride 2 $counts
}

proc netlist_nets {instances} {
    set nets {}
    foreach instance $instances {
        lappend nets {*}[lindex $instance 1]
    }
    lsort -unique $nets
}

set original_elements [lindex [netlist_elements [read_file $renamed_schematic "schematic"]] 0]
lassign [netlist_elements [dict get $renamed_result text]] renamed_elements renamed_resistors

# The netlist

test renamed-counts {the renamed netlist holds as many devices of each kind as the schematic} -body {
    list [expr {[model_counts $original_elements] eq [model_counts $renamed_elements]}] \
        [llength [model_counts $renamed_elements]] [llength $renamed_resistors]
} -result {1 8 4}

test renamed-instance-names {instances are X0 to XN, and no original name is left} -body {
    set names [lmap instance $renamed_elements {lindex $instance 0}]
    set expected {}
    for {set index 0} {$index < [llength $original_elements]} {incr index} {
        lappend expected X$index
    }
    set words [string tolower [regexp -all -inline {\S+} [dict get $renamed_result text]]]
    set left {}
    foreach instance $original_elements {
        if {[string tolower [lindex $instance 0]] in $words} {
            lappend left [lindex $instance 0]
        }
    }
    list [expr {$names eq $expected}] $left
} -result {1 {}}

test renamed-instance-order {the renamed instances do not keep the schematic's order} -body {
    set first [lmap instance $original_elements {lrange $instance 1 end}]
    set second [lmap instance $renamed_elements {lrange $instance 1 end}]
    expr {$first ne $second}
} -result 1

test renamed-nets {every internal net but o1 and x has a new name, and the pins and labelled nets stay} -body {
    set original [netlist_nets $original_elements]
    set renamed [netlist_nets $renamed_elements]
    set internal [lsearch -all -inline -not -regexp $original {^(VDD|VSS|INP|INN|OUT|IBIAS|o1|x)$}]
    set kept {}
    foreach net $internal {
        if {$net in $renamed} {
            lappend kept $net
        }
    }
    set strange [lsearch -all -inline -not -regexp $renamed {^(VDD|VSS|INP|INN|OUT|IBIAS|o1|x|a[0-9]+|VSS__[0-9]+)$}]
    list $kept $strange [expr {"o1" in $renamed && "x" in $renamed}] \
        [expr {[llength [lsearch -all -regexp $renamed {^a[0-9]+$}]] == [llength $internal]}]
} -result {{} {} 1 1}

test renamed-pieces {exactly one dummy sits on the VSS pieces, each joined to VSS by 1 mOhm} -body {
    set on_pieces {}
    foreach instance $renamed_elements {
        if {[lsearch -regexp [lindex $instance 1] {__}] >= 0} {
            lappend on_pieces $instance
        }
    }
    set dummy [lindex $on_pieces 0]
    set stripped [lsort -unique [regsub -all {__[0-9]+} [lindex $dummy 1] {}]]
    set joins [lsort [lmap resistor $renamed_resistors {list {*}[lindex $resistor 1] [lindex $resistor 2]}]]
    list [llength $on_pieces] [lindex $dummy 2] $stripped [lsort -unique [lindex $dummy 1]] $joins
} -result {1 sg13_hv_nmos VSS {VSS__1 VSS__2 VSS__3 VSS__4} {{VSS__1 VSS 1m} {VSS__2 VSS 1m} {VSS__3 VSS 1m} {VSS__4 VSS 1m}}}

test renamed-same-circuit {mapped back, the renamed instances are the schematic's, pin order and parameters kept} -body {
    set back {}
    dict for {old new} [dict get $renamed_result nets] {
        dict set back $new $old
    }
    set renamed {}
    foreach instance $renamed_elements {
        set nodes [lmap node [lindex $instance 1] {
            expr {[dict exists $back $node] ? [dict get $back $node] : [regsub {__[0-9]+$} $node {}]}
        }]
        lappend renamed [list $nodes {*}[lrange $instance 2 end]]
    }
    set original [lmap instance $original_elements {lrange $instance 1 end}]
    expr {[lsort $renamed] eq [lsort $original]}
} -result 1

test renamed-seed {the same seed gives the same text, another seed another order} -body {
    set text [read_file $renamed_schematic "schematic"]
    set again [rename_netlist::rename $text $renamed_schematic $rename_netlist::default_seed]
    set other [rename_netlist::rename $text $renamed_schematic [expr {$rename_netlist::default_seed + 1}]]
    list [expr {[dict get $again text] eq [dict get $renamed_result text]}] \
        [expr {[lrange [split [dict get $other text] \n] 3 end] ne [lrange [split [dict get $renamed_result text] \n] 3 end]}]
} -result {1 1}

test renamed-header {the header names the script, the source and the seed} -body {
    lindex [split [dict get $renamed_result text] \n] 0
} -result "* baseband_amp: generated by tests/rename_netlist.tcl from cells/baseband_amp.spice with seed $rename_netlist::default_seed, do not edit"

# The script on its command line, on the schematic with one line changed
proc rename_case {name from to} {
    set text [read_file $::renamed_schematic "schematic"]
    if {[string first $from $text] < 0} {
        error "the schematic holds no '$from'"
    }
    set folder [fresh_folder renamed cases $name]
    set input [write_text [file join $folder in.spice] [string map [list $from $to] $text]]
    set output [file join $folder out.spice]
    set code [catch {exec tclsh tests/rename_netlist.tcl $input $output 2>@1} message]
    list $code [file exists $output] $message
}

test renamed-script {the script writes the renamed netlist from its command line} -body {
    set folder [fresh_folder renamed script]
    set output [file join $folder out.spice]
    exec tclsh tests/rename_netlist.tcl $renamed_schematic $output
    expr {[read_file $output "renamed netlist"] eq [dict get $renamed_result text]}
} -result 1

foreach {name from to wanted} {
    continuation {XM3_1 o1 vcasc d1 VSS sg13_hv_nmos w=5u l=3u ng=1} "XM3_1 o1 vcasc d1 VSS sg13_hv_nmos\n+ w=5u l=3u ng=1"
        {*in.spice:*: continuation line '+ w=5u l=3u ng=1' cannot be read*}
    element {XM3_1 o1 vcasc d1 VSS sg13_hv_nmos w=5u l=3u ng=1} {M3_1 o1 vcasc d1 VSS sg13_hv_nmos w=5u l=3u ng=1}
        {*in.spice:*: unknown element 'M3_1 o1 vcasc d1 VSS*}
    model {XC1_1 o1 VDD cap_cmim w=5u l=5u} {XC1_1 o1 VDD cap_mim w=5u l=5u}
        {*in.spice:*: unknown element 'XC1_1 o1 VDD cap_mim*model 'cap_mim' is not one of*}
    nodes {XM3_1 o1 vcasc d1 VSS sg13_hv_nmos} {XM3_1 o1 vcasc d1 sg13_hv_nmos}
        {*in.spice:*: XM3_1 has 3 nodes, sg13_hv_nmos has 4*}
    twice {XM3_2 o1 vcasc d1 VSS} {XM3_1 o1 vcasc d1 VSS}
        {*in.spice:*: instance XM3_1 is named twice*}
    outside {.ends} ".ends\nXM99 a b c VSS sg13_hv_nmos w=5u l=3u"
        {*in.spice:*: 'XM99 a b c VSS sg13_hv_nmos w=5u l=3u' outside the subcircuit*}
    ends {.ends} {}
        {*in.spice: .subckt baseband_amp has no .ends*}
    collision IBIAS a1
        {*the new net name a1 is a pin or a labelled net*}
    dummy {VSS VSS VSS VSS sg13_hv_nmos} {VSS VSS VSS VDD sg13_hv_nmos}
        {*no dummy, a MOS with all four terminals on VSS*}
} {
    test renamed-refuses-$name "a schematic with a $name fault fails the script and writes nothing" -body {
        lassign [rename_case $name $from $to] code written message
        list $code $written [string match $wanted $message] $message
    } -match glob -result {1 0 1 *}
}

test renamed-refuses-missing {a missing input fails the script} -body {
    set folder [fresh_folder renamed missing]
    set code [catch {exec tclsh tests/rename_netlist.tcl [file join $folder none.spice] [file join $folder out.spice] 2>@1} message]
    list $code $message
} -match glob -result {1 {*netlist */none.spice not found*}}

test renamed-refuses-seed {a seed that is not a whole number fails the script} -body {
    set folder [fresh_folder renamed seed]
    set code [catch {exec tclsh tests/rename_netlist.tcl $renamed_schematic [file join $folder out.spice] 1.5 2>@1} message]
    list $code $message
} -match glob -result {1 {*seed '1.5' is not a whole number*}}

# Comparing figures

# Each figure of one run that the other lacks or that differs by more than TOLERANCE of the larger
proc figure_disagreements {first second tolerance} {
    set found {}
    foreach name [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        if {![dict exists $second $name]} {
            lappend found "$name printed only on the schematic"
        } elseif {![dict exists $first $name]} {
            lappend found "$name printed only on the renamed netlist"
        } else {
            set one [dict get $first $name]
            set other [dict get $second $name]
            if {abs($one - $other) > $tolerance * max(abs($one), abs($other))} {
                lappend found "$name = $one on the schematic, $other on the renamed netlist"
            }
        }
    }
    return $found
}

test renamed-compare-limit {a figure just inside 1e-5 relative agrees, one just outside does not, in both orders} -body {
    list [figure_disagreements {g 100.0} {g 100.00099} 1e-5] [figure_disagreements {g 100.00099} {g 100.0} 1e-5] \
        [llength [figure_disagreements {g 100.0} {g 100.00101} 1e-5]] \
        [llength [figure_disagreements {g 100.00101} {g 100.0} 1e-5]] \
        [llength [figure_disagreements {g -100.0} {g -100.00101} 1e-5]]
} -result {{} {} 1 1 1}

test renamed-compare-zero {zero agrees with zero, and not with a small figure} -body {
    list [figure_disagreements {v 0} {v 0.0} 1e-5] [llength [figure_disagreements {v 0} {v 1e-12} 1e-5]]
} -result {{} 1}

test renamed-compare-names {a figure printed on one side only disagrees, either way} -body {
    list [figure_disagreements {a 1 b 2} {a 1} 1e-5] [figure_disagreements {a 1} {a 1 b 2} 1e-5]
} -result {{{b printed only on the schematic}} {{b printed only on the renamed netlist}}}

# Post commands, run as signoff runs them

# The name = number lines that COMMAND prints, run from the project's root with the log as
# run.log and the cell as cells.spice in FOLDER; a failed command or a garbled line is an error
proc post_figures {command folder log cell corner} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder run.log] $log
    write_text [file join $folder cells.spice] $cell
    set environment [list SIGNOFF_DIR=[file normalize $folder] SIGNOFF_CORNER=[dict get $corner name] \
        SIGNOFF_PROCESS=[dict get $corner process] SIGNOFF_TEMP=[dict get $corner temp] SIGNOFF_VDD=[dict get $corner vdd]]
    if {[catch {exec env {*}$environment sh -c $command 2>@1} text]} {
        error "post '$command' failed: $text"
    }
    vouch::spice::figures "post '$command'" $text {}
}

set post_script [write_text [file join $renamed_folder post.tcl] {
    set folder $env(SIGNOFF_DIR)
    foreach name {run.log cells.spice} {
        set channel [open [file join $folder $name]]
        set lines([file rootname $name]) [llength [split [string trim [read $channel]] \n]]
        close $channel
    }
    puts "log_lines = $lines(run)"
    puts "cell_lines = $lines(cells)"
    puts "corner_temp = $env(SIGNOFF_TEMP)"
    if {[llength $argv]} {
        puts [lindex $argv 0]
        exit [lindex $argv 1]
    }
}]
set tt_corner [lindex [vouch::corners::pick [vouch::corners::read {}] tt] 0]

test renamed-post {a post command reads the log and the cell from its folder and prints figures} -body {
    post_figures "tclsh $post_script" [file join $renamed_folder post ok] "one\ntwo\nthree\n" "a\nb\n" $tt_corner
} -result {log_lines 3.0 cell_lines 2.0 corner_temp 27.0}

test renamed-post-fails {a post command that exits non-zero is an error} -body {
    post_figures "tclsh $post_script 'margin_mv = 1' 1" [file join $renamed_folder post exit] "one\n" "a\n" $tt_corner
} -returnCodes error -match glob -result {post 'tclsh *post.tcl 'margin_mv = 1' 1' failed: *}

test renamed-post-garbled {a post command that prints an unreadable value is an error} -body {
    post_figures "tclsh $post_script 'margin_mv = lots' 0" [file join $renamed_folder post garbled] "one\n" "a\n" $tt_corner
} -returnCodes error -match glob -result {*unreadable value in line 'margin_mv = lots'*}

# The signed-off benches

# The benches of CONFIG whose cell is CELL, as a list of {name post}, post empty where none
proc signed_benches {config cell} {
    set benches {}
    foreach table [lindex [vouch::corners::tables $config bench] 1] {
        lassign $table where fields
        set bench {}
        foreach key {name deck cell post} {
            if {[dict exists $fields $key]} {
                if {![regexp {^"([^"]*)"$} [dict get $fields $key] -> value]} {
                    error "$where: $key is not a quoted string"
                }
                dict set bench $key $value
            } elseif {$key ne "post"} {
                error "$where: a bench has no $key"
            } else {
                dict set bench post {}
            }
        }
        if {[dict get $bench cell] ne $cell} {
            continue
        }
        if {[dict get $bench deck] ne "benches/[dict get $bench name].sp"} {
            error "$where: bench [dict get $bench name] has deck [dict get $bench deck], not benches/[dict get $bench name].sp"
        }
        lappend benches [list [dict get $bench name] [dict get $bench post]]
    }
    if {![llength $benches]} {
        error "$config lists no bench of $cell"
    }
    return $benches
}

set bench_cases [file join $renamed_folder toml]
file mkdir $bench_cases

test renamed-benches-read {the configuration's benches of a cell, with their post commands} -body {
    set path [write_text [file join $bench_cases post.toml] \
        "include = \"x.toml\"\n\[\[bench\]\]\nname = \"a\"\ndeck = \"benches/a.sp\"\ncell = \"amp\"\npost = \"tclsh p.tcl amp\"\n\n\[\[bench\]\]\nname = \"b\"\ndeck = \"benches/b.sp\"\ncell = \"pair\"\n\[\[spec\]\]\nname = \"c\"\n\[\[bench\]\]\nname = \"d\"\ndeck = \"benches/d.sp\"\ncell = \"amp\"\n"]
    signed_benches $path amp
} -result {{a {tclsh p.tcl amp}} {d {}}}

test renamed-benches-none {a configuration with no bench of the cell is an error} -body {
    set path [write_text [file join $bench_cases none.toml] "\[\[bench\]\]\nname = \"b\"\ndeck = \"benches/b.sp\"\ncell = \"pair\"\n"]
    signed_benches $path amp
} -returnCodes error -result "[file join $bench_cases none.toml] lists no bench of amp"

test renamed-benches-garbled {a bench with an unquoted value or no deck is an error} -body {
    set unquoted [write_text [file join $bench_cases unquoted.toml] "\[\[bench\]\]\nname = b\ndeck = \"benches/b.sp\"\ncell = \"amp\"\n"]
    set deckless [write_text [file join $bench_cases deckless.toml] "\[\[bench\]\]\nname = \"b\"\ncell = \"amp\"\n"]
    list [catch {signed_benches $unquoted amp} one] $one [catch {signed_benches $deckless amp} two] $two
} -match glob -result {1 {*: name is not a quoted string} 1 {*: a bench has no deck}}

test renamed-benches-listed {signoff lists the amplifier's benches, each with its deck} -body {
    set missing {}
    foreach bench [signed_benches $renamed_config baseband_amp] {
        if {![file readable benches/[lindex $bench 0].sp]} {
            lappend missing [lindex $bench 0]
        }
    }
    list [expr {[llength [signed_benches $renamed_config baseband_amp]] >= 9}] $missing
} -result {1 {}}

# Every run at once

# A pair finger's gate moved from INP to INN, on the renamed netlist
proc planted_gate {text} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^X[0-9]+ \S+ INP \S+ \S+ sg13_hv_nmos }]
    if {$index < 0} {
        error "the renamed netlist has no NMOS gate on INP"
    }
    lset lines $index [regsub { INP } [lindex $lines $index] { INN }]
    join $lines \n
}

set renamed_planted [write_text [file join $renamed_folder planted.spice] [planted_gate [dict get $renamed_result text]]]
set planted_bench psrr

# The deck of BENCH on CELL, with the device list only where the deck still reads one
proc renamed_deck {bench cell} {
    set reads [regexp -line $vouch::bench::devices_line [read_file [vouch::bench::path $bench] "bench"]]
    bench_deck $bench $cell [expr {$reads ? "benches/baseband_amp_devices.inc" : $::no_devices}] tt
}

# Figures by bench and view (schematic, renamed, planted), or the reason a run gave none
proc renamed_runs {} {
    global renamed_outcomes renamed_done
    if {[info exists renamed_outcomes]} {
        return $renamed_outcomes
    }
    set cells [dict create schematic $::renamed_schematic renamed $::renamed_cell planted $::renamed_planted]
    set jobs {}
    set posts {}
    foreach bench [signed_benches $::renamed_config baseband_amp] {
        lassign $bench name post
        dict set posts $name $post
        foreach view {schematic renamed} {
            dict set jobs [list $name $view] [list $name [renamed_deck $name [dict get $cells $view]]]
        }
    }
    dict set jobs [list $::planted_bench planted] \
        [list $::planted_bench [renamed_deck $::planted_bench [dict get $cells planted]]]

    vouch::pool::setup [file join $::renamed_folder pool] $::renamed_workers
    set renamed_done 0
    coroutine renamed_pool apply {{jobs} {
        set ::renamed_logs [list [catch {vouch::pool::run $jobs} result] $result]
        set ::renamed_done 1
    }} $jobs
    if {!$renamed_done} {
        vwait renamed_done
    }
    lassign $::renamed_logs code logs
    if {$code} {
        error "the pool failed: $logs"
    }

    set renamed_outcomes {}
    dict for {key outcome} $logs {
        lassign $key bench view
        lassign $outcome code text
        if {!$code} {
            set code [catch {
                set figures [vouch::spice::figures $bench.sp $text {}]
                set post [dict get $posts $bench]
                if {$post ne {}} {
                    set more [post_figures $post [file join $::renamed_folder post $bench $view] $text \
                        [read_file [dict get $cells $view] "cell"] $::tt_corner]
                    dict for {name value} $more {
                        if {[dict exists $figures $name]} {
                            error "$bench: $name is printed by the deck and by its post command"
                        }
                        dict set figures $name $value
                    }
                }
                set figures
            } text]
        }
        dict set renamed_outcomes $bench $view [list $code $text]
    }
    return $renamed_outcomes
}

# The disagreements of BENCH between the schematic and VIEW; a failed run is an error
proc bench_disagreements {bench {view renamed}} {
    set outcomes [dict get [renamed_runs] $bench]
    foreach side [list schematic $view] {
        lassign [dict get $outcomes $side] code result
        if {$code} {
            error "$bench on the $side netlist: $result"
        }
        if {![dict size $result]} {
            error "$bench on the $side netlist printed no figure"
        }
        set figures($side) $result
    }
    figure_disagreements $figures(schematic) $figures($view) $::renamed_tolerance
}

foreach bench [signed_benches $renamed_config baseband_amp] {
    set bench [lindex $bench 0]
    test renamed-bench-$bench "$bench prints the same figures on the renamed netlist as on the schematic" -body {
        bench_disagreements $bench
    } -result {}
}

test renamed-bench-planted "a pair finger's gate moved to INN moves some figure of $planted_bench" -body {
    expr {[llength [bench_disagreements $planted_bench planted]] > 0}
} -result 1

# The nominal offset is the residue of the op solve, about 0.4 uV against ngspice's default
# vntol of 1 uV, so a new device order moves it by a few percent. renamed-bench-offset keeps
# the 1e-5 window and is a listed miss; here it is held to the solver's own resolution.
set renamed_vntol_mv 1e-3

test renamed-offset-vntol {the nominal offset agrees on both netlists within ngspice's vntol} -body {
    set values {}
    foreach view {schematic renamed} {
        lassign [dict get [renamed_runs] offset $view] code figures
        if {$code} {
            error "offset on the $view netlist: $figures"
        }
        lappend values [dict get $figures vos_mv]
    }
    lassign $values schematic renamed
    list [expr {abs($schematic - $renamed) <= $renamed_vntol_mv}] [expr {abs($schematic) < $renamed_vntol_mv}]
} -result {1 1}
