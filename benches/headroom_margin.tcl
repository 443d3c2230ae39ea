#!/usr/bin/env tclsh
# Least VDS - VDSAT of every MOS device from the headroom bench's log and the netlist it simulated.
# usage: SIGNOFF_DIR=FOLDER tclsh benches/headroom_margin.tcl CELL

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require vouch

namespace eval headroom {
    variable mos_model PSP103VA
    variable off_current 1e-9
    variable step_values {1.15 1.25 1.35 1.45 1.55 1.65 1.75 1.85 1.95 2.05 2.15}
    variable step_line {^headroom step at vin (\S+) V$}
    variable done_line {^headroom steps done$}
    variable block_line {^\s*(\S+): A simulator independent device loaded with OSDI\s*$}

}

proc headroom::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    vouch::spice::read_text $path
}

# Netlist

# A net without its RC-piece suffix: VSS__a and VSS__b are VSS
proc headroom::whole_net {net} {
    regsub {__.*$} $net {} net
    return $net
}

# NETLIST as vouch::netlist::read gives it, with every port and instance net cut to its
# whole net
proc headroom::whole_nets {netlist} {
    dict for {name circuit} [dict get $netlist circuits] {
        dict set circuit ports [lmap port [dict get $circuit ports] {whole_net $port}]
        dict set circuit instances [lmap instance [dict get $circuit instances] {
            dict set instance nets [lmap net [dict get $instance nets] {whole_net $net}]
        }]
        dict set netlist circuits $name $circuit
    }
    return $netlist
}

# The MOS devices of CELL and its dummies, whose four terminals lie on one net. Names are
# read in any case, and SOURCE names the netlist in the errors.
proc headroom::netlist_counts {text cell {source netlist}} {
    set netlist [whole_nets [vouch::netlist::read [string tolower $text] $source]]
    set devices [dict get [vouch::netlist::flatten $netlist [string tolower $cell]] devices]
    set dummies 0
    foreach device $devices {
        if {[llength [lsort -unique [dict get $device nets]]] == 1} {
            incr dummies
        }
    }
    dict create mos [llength $devices] dummies $dummies
}

# Log

# The steps of the log, each its input voltage and its devices' vds, vdss and ids. Any
# line that cannot be read inside a block of the MOS model fails, and so does a log
# without its final line.
proc headroom::read_steps {text} {
    variable step_line
    variable done_line
    variable block_line
    variable mos_model
    set lines [lmap line [split $text \n] {string trimright $line \r}]
    if {[lindex $lines end] eq {}} {
        set lines [lrange $lines 0 end-1]
    }
    set steps {}
    set done 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set fault [vouch::spice::first_fault $line]
        if {$fault ne {}} {
            error "log: the run failed: $fault"
        }

        if {[regexp $step_line $line -> vin]} {
            if {$done} {
                error "log: step line '$line' after the final line"
            }
            if {![vouch::units::is_number $vin]} {
                error "log: unreadable step line '$line'"
            }
            lappend steps [list $vin {}]
        } elseif {[regexp $done_line $line]} {
            if {$done} {
                error "log: the final line is printed twice"
            }
            set done 1
        } elseif {[regexp $block_line $line -> model]} {
            if {$model ne $mos_model} {
                set index [skip_block $lines $index]
                continue
            }
            if {![llength $steps] || $done} {
                error "log: a $mos_model block outside the steps"
            }
            lassign [read_block $lines $index] devices index
            lset steps end 1 [concat [lindex $steps end 1] $devices]
        } elseif {[string first $mos_model $line] >= 0 || [string match -nocase "*headroom step*" $line]
                || [regexp {^\s*(device|model|vds|vdss|ids)\s} $line]} {
            error "log: unreadable line '$line'"
        }
    }
    if {!$done} {
        error "log: no final line 'headroom steps done', so the log is cut short"
    }
    return $steps
}

# The index of the blank line that ends the block of another model at INDEX
proc headroom::skip_block {lines index} {
    variable mos_model
    while {[incr index] < [llength $lines]} {
        set line [lindex $lines $index]
        if {[string trim $line] eq {}} {
            return $index
        }
        if {[string first $mos_model $line] >= 0} {
            error "log: unreadable line '$line'"
        }
    }
    error "log: a block is cut short at the end of the log"
}

