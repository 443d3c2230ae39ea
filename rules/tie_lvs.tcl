#!/usr/bin/env tclsh
# Stands in for signoff's lvs on substrate-tie and NWell-tie pieces, which hold no device.
# The piece is extracted by Magic from its GDS and must hold no device and the schematic's ports,
# with the substrate or its NWell on one of them.
# usage: tclsh rules/tie_lvs.tcl CELL.gds CELL.spice [run folder]

source [file join [file dirname [file normalize [info script]]] files.tcl]

# A tied NWell joins its port's node and leaves no trace of itself in the .ext, where only an
# untied one is a node of its own (w_X_Y#, after its lower-left corner). So the extraction
# labels the NWell, and the .ext's equiv line names the node it joined.
set well_probe nwell_probe

# A netlist as a dict: name, ports and devices of its one subcircuit
proc parse_netlist {path what} {
    set subcircuits {}
    set devices {}
    set inside 0
    set number 0
    foreach line [split [read_file $path $what] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && !$inside && [llength $words] >= 2} {
            lappend subcircuits [list [lindex $words 1] [lsort [lrange $words 2 end]]]
            set inside 1
        } elseif {$first eq ".ends" && $inside} {
            set inside 0
        } elseif {$inside && [regexp {^[a-z]} $first]} {
            lappend devices [lindex $words 0]
        } else {
            error "$what $path line $number is not understood: $line"
        }
    }
    if {$inside} {
        error "$what $path has no .ends"
    }
    if {[llength $subcircuits] != 1} {
        error "$what $path holds [llength $subcircuits] subcircuits, not one"
    }
    lassign [lindex $subcircuits 0] name ports
    return [dict create name $name ports $ports devices $devices]
}

proc extract {gds cell folder} {
    if {![file readable $gds]} {
        error "layout $gds not found"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel "gds read [file normalize $gds]"
    puts $channel "load $cell"
    puts $channel "select top cell"
    puts $channel "select area nwell"
    puts $channel "if {\[lindex \[what -list\] 0\] ne {}} {"
    puts $channel "    box values {*}\[select bbox\]"
    puts $channel "    label $::well_probe FreeSans 0.1um 0 0 0 c nwell"
    puts $channel "}"
    puts $channel "select clear"
    puts $channel "extract all"
    puts $channel "ext2spice lvs"
    puts $channel "ext2spice -o [file normalize [file join $folder $cell.spice]]"
    puts $channel "quit -noprompt"
    close $channel
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl < /dev/null > extract.log 2>@1}]
    cd $here
    if {$failed} {
        error "magic failed on $gds, see [file join $folder extract.log]"
    }
    return [file join $folder $cell.spice]
}

# The node that Magic's extraction found the substrate on
proc substrate_node {path} {
    set text [read_file $path "extraction"]
    if {![regexp -line {^substrate "([^"]+)"} $text -> node]} {
        error "extraction $path names no substrate node"
    }
    return $node
}

# The names of the NWell's node in Magic's extraction, none where the piece has no NWell
proc well_names {path} {
    set text [read_file $path "extraction"]
    if {![regexp -line "^(node|equiv) .*\"$::well_probe\"" $text]} {
        return {}
    }
    set names [list $::well_probe]
    set grown 1
    while {$grown} {
        set grown 0
        foreach {-> first second} [regexp -all -line -inline {^equiv "([^"]+)" "([^"]+)"} $text] {
            if {($first in $names) != ($second in $names)} {
                lappend names [expr {$first in $names ? $second : $first}]
                set grown 1
            }
        }
    }
    return $names
}

proc check {gds schematic folder} {
    set cell [file rootname [file tail $gds]]
    set wanted [parse_netlist $schematic schematic]
    if {[dict get $wanted name] ne $cell} {
        error "schematic $schematic describes [dict get $wanted name], not $cell"
    }
    if {[llength [dict get $wanted devices]] > 0} {
        error "schematic $schematic holds devices, so it is no tie piece"
    }
    set found [parse_netlist [extract $gds $cell $folder] "extracted netlist"]
    if {[llength [dict get $found devices]] > 0} {
        error "$cell: the layout holds [llength [dict get $found devices]] devices, the schematic none"
    }
    if {[dict get $found ports] ne [dict get $wanted ports]} {
        error "$cell: the layout has ports {[dict get $found ports]}, the schematic {[dict get $wanted ports]}"
    }
    set ports [dict get $found ports]
    set substrate [substrate_node [file join $folder $cell.ext]]
    if {$substrate ni $ports} {
        set well [well_names [file join $folder $cell.ext]]
        if {![llength $well]} {
            error "$cell: the substrate is node $substrate, on no port, so the piece ties nothing"
        }
        set tied {}
        foreach name $well {
            if {$name in $ports} {
                lappend tied $name
            }
        }
        if {![llength $tied]} {
            error "$cell: the NWell is on no port, so the piece ties nothing"
        }
    }
    return "$cell: no device, ports {$ports} match"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2 || $argc > 3} {
        puts stderr "usage: tclsh rules/tie_lvs.tcl CELL.gds CELL.spice \[run folder\]"
        exit 2
    }
    lassign $argv gds schematic folder
    if {$folder eq ""} {
        set folder [file join build tie_lvs [file rootname [file tail $gds]]]
    }
    if {[catch {check $gds $schematic $folder} message]} {
        puts stderr "tie_lvs: $message"
        exit 1
    }
    puts "tie_lvs: $message"
}
