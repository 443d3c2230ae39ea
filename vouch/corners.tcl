# The locked corners, read from the [[corner]] tables of the specification's limits file

namespace eval vouch::corners {}

proc vouch::corners::default_file {} {
    file join $vouch::root signoff baseband_amp.limits.toml
}

proc vouch::corners::read {{path {}}} {
    if {$path eq {}} {
        set path [default_file]
    }
    if {![file readable $path]} {
        error "limits file $path not found"
    }
    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line [split [vouch::spice::read_text $path] \n] {
        incr number
        set line [string trim [regsub {\s+#.*$|^#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners [finish $path $current]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![vouch::units::is_number $value]} {
            error "$path:$number: cannot read the value of $key"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [finish $path $current]
    }
    if {![llength $corners]} {
        error "$path holds no \[\[corner\]\] table"
    }
    return $corners
}

proc vouch::corners::finish {path corner} {
    foreach key {name process temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    if {![vouch::units::is_number [dict get $corner temp]]} {
        error "$path: corner [dict get $corner name] has a temperature that is not a number"
    }
    return $corner
}

# The corners of NAMES in the file's order; an unknown name is an error
proc vouch::corners::pick {corners names} {
    if {![llength $names]} {
        return $corners
    }
    set known [lmap corner $corners {dict get $corner name}]
    foreach name $names {
        if {$name ni $known} {
            error "unknown corner '$name' (known: [join $known {, }])"
        }
    }
    lmap corner $corners {
        if {[dict get $corner name] ni $names} continue
        set corner
    }
}
