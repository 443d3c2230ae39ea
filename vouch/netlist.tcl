# Hierarchical SPICE netlists read into subcircuits and flattened into their MOS devices

namespace eval vouch::netlist {
    variable mos_models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
}

# The lines of TEXT, each as its place (SOURCE:LINE) and its text, with comments dropped
# and every + line joined to the line it continues
proc vouch::netlist::lines {text source} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s+(;|\$(\s|$)).*$} $line {} line
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$source:$number: continuation line '$line' follows no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $source:$number $line]
    }
    return $lines
}

# The words of a .subckt or instance line after its first, as the plain words and a dict of
# the parameters (keys in lower case) that follow them
proc vouch::netlist::split_words {words where line} {
    set plain {}
    set params [dict create]
    set marked 0
    foreach word $words {
        if {$marked || [dict size $params]} {
            if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
                error "$where: '$word' after the parameters of '$line'"
            }
            dict set params [string tolower $key] $value
        } elseif {[string tolower $word] eq "params:"} {
            set marked 1
        } elseif {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend plain $word
        }
    }
    list $plain $params
}

# The netlist TEXT as a dict of its source, its subcircuits, its global nets (0 among them)
# and the lines outside every subcircuit. A subcircuit holds its ports, params, where, its
# X and M instances (each name, nets, model, params and where) and its other elements and
# commands (each line and where). Names keep their case. A kit MOS model is given in lower
# case, and its instances must have four nets.
proc vouch::netlist::read {text source} {
    set circuits [dict create]
    set globals {0}
    set top {}
    set current {}
    foreach entry [lines $text $source] {
        lassign $entry where line
        regsub -all {\s*=\s*} $line = joined
        set words [regexp -all -inline {\S+} $joined]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne {}} {
                error "$where: .subckt [lindex $words 1] inside subcircuit $current"
            }
            lassign [split_words [lrange $words 1 end] $where $line] plain params
            set current [lindex $plain 0]
            if {$current eq {}} {
                error "$where: .subckt without a name"
            }
            if {[dict exists $circuits $current]} {
                error "$where: subcircuit $current is defined twice, first at [dict get $circuits $current where]"
            }
            set circuit [dict create ports [lrange $plain 1 end] params $params where $where]
            set instances {}
            set others {}
        } elseif {$first eq ".ends"} {
            if {$current eq {}} {
                error "$where: .ends outside a subcircuit"
            }
            set closed [lindex $words 1]
            if {$closed ne {} && $closed ne $current} {
                error "$where: .ends $closed closes subcircuit $current"
            }
            dict set circuits $current [dict merge $circuit [dict create instances $instances others $others]]
            set current {}
        } elseif {$first eq ".global"} {
            lappend globals {*}[lrange $words 1 end]
        } elseif {$first eq ".end"} {
            continue
        } elseif {$current eq {}} {
            lappend top [dict create line $line where $where]
        } elseif {[string index $first 0] in {x m}} {
            lappend instances [instance $words $where $line $current]
        } else {
            lappend others [dict create line $line where $where]
        }
    }
    if {$current ne {}} {
        error "[dict get $circuit where]: subcircuit $current has no .ends"
    }
    dict create source $source circuits $circuits globals $globals top $top
}

# An X or M line of subcircuit CIRCUIT as a dict of name, nets, model, params and where
proc vouch::netlist::instance {words where line circuit} {
    variable mos_models
    set name [lindex $words 0]
    lassign [split_words [lrange $words 1 end] $where $line] plain params
    set mos [expr {[string tolower [lindex $plain end]] in $mos_models}]
    if {[string match -nocase m* $name]} {
        if {![llength $plain]} {
            error "$where: MOS line $name in $circuit names no model"
        }
        if {!$mos} {
            error "$where: MOS line $name in $circuit has model [lindex $plain end], which is no MOS of the kit"
        }
    } elseif {![llength $plain]} {
        error "$where: instance $name in $circuit names no subcircuit"
    }
    set model [lindex $plain end]
    set nets [lrange $plain 0 end-1]
    if {$mos} {
        set model [string tolower $model]
        if {[llength $nets] != 4} {
            error "$where: MOS instance $name in $circuit has [llength $nets] nets, not four"
        }
    }
    dict create name $name nets $nets model $model params $params where $where
}

# Subcircuit CELL of NETLIST flattened, as a dict of its MOS devices and its instances of
# models that the netlist does not define (kit resistors and capacitors), each a dict as an
# instance of read gives it. Names are instance paths (xa/xm1), and a net inside an
# instance is named by its path too (xa/d1) unless it is a global net.
proc vouch::netlist::flatten {netlist cell} {
    set source [dict get $netlist source]
    if {![dict exists $netlist circuits $cell]} {
        error "$source: no subcircuit $cell"
    }
    set ports [dict get $netlist circuits $cell ports]
    set parts [walk $netlist $cell $ports {} [list $cell]]
    if {![llength [dict get $parts devices]]} {
        error "$source: $cell holds no MOS device"
    }
    return $parts
}

# The parts of subcircuit NAME as flatten gives them, where NETS are the nets its ports meet,
# PATH names the instance and TRAIL holds the subcircuits that contain it
proc vouch::netlist::walk {netlist name nets path trail} {
    variable mos_models
    set globals [dict get $netlist globals]
    set outer [dict create]
    foreach port [dict get $netlist circuits $name ports] net $nets {
        if {![dict exists $outer $port]} {
            dict set outer $port $net
        }
    }

    set devices {}
    set external {}
    foreach instance [dict get $netlist circuits $name instances] {
        set mapped [lmap net [dict get $instance nets] {
            if {[dict exists $outer $net]} {
                dict get $outer $net
            } elseif {$path eq {} || $net in $globals} {
                set net
            } else {
                set net $path/$net
            }
        }]
        set full [dict get $instance name]
        if {$path ne {}} {
            set full $path/$full
        }
        dict set instance name $full
        dict set instance nets $mapped
        set model [dict get $instance model]
        set where [dict get $instance where]

        if {$model in $mos_models} {
            lappend devices $instance
        } elseif {[dict exists $netlist circuits $model]} {
            if {$model in $trail} {
                error "$where: subcircuit $model contains itself"
            }
            set ports [dict get $netlist circuits $model ports]
            if {[llength $ports] != [llength $mapped]} {
                error "$where: instance $full of $model has [llength $mapped] nets for [llength $ports] ports"
            }
            set inner [walk $netlist $model $mapped $full [linsert $trail end $model]]
            lappend devices {*}[dict get $inner devices]
            lappend external {*}[dict get $inner external]
        } else {
            lappend external $instance
        }
    }
    dict create devices $devices external $external
}
