# ngspice runner: one run folder a deck, one thread, every figure printed as name = value

namespace eval vouch::spice {
    # Lines that mean the run went wrong even where ngspice exits 0
    variable faults {
        {^\s*error\M}
        {^\s*warning from checkvalid}
        {simulation\(s\) aborted}
        {timestep too small}
        {iteration limit reached}
        {singular matrix}
        {fatal error}
    }
}

proc vouch::spice::kit_folder {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file readable [file join $folder .spiceinit]]} {
        error "no ngspice set-up of ihp-sg13g2 under PDK_ROOT=$::env(PDK_ROOT)"
    }
    return $folder
}

# The library lines of one corner (process and temperature)
proc vouch::spice::corner_lines {corner} {
    set process [dict get $corner process]
    set temp [dict get $corner temp]
    return [list ".lib cornerMOShv.lib mos_$process" ".temp $temp"]
}

# Writes DECK into FOLDER as NAME.sp beside the kit's .spiceinit, runs it and returns
# the printed figures as a dict; every name in EXPECT must be among them.
proc vouch::spice::run {folder name deck {expect {}}} {
    if {![regexp -line {^\.control\s*$} $deck]} {
        error "$name: the deck has no .control section"
    }
    regsub -line {^\.control\s*$} $deck ".control\nset num_threads=1" deck

    file delete -force $folder
    file mkdir $folder
    file copy [file join [kit_folder] .spiceinit] $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set log [file join $folder $name.log]
    set command [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b "$2"} \
        sh $folder $name.sp > $log 2>@1]
    set code [catch {exec {*}$command} message options]
    if {![file readable $log]} {
        error "$path: ngspice left no log ($message)"
    }
    set text [read_text $log]
    if {$code} {
        set reason [first_fault $text]
        if {$reason eq {}} {
            set reason [lindex [split [string trim $text] \n] end]
        }
        error "$path: ngspice failed: $reason"
    }
    return [figures $path $text $expect]
}

proc vouch::spice::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc vouch::spice::first_fault {text} {
    variable faults
    foreach line [split $text \n] {
        foreach pattern $faults {
            if {[regexp -nocase $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return {}
}

# Reads name = value lines from a log; a fault line, a bad value, a repeated
# or a missing name is an error that names the deck and the line.
proc vouch::spice::figures {deck text expect} {
    set first [first_fault $text]
    if {$first ne {}} {
        error "$deck: $first"
    }
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![vouch::units::is_number $value]} {
            error "$deck: unreadable value in line '$line'"
        }
        if {[dict exists $result $name]} {
            error "$deck: $name is printed twice"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name $expect {
        if {![dict exists $result $name]} {
            error "$deck: no value printed for $name"
        }
    }
    return $result
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames; returns
# a dict from each expected column name to its list of values.
proc vouch::spice::read_columns {path columns} {
    if {![file readable $path]} {
        error "$path: no data file"
    }
    set lines [split [string trim [read_text $path]] \n]
    if {[llength $lines] < 2} {
        error "$path: no data rows"
    }
    set header [lindex $lines 0]
    if {[llength $header] != [llength $columns] + 1} {
        error "$path: header has [llength $header] columns, expected [expr {[llength $columns] + 1}]"
    }
    foreach name [lrange $header 1 end] want $columns {
        if {$name ne $want} {
            error "$path: column $name where $want was expected"
        }
    }
    set result [dict create sweep {}]
    foreach name $columns {
        dict set result $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "$path: line $number has [llength $line] fields"
        }
        foreach value $line name [list sweep {*}$columns] {
            if {![vouch::units::is_number $value]} {
                error "$path: line $number: '$value' is not a number"
            }
            dict lappend result $name [expr {double($value)}]
        }
    }
    return $result
}
