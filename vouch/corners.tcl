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
    set corners {}
    foreach table [lindex [tables $path corner] 1] {
        lassign $table - fields lines
        set corner {}
        dict for {key value} $fields {
            set where $path:[dict get $lines $key]
            if {$key ni $keys} {
                error "$where: unknown corner key '$key'"
            }
            if {[regexp {^"([^"]*)"$} $value -> text]} {
                set value $text
            } else {
                set value [vouch::units::value $value]
                if {$value eq {}} {
                    error "$where: cannot read the value of $key"
                }
            }
            dict set corner $key $value
        }
        lappend corners [finish $path $corner]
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

# The top-level keys of a TOML file of flat tables, and each [[NAME]] table as the place
# of its last line, its keys and each key's line number; values stay as written
proc vouch::corners::tables {path name} {
    if {![file readable $path]} {
        error "limits file $path not found"
    }
    set top {}
    set found {}
    set current {}
    set lines {}
    set inside 0
    set outside_top 0
    set number 0
    foreach line [split [vouch::spice::read_text $path] \n] {
        incr number
        set line [string trim [regsub {\s+#.*$|^#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend found [list "$path:$number" $current $lines]
            }
            set inside [expr {[string map {" " "" \t ""} $line] eq "\[\[$name\]\]"}]
            set outside_top 1
            set current {}
            set lines {}
            continue
        }
        if {$outside_top && !$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$inside} {
            if {[dict exists $current $key]} {
                error "$path:$number: $key is given twice"
            }
            dict set current $key $value
            dict set lines $key $number
        } else {
            dict set top $key $value
        }
    }
    if {$inside} {
        lappend found [list "$path:$number" $current $lines]
    }
    list $top $found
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
