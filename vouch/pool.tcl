# ngspice workers, one run folder each, for searches written as coroutines

namespace eval vouch::pool {
    variable free {}
    variable queue {}
}

proc vouch::pool::setup {folder workers} {
    variable free
    variable queue
    if {![string is integer -strict $workers] || $workers < 1} {
        error "the pool needs a whole number of workers of at least 1, not '$workers'"
    }
    set free {}
    for {set worker 1} {$worker <= $workers} {incr worker} {
        lappend free [file join $folder work w$worker]
    }
    set queue {}
}

# Runs JOBS, a dict of key and {name deck}, and returns a dict of key and {code text}:
# 0 and the log's text, or 1 and the reason. Only a coroutine can wait here. Each name
# becomes a file of a worker's run folder, so a name with a slash is refused.
proc vouch::pool::run {jobs} {
    variable queue
    dict for {key job} $jobs {
        set name [lindex $job 0]
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            error "run name '$name' is no plain file name"
        }
    }
    set caller [info coroutine]
    if {$caller eq {}} {
        error "vouch::pool::run waits for its runs, so it must be called from a coroutine"
    }
    dict for {key job} $jobs {
        lappend queue [list $caller $key {*}$job]
    }
    after 0 vouch::pool::dispatch
    set outcomes {}
    while {[dict size $outcomes] < [dict size $jobs]} {
        lassign [yield] key code text
        dict set outcomes $key [list $code $text]
    }
    return $outcomes
}

proc vouch::pool::dispatch {} {
    variable free
    variable queue
    while {[llength $queue] && [llength $free]} {
        set worker [lindex $free 0]
        set free [lrange $free 1 end]
        lassign [lindex $queue 0] caller key name deck
        set queue [lrange $queue 1 end]
        if {[catch {
            vouch::spice::launch $worker $name $deck [list vouch::pool::landed $worker $caller $key]
        } message]} {
            lappend free $worker
            after 0 [list $caller [list $key 1 $message]]
        }
    }
}

proc vouch::pool::landed {worker caller key code text} {
    variable free
    lappend free $worker
    after 0 [list $caller [list $key $code $text]]
    dispatch
}
