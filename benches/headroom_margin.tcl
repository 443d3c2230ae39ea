#!/usr/bin/env tclsh
# Least VDS - VDSAT of every MOS device from the headroom bench's log and the netlist it simulated.
# usage: SIGNOFF_DIR=FOLDER tclsh benches/headroom_margin.tcl CELL

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require vouch

namespace eval headroom {
    variable mos_types {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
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

# The netlist's lines in lower case, with continuations joined and comments dropped
proc headroom::netlist_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        regsub {\s+(;|\$\s).*$} $line {} line
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist: continuation line '$line' follows no line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# The subcircuits as dicts of ports and instances (each its name, nets and type), and the
# global nets
proc headroom::read_netlist {text} {
    set circuits {}
    set globals {0}
    set current {}
    foreach line [netlist_lines $text] {
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            if {$current ne {}} {
                error "netlist: .subckt $name inside subcircuit $current"
            }
            if {$name eq {}} {
                error "netlist: .subckt without a name"
            }
            if {[dict exists $circuits $name]} {
                error "netlist: subcircuit $name is defined twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word] || $word eq "params:"} {
                    break
                }
                lappend ports $word
            }
            dict set circuits $name [dict create ports $ports instances {}]
            set current $name
        } elseif {$first eq ".ends"} {
            if {$current eq {}} {
                error "netlist: .ends outside a subcircuit"
            }
            set current {}
        } elseif {$first eq ".global"} {
            lappend globals {*}[lrange $words 1 end]
        } elseif {$current ne {} && [string index $first 0] in {x m}} {
            set instances [dict get $circuits $current instances]
            lappend instances [instance $words]
            dict set circuits $current instances $instances
        }
    }
    if {$current ne {}} {
        error "netlist: subcircuit $current has no .ends"
    }
    list $circuits $globals
}

# An X line's name, nets and subcircuit, or an M line's name, four nets and model
proc headroom::instance {words} {
    set name [lindex $words 0]
    if {[string index $name 0] eq "m"} {
        if {[llength $words] < 6} {
            error "netlist: MOS line '[join $words]' has fewer than four nets and a model"
        }
        return [list $name [lrange $words 1 4] [lindex $words 5]]
    }
    set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
    set plain [lsearch -all -inline -not -exact $plain params:]
    if {![llength $plain]} {
        error "netlist: instance $name names no subcircuit"
    }
    list $name [lrange $plain 0 end-1] [lindex $plain end]
}

# A net without its RC-piece suffix: VSS__a and VSS__b are VSS
proc headroom::whole_net {net} {
    regsub {__.*$} $net {} net
    return $net
}

# The MOS devices under subcircuit NAME, each as its four nets. NETS are the nets that
# its ports meet, and PATH names the instance, which keeps its own nets apart from others
# of the same name.
proc headroom::flat_devices {circuits globals name nets path trail} {
    variable mos_types
    if {$name in $trail} {
        error "netlist: subcircuit $name contains itself"
    }
    lappend trail $name
    set ports [dict get $circuits $name ports]
    if {[llength $ports] != [llength $nets]} {
        error "netlist: instance $path of $name has [llength $nets] nets for [llength $ports] ports"
    }
    set map {}
    foreach port $ports net $nets {
        set port [whole_net $port]
        if {![dict exists $map $port]} {
            dict set map $port $net
        }
    }

    set devices {}
    foreach instance [dict get $circuits $name instances] {
        lassign $instance instance_name instance_nets type
        set outer {}
        foreach net $instance_nets {
            set net [whole_net $net]
            if {[dict exists $map $net]} {
                lappend outer [dict get $map $net]
            } elseif {$net in $globals || $path eq {}} {
                lappend outer $net
            } else {
                lappend outer $path/$net
            }
        }
        if {$type in $mos_types} {
            if {[llength $outer] != 4} {
                error "netlist: MOS instance $instance_name in $name has [llength $outer] nets, not four"
            }
            lappend devices $outer
        } elseif {[dict exists $circuits $type]} {
            set inner [expr {$path eq {} ? $instance_name : "$path/$instance_name"}]
            lappend devices {*}[flat_devices $circuits $globals $type $outer $inner $trail]
        } elseif {[string index $instance_name 0] eq "m"} {
            error "netlist: MOS line $instance_name in $name has model $type, which is no MOS of the kit"
        }
    }
    return $devices
}

# The MOS devices of CELL and its dummies, whose four terminals lie on one net
proc headroom::netlist_counts {text cell} {
    lassign [read_netlist $text] circuits globals
    set cell [string tolower $cell]
    if {![dict exists $circuits $cell]} {
        error "netlist: no subcircuit $cell"
    }
    set ports [lmap port [dict get $circuits $cell ports] {whole_net $port}]
    set devices [flat_devices $circuits $globals $cell $ports {} {}]
    if {![llength $devices]} {
        error "netlist: $cell holds no MOS device"
    }
    set dummies 0
    foreach nets $devices {
        if {[llength [lsort -unique $nets]] == 1} {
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

# The figures of the log text LOG on the netlist text NETLIST of cell CELL
proc headroom::margin {log netlist cell} {
    set counts [netlist_counts $netlist $cell]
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
    set netlist [read_text [file join $folder cells.spice] "netlist"]
    set figures [margin $log $netlist [lindex $argv 0]]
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
