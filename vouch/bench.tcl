# A deck of benches/ on a given schematic, laid out as signoff lays it out

namespace eval vouch::bench {
    variable folder benches
    variable devices_line {^\.include\s+baseband_amp_devices\.inc\s*$}
}

proc vouch::bench::path {bench} {
    variable folder
    set path [file join $vouch::root $folder $bench.sp]
    if {![file readable $path]} {
        error "bench $bench: $path not found"
    }
    return $path
}

# The name of a bench's files in its run folder: a probe deck's folder becomes part of the
# name, because a run folder holds no subfolders (probe/noise runs as probe_noise)
proc vouch::bench::run_name {bench} {
    string map {/ _} $bench
}

# The corner's library lines: MOS, rhigh and cmim at the corner's settings, and its temperature
proc vouch::bench::corner_lines {corner} {
    set res [expr {[dict exists $corner res] ? "res_[dict get $corner res]" : "res_typ"}]
    set cap [expr {[dict exists $corner cap] ? "cap_[dict get $corner cap]" : "cap_typ"}]
    list {*}[vouch::spice::corner_lines $corner] ".lib cornerRES.lib $res" ".lib cornerCAP.lib $cap"
}

# The deck of BENCH at CORNER (a dict of the limits file) on the schematic text CELL and
# the device list text DEVICES; a bench that reads no device list takes the deck as it is.
proc vouch::bench::deck {bench corner cell devices {cload 1p}} {
    variable devices_line
    set lines [list "* $bench at [dict get $corner name]"]
    lappend lines {*}[corner_lines $corner]
    lappend lines ".param vdd=[dict get $corner vdd] cload=$cload"
    lappend lines [string trimright $cell \n]
    set body [lrange [split [vouch::spice::read_text [path $bench]] \n] 1 end]
    set included 0
    foreach line $body {
        if {[regexp $devices_line $line]} {
            lappend lines [string trimright $devices \n]
            incr included
        } else {
            lappend lines $line
        }
    }
    if {$included > 1} {
        error "bench $bench reads its device list $included times"
    }
    join $lines \n
}
