#!/usr/bin/env tclsh
# Runs rules/layout_rules.py on every layout that make layout builds, or on those named.
# usage: tclsh rules/run.tcl [--rule NAME]... [LAYOUT | PATH.gds]...
# A LAYOUT is read from build/gds/LAYOUT.gds; each GDS's top cell is named as the file.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source design/groups.tcl

set rules {}
set layouts {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    if {$word eq "--rule"} {
        set argv [lassign $argv rule]
        lappend rules --rule $rule
    } else {
        lappend layouts $word
    }
}
if {![llength $layouts]} {
    foreach mag [lsort [glob -nocomplain layout/leaf/*.mag]] {
        lappend layouts [file rootname [file tail $mag]]
    }
    lappend layouts {*}[groups::names] cap_array r1_string
}

if {![info exists env(PYTHON_EXE)]} {
    puts "rules: PYTHON_EXE is not set; it must name a Python with the klayout module"
    exit 1
}

# Device groups of each tiled layout, from its design source
proc groups {layout} {
    if {$layout in [groups::names]} {
        set path design/baseband_amp.tcl
        set leaves {}
        dict for {group spec} [groups::cell $path [amp::load $path] $layout] {
            foreach leaf [list [dict get $spec unit] [dict get $spec dummy]] {
                if {$leaf ni $leaves} {
                    lappend leaves $leaf
                }
            }
        }
        return [list --group "$layout=[join $leaves ,]"]
    }
    if {[file exists layout/leaf/$layout.mag] || $layout in {cap_array r1_string}} {
        return {}
    }
    error "no device groups are known for $layout, a layout of the project"
}

set asked [expr {[llength $rules] ? [lmap {flag rule} $rules {set rule}] : {latchup wide_metal guard_ring}}]
set failed {}
foreach layout $layouts {
    if {[file extension $layout] eq ".gds"} {
        set gds $layout
        set layout [file rootname [file tail $gds]]
    } else {
        set gds build/gds/$layout.gds
    }
    puts "== $gds"
    # A GDS outside build/gds is a drawn case, with no groups of its own
    if {[file dirname [file normalize $gds]] ne [file normalize build/gds]} {
        set arguments {}
    } elseif {[catch {groups $layout} arguments]} {
        puts "rules: $arguments"
        lappend failed "$gds (device groups, so [join $asked {, }] did not run)"
        continue
    }
    set command [list $env(PYTHON_EXE) rules/layout_rules.py $gds $layout {*}$rules {*}$arguments]
    set code [catch {exec {*}$command 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    puts $text
    if {$code == 0} {
        continue
    }
    set broken [lsort -unique [regexp -all -inline -line {^violation \S+} $text]]
    if {[llength $broken]} {
        lappend failed "$gds ([join [lmap line $broken {lindex $line 1}] {, }])"
    } else {
        lappend failed "$gds ([join $asked {, }] did not run)"
    }
}

if {[llength $failed]} {
    puts "rules: FAIL [join $failed {; }]"
    exit 1
}
puts "rules: PASS on [llength $layouts] layouts"
