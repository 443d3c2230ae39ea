# ngspice runner: one run folder a deck, one thread, every figure printed as name = value

namespace eval vouch::spice {
    # Lines that mean the run went wrong even where ngspice exits 0
    variable faults {
        {^\s*error\M}
        {^\s*warning from checkvalid}
        {simulation\(s\) aborted}
        {timestep too small}
        {iteration limit reached}
        {too many iterations without convergence}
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
    figures [file join $folder $name.sp] [run_log $folder $name $deck] $expect
}

# Runs DECK as run does and returns the log's text
proc vouch::spice::run_log {folder name deck} {
    set path [prepare $folder $name $deck]
    set code [catch {exec {*}[command $folder $name]} message]
    finish $path $code $message
}

# Starts DECK in the background and calls DONE with the outcome (0 and the log's
# text, or 1 and the reason) once ngspice exits; needs the event loop.
proc vouch::spice::launch {folder name deck done} {
    set path [prepare $folder $name $deck]
    set channel [open |[command $folder $name] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list vouch::spice::landed $channel $path $done]
}

proc vouch::spice::landed {channel path done} {
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    set outcome [catch {finish $path $code $message} result]
    {*}$done $outcome $result
}

proc vouch::spice::prepare {folder name deck} {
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
    return $path
}

# The shell stays until ngspice exits and holds the pipe that launch reads, so the pipe
# closes when the run ends; with exec, ngspice's redirection closed it at the start and
# the close in landed waited for the run with the event loop stopped. ngspice's stdout
# is line-buffered as under signoff, because its notes go to stderr at once and would
# otherwise land inside a line that was still in the buffer.
proc vouch::spice::command {folder name} {
    list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        sh -c {cd "$1" || exit 1; stdbuf -oL ngspice -b "$2" > "$3" 2>&1; exit $?} sh $folder $name.sp $name.log
}

# The log's text once ngspice has exited with CODE; a missing log or a failed run is an error
proc vouch::spice::finish {path code message} {
    set log [file rootname $path].log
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
    return $text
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
        set number [vouch::units::value [string trim $value]]
        if {$number eq {}} {
            error "$deck: unreadable value in line '$line'"
        }
        if {[dict exists $result $name]} {
            error "$deck: $name is printed twice"
        }
        dict set result $name $number
    }
    foreach name $expect {
        if {![dict exists $result $name]} {
            error "$deck: no value printed for $name"
        }
    }
    return $result
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames, whose scale is SCALE
# (v-sweep for a dc sweep) and must rise; returns each column's values by name.
proc vouch::spice::read_columns {path scale columns} {
    if {![file readable $path]} {
        error "$path: no data file"
    }
    set lines [split [string trim [read_text $path]] \n]
    if {[llength $lines] < 2} {
        error "$path: no data rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set names [list $scale {*}$columns]
    if {[llength $header] != [llength $names]} {
        error "$path: header has [llength $header] columns, expected [llength $names]"
    }
    foreach name $header want $names {
        if {$name ne $want} {
            error "$path: column $name where $want was expected"
        }
    }
    set result [dict create sweep {}]
    foreach name $columns {
        dict set result $name {}
    }
    set number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path: line $number has [llength $fields] fields"
        }
        vouch::units::require_plain $fields "$path: line $number: " " is not a number"
        foreach text $fields name [list sweep {*}$columns] {
            dict lappend result $name $text
        }
        if {$previous ne {} && [lindex $fields 0] <= $previous} {
            error "$path: line $number: the $scale column does not rise"
        }
        set previous [lindex $fields 0]
    }
    return $result
}
