# The locked corners, read from the [[corner]] tables of the specification's limits file

namespace eval vouch::corners {
    variable keys {name process temp vdd res cap hbt lib params}
    variable processes {tt ss ff sf fs}
}

proc vouch::corners::default_file {} {
    file join $vouch::root signoff baseband_amp.limits.toml
}

proc vouch::corners::read {{path {}}} {
    variable keys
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
            set inside [expr {[string map {" " "" \t ""} $line] eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$key ni $keys} {
            error "$path:$number: unknown corner key '$key'"
        }
        if {[dict exists $current $key]} {
            error "$path:$number: $key is given twice"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } else {
            set value [vouch::units::value $value]
            if {$value eq {}} {
                error "$path:$number: cannot read the value of $key"
            }
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [finish $path $current]
    }
    if {![llength $corners]} {
        error "$path holds no \[\[corner\]\] table"
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: corner names repeat ([join $names {, }])"
    }
    return $corners
}

proc vouch::corners::finish {path corner} {
    variable processes
    foreach key {name process temp} {
        if {![dict exists $corner $key]} {
            error "$path: a corner has no $key"
        }
    }
    set name [dict get $corner name]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "$path: corner name '$name' must be letters, digits and underscores"
    }
    if {[dict get $corner process] ni $processes} {
        error "$path: corner $name has process '[dict get $corner process]', not one of [join $processes {, }]"
    }
    set temp [dict get $corner temp]
    if {![vouch::units::is_number $temp] || $temp <= -273.15} {
        error "$path: corner $name has a temperature that is not a number above -273.15 C"
    }
    return $corner
}

# The corners of NAMES in the file's order; an unknown or repeated name is an error
proc vouch::corners::pick {corners names} {
    if {![llength $names]} {
        return $corners
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "corner names repeat: [join $names {, }]"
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