# The devices of the MOS block at INDEX, each {vds vdss ids}, and the index of its blank line
proc headroom::read_block {lines index} {
    variable mos_model
    set rows {}
    foreach label {device model vds vdss ids} {
        incr index
        if {$index >= [llength $lines]} {
            error "log: a $mos_model block is cut short before its $label row"
        }
        set line [lindex $lines $index]
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $label} {
            error "log: unreadable line '$line' in a $mos_model block, where its $label row belongs"
        }
        dict set rows $label [lrange $words 1 end]
    }
    set names [dict get $rows device]
    if {![llength $names]} {
        error "log: a $mos_model block names no device"
    }
    foreach label {model vds vdss ids} {
        if {[llength [dict get $rows $label]] != [llength $names]} {
            error "log: the $label row of the $mos_model block of [join $names {, }] has [llength [dict get $rows $label]] values for [llength $names] devices"
        }
    }
    incr index
    if {$index >= [llength $lines] || [string trim [lindex $lines $index]] ne {}} {
        error "log: the $mos_model block of [join $names {, }] does not end with a blank line"
    }

    set devices {}
    foreach name $names vds [dict get $rows vds] vdss [dict get $rows vdss] ids [dict get $rows ids] {
        foreach label {vds vdss ids} {
            if {![vouch::units::is_number [set $label]]} {
                error "log: unreadable $label '[set $label]' of $name"
            }
        }
        lappend devices [list $vds $vdss $ids]
    }
    list $devices $index
}

# Judging

# The least |VDS| - |VDSAT| in mV over every step and every device that carries more than
# the off current, with the counts of devices judged and passed over. COUNTS holds the
# netlist's MOS devices and dummies
proc headroom::judge {steps counts} {
    variable step_values
    variable off_current
    set least {}
    foreach wanted $step_values {
        if {![llength $steps]} {
            error "log: no step at vin $wanted V"
        }
        set steps [lassign $steps step]
        lassign $step vin devices
        if {abs($vin - $wanted) > 1e-6} {
            error "log: a step at vin $vin V where the one at $wanted V belongs"
        }
        set judged 0
        set off 0
        foreach device $devices {
            lassign $device vds vdss ids
            if {abs($ids) > $off_current} {
                incr judged
                set margin [expr {(abs($vds) - abs($vdss)) * 1e3}]
                if {$least eq {} || $margin < $least} {
                    set least $margin
                }
            } else {
                incr off
            }
        }
        if {$judged + $off != [dict get $counts mos]} {
            error "at vin $vin V the log lists [expr {$judged + $off}] MOS devices, where the netlist holds [dict get $counts mos]"
        }
        if {$off != [dict get $counts dummies]} {
            error "at vin $vin V $off devices carry 1 nA or less, where the netlist holds [dict get $counts dummies] dummies"
        }
    }
    if {[llength $steps]} {
        error "log: [llength $steps] steps beyond the one at vin [lindex $step_values end] V"
    }
    if {$least eq {}} {
        error "no device carries more than 1 nA at any step"
    }
    dict create margin_mv $least judged_devices $judged off_devices $off
}

# The figures of the log text LOG on the netlist text NETLIST of cell CELL, which SOURCE names
proc headroom::margin {log netlist cell {source netlist}} {
    set counts [netlist_counts $netlist $cell $source]
    judge [read_steps $log] $counts
}

proc headroom::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: SIGNOFF_DIR=FOLDER tclsh benches/headroom_margin.tcl CELL"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq {}} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    set log [read_text [file join $folder run.log] "log"]
    set path [file join $folder cells.spice]
    set figures [margin $log [read_text $path "netlist"] [lindex $argv 0] $path]
    puts "margin_mv = [format %.3f [dict get $figures margin_mv]]"
    puts "judged_devices = [dict get $figures judged_devices]"
    puts "off_devices = [dict get $figures off_devices]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main $argv} message]} {
        puts stderr "headroom_margin: $message"
        exit 1
    }
}
