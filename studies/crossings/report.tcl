# Reading and judging the crossing study's run folders

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches headroom_margin.tcl]

namespace eval crossings {
    variable benches {openloop noise supply headroom}
    variable expect {
        openloop {gain_db gbw_khz pm_deg crossings}
        noise    {vn_1k_nv vn_10k_nv vn_100k_nv}
        supply   {idd_ua}
    }
    variable probe devices
    variable cell baseband_amp

    # name, process, temperature, VDD, rhigh and cmim corners
    variable conditions {
        ss_cold_rcmax     ss -40 3.3 wcs wcs
        ss_cold_rcmin     ss -40 3.3 bcs bcs
        ff_hot_rcmax_3v0  ff 125 3.0 wcs wcs
        ff_hot_rcmin_3v0  ff 125 3.0 bcs bcs
        ss_hot_rmin_cmax  ss 125 3.3 bcs wcs
        ss_hot_rmax_cmin  ss 125 3.3 wcs bcs
        ff_cold_rmin_cmax ff -40 3.3 bcs wcs
        ff_cold_rmax_cmin ff -40 3.3 wcs bcs
        tt_3v0            tt 27  3.0 typ typ
        tt_3v6            tt 27  3.6 typ typ
        ss_hot_rcmax_3v0  ss 125 3.0 wcs wcs
        ss_hot_rcmax_3v6  ss 125 3.6 wcs wcs
        ff_cold_rcmin_3v0 ff -40 3.0 bcs bcs
        ff_cold_rcmin_3v6 ff -40 3.6 bcs bcs
        sf_room           sf 27  3.3 typ typ
        fs_room           fs 27  3.3 typ typ
        sf_hot            sf 125 3.3 typ typ
        fs_hot            fs 125 3.3 typ typ
    }

    # The probe deck sweeps the input with dc, and the headroom bench solves an op at each
    # step, so their least margins differ by the solver's tolerance, 0.14 mV at tt, 125 C
    # and 3.0 V. A gap over 1 mV means one of them is wrong.
    variable agreement 1.0
}

# The crossings as corner dicts, in the order above
proc crossings::corners {} {
    variable conditions
    set result {}
    foreach {name process temp vdd res cap} $conditions {
        lappend result [dict create name $name process $process temp $temp vdd $vdd res $res cap $cap]
    }
    return $result
}

# The deck of a bench of benches/ or of the probe, laid out as signoff lays out a bench
proc crossings::deck {bench corner cell_text devices_text} {
    variable probe
    set saved $vouch::bench::folder
    if {$bench eq $probe} {
        set vouch::bench::folder [file join studies crossings]
    }
    set code [catch {vouch::bench::deck $bench $corner $cell_text $devices_text} deck]
    set vouch::bench::folder $saved
    if {$code} {
        error $deck
    }
    return $deck
}

# Specification rows

# The [[spec]] rows of a signoff configuration as dicts, those of the files it includes first
# and marked as included
proc crossings::read_rows {path {root {}}} {
    if {$root eq {}} {
        set root $vouch::root
    }
    if {![file readable $path]} {
        error "configuration $path not found"
    }
    lassign [vouch::corners::tables $path spec] top tables
    set rows {}
    foreach table $tables {
        lassign $table where fields lines
        set row {}
        dict for {key value} $fields {
            dict set row $key [toml_value $path:[dict get $lines $key] $key $value]
        }
        lappend rows [spec_row $where $row]
    }
    set result {}
    if {[dict exists $top include]} {
        foreach {- name} [regexp -all -inline {"([^"]*)"} [dict get $top include]] {
            set included [expr {[file pathtype $name] eq "relative" ? [file join $root $name] : $name}]
            foreach row [read_rows $included $root] {
                lappend result [dict replace $row included 1]
            }
        }
    }
    lappend result {*}$rows
}

proc crossings::toml_value {where key value} {
    if {[regexp {^"([^"]*)"$} $value -> text]} {
        return $text
    }
    if {$value in {true false}} {
        return $value
    }
    if {[regexp {^[\{\[]} $value]} {
        return $value
    }
    set number [vouch::units::value $value]
    if {$number eq {}} {
        error "$where: cannot read the value of $key"
    }
    return $number
}

proc crossings::spec_row {where row} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "$where: a spec row has no $key"
        }
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*\.[A-Za-z_][A-Za-z0-9_]*$} [dict get $row figure]]} {
        error "$where: row [dict get $row name] has figure '[dict get $row figure]', not bench.name"
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "$where: row [dict get $row name] has neither min nor max"
    }
    foreach key {min max} {
        if {[dict exists $row $key] && ![vouch::units::is_number [dict get $row $key]]} {
            error "$where: row [dict get $row name] has a $key that is not a number"
        }
    }
    return $row
}

# The binding rows of the amplifier that BENCHES give, and the others with the reason each
# is left out; stretch rows and other cells' rows are dropped without a word.
proc crossings::pick_rows {rows benches} {
    variable cell
    set judged {}
    set left {}
    foreach row $rows {
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            continue
        }
        if {![dict exists $row cell] || [dict get $row cell] ne $cell} {
            continue
        }
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench ni $benches} {
            set reason "the $bench testbench is not run at the crossings"
            if {[dict exists $row samples]} {
                append reason " (the row takes [format %g [dict get $row samples]] mismatch samples)"
            }
            lappend left $name $reason
            continue
        }
        set conditions [conditions $name [expr {[dict exists $row at] ? [dict get $row at] : {}}]]
        set other [lsearch -all -inline -not -regexp [dict keys $conditions] {^(temp|vdd|cload)$}]
        if {[llength $other]} {
            lappend left $name "it holds at [join $other {, }], which the crossings do not set"
            continue
        }
        if {[dict exists $conditions cload] && [dict get $conditions cload] ne "1p"} {
            lappend left $name "it holds at cload [dict get $conditions cload], where the decks load 1p"
            continue
        }
        lappend judged [dict replace $row conditions [dict remove $conditions cload]]
    }
    list $judged $left
}

# The inline table of a row's at = {...} as a dict of key and its list of values
proc crossings::conditions {name text} {
    set result {}
    set text [string trim $text]
    if {$text eq {}} {
        return $result
    }
    if {![regexp {^\{(.*)\}$} $text -> body]} {
        error "row $name: cannot read at = $text"
    }
    set pair {^\s*([A-Za-z_]+)\s*=\s*(\[[^]]*\]|"[^"]*"|[^,\s]+)\s*(?:,|$)}
    while {[string trim $body] ne {}} {
        if {![regexp $pair $body all key value]} {
            error "row $name: cannot read at = $text"
        }
        set body [string range $body [string length $all] end]
        if {[regexp {^\[(.*)\]$} $value -> items]} {
            set items [split $items ,]
        } else {
            set items [list $value]
        }
        set values {}
        foreach item $items {
            set item [string trim $item]
            if {[regexp {^"([^"]*)"$} $item -> text]} {
                lappend values $text
            } elseif {[vouch::units::is_number $item]} {
                lappend values [vouch::units::value $item]
            } else {
                error "row $name: cannot read '$item' in at = $text"
            }
        }
        dict set result $key $values
    }
    return $result
}

# True where CORNER meets every condition of ROW
proc crossings::applies {row corner} {
    if {![dict exists $row conditions]} {
        return 1
    }
    dict for {key values} [dict get $row conditions] {
        set value [dict get $corner $key]
        if {![llength [lmap allowed $values {if {abs($allowed - $value) > 1e-9} continue; set allowed}]]} {
            return 0
        }
    }
    return 1
}

# Device list and schematic

# The device list's amp_devices as group and OSDI path, alternating
proc crossings::device_paths {text} {
    set items {}
    foreach line [split $text \n] {
        if {[regexp {^\s*set\s+amp_devices\s*=\s*\((.*)\)\s*$} $line -> body]} {
            foreach item $body {
                if {$item ne {$amp_devices}} {
                    lappend items $item
                }
            }
        }
    }
    if {![llength $items] || [llength $items] % 2} {
        error "the device list holds no amp_devices of group and path pairs"
    }
    return $items
}

# The instance names of the amplifier's schematic, by their lower-case form
proc crossings::schematic_names {text} {
    variable cell
    set names {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^([Xx]\S+)} $line -> name]} {
            dict set names [string tolower $name] $name
        }
    }
    if {![dict size $names]} {
        error "the schematic holds no instance of $cell"
    }
    return $names
}

# A device's schematic name without its X, from its OSDI path (n.xdut.xm7_1.nsg13_hv_pmos)
proc crossings::device_name {path names} {
    if {![regexp {^n\.xdut\.(x[^.]+)\.n[a-z0-9_]+$} $path -> instance]} {
        error "device path '$path' is not an instance of xdut"
    }
    if {![dict exists $names $instance]} {
        error "device path '$path' names no instance of the schematic"
    }
    string range [dict get $names $instance] 1 end
}

# Everything the reader needs besides the logs
proc crossings::context {config cell_text devices_text} {
    variable benches
    lassign [pick_rows [read_rows $config] $benches] rows left
    if {![llength $rows]} {
        error "$config gives no binding row of the benches run"
    }
    set paths {}
    foreach {group path} [device_paths $devices_text] {
        lappend paths $path
    }
    dict create rows $rows left $left paths $paths names [schematic_names $cell_text] netlist $cell_text
}

# Logs

# A bench's figures, or why it has none; FAILURE is the runner's reason where the run failed.
# The headroom bench prints no figure of its own, so its margin is read from its log and
# NETLIST, the schematic it ran, as signoff's post step reads them.
proc crossings::read_bench {bench path {failure {}} {netlist {}}} {
    variable expect
    variable cell
    if {$failure ne {}} {
        return [dict create status failed reason "$bench: $failure"]
    }
    if {![file readable $path]} {
        return [dict create status failed reason "$bench: no log"]
    }
    set text [vouch::spice::read_text $path]
    if {$bench eq "headroom"} {
        if {[catch {headroom::margin $text $netlist $cell} figures]} {
            return [dict create status failed reason "$bench: $figures"]
        }
    } elseif {[catch {vouch::spice::figures $bench $text [dict get $expect $bench]} figures]} {
        return [dict create status failed reason $figures]
    }
    dict create status ok figures $figures
}

# The probe's lines as a dict of path and {margin_mv vds vgs}; every path of PATHS must be
# printed once, and no other
proc crossings::read_devices {path paths} {
    variable probe
    if {![file readable $path]} {
        error "$probe: no log"
    }
    set text [vouch::spice::read_text $path]
    set fault [vouch::spice::first_fault $text]
    if {$fault ne {}} {
        error "$probe: $fault"
    }
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^device\M} $line]} {
            continue
        }
        if {![regexp {^device (\S+) margin_mv = (\S+) vds = (\S+) vgs = (\S+)$} $line -> device margin vds vgs]} {
            error "$probe: unreadable line '$line'"
        }
        set values [lmap text [list $margin $vds $vgs] {vouch::units::value $text}]
        if {{} in $values} {
            error "$probe: unreadable value in line '$line'"
        }
        if {$device ni $paths} {
            error "$probe: $device is not in the device list"
        }
        if {[dict exists $result $device]} {
            error "$probe: $device is printed twice"
        }
        dict set result $device $values
    }
    foreach device $paths {
        if {![dict exists $result $device]} {
            error "$probe: no line for $device"
        }
    }
    return $result
}

# The device of least margin and that margin; the first of equal ones
proc crossings::least_device {devices} {
    set least {}
    dict for {device values} $devices {
        set margin [lindex $values 0]
        if {$least eq {} || $margin < [lindex $least 1]} {
            set least [list $device $margin]
        }
    }
    if {$least eq {}} {
        error "no device to pick from"
    }
    return $least
}

# Judging

# One crossing's record from its run folder (FOLDER/BENCH/BENCH.log); FAILURES holds the
# runner's reason for each run that failed
proc crossings::crossing {corner folder context {failures {}}} {
    variable benches
    variable probe
    variable agreement
    set record [dict create corner $corner benches {} misses {} failed {}]
    foreach bench $benches {
        set result [read_bench $bench [file join $folder $bench $bench.log] [failure $failures $bench] \
            [dict get $context netlist]]
        dict set record benches $bench $result
        if {[dict get $result status] ne "ok"} {
            dict lappend record failed [dict get $result reason]
        }
    }

    set failure [failure $failures $probe]
    if {$failure ne {}} {
        set devices [dict create status failed reason "$probe: $failure"]
    } elseif {[catch {
        set margins [read_devices [file join $folder $probe $probe.log] [dict get $context paths]]
        lassign [least_device $margins] path margin
        set name [device_name $path [dict get $context names]]
        set headroom [dict get $record benches headroom]
        if {[dict get $headroom status] eq "ok"} {
            set bench_margin [dict get $headroom figures margin_mv]
            if {abs($margin - $bench_margin) > $agreement} {
                error "$probe: least margin [format %.6g $margin] mV where the headroom bench gives [format %.6g $bench_margin] mV"
            }
        }
    } message]} {
        if {![string match "$probe: *" $message]} {
            set message "$probe: $message"
        }
        set devices [dict create status failed reason $message]
    } else {
        set devices [dict create status ok path $path margin $margin name $name]
    }
    dict set record devices $devices
    if {[dict get $devices status] ne "ok"} {
        dict lappend record failed [dict get $devices reason]
    }

    foreach row [dict get $context rows] {
        if {![applies $row $corner]} {
            continue
        }
        lassign [split [dict get $row figure] .] bench figure
        set result [dict get $record benches $bench]
        if {[dict get $result status] ne "ok"} {
            continue
        }
        set value [dict get $result figures $figure]
        if {([dict exists $row min] && $value < [dict get $row min])
                || ([dict exists $row max] && $value > [dict get $row max])} {
            dict lappend record misses [dict get $row name]
        }
    }
    return $record
}

proc crossings::failure {failures run} {
    if {[dict exists $failures $run]} {
        return [dict get $failures $run]
    }
    return {}
}

# met, the rows missed, or FAILED with the reasons ahead of any rows missed
proc crossings::verdict {record} {
    set parts {}
    if {[llength [dict get $record failed]]} {
        lappend parts "FAILED: [join [dict get $record failed] {; }]"
    }
    if {[llength [dict get $record misses]]} {
        lappend parts "misses [join [dict get $record misses] {, }]"
    }
    if {![llength $parts]} {
        return met
    }
    join $parts {; }
}

# Tables

proc crossings::cell {text} {
    string map {| \\| \n { } \r { }} $text
}

proc crossings::figure {record bench name format} {
    set result [dict get $record benches $bench]
    if {[dict get $result status] ne "ok"} {
        return FAILED
    }
    format $format [dict get $result figures $name]
}

# One row a crossing: its conditions, every figure, the least device margin and the verdict
proc crossings::table {records} {
    set lines {}
    lappend lines "| crossing | process | temp (°C) | VDD (V) | rhigh | cmim | gain (dB) | unity gain (kHz) | PM (°) | 0 dB crossings | noise 1k (nV/√Hz) | noise 10k (nV/√Hz) | noise 100k (nV/√Hz) | IDD (µA) | headroom (mV) | least device | its margin (mV) | result |"
    lappend lines "|[string repeat ---| 18]"
    foreach record $records {
        set corner [dict get $record corner]
        set cells [list [dict get $corner name] [dict get $corner process] \
            [format %g [dict get $corner temp]] [format %.1f [dict get $corner vdd]] \
            [dict get $corner res] [dict get $corner cap]]
        foreach {bench name format} {
            openloop gain_db %.1f openloop gbw_khz %.0f openloop pm_deg %.1f openloop crossings %.0f
            noise vn_1k_nv %.1f noise vn_10k_nv %.1f noise vn_100k_nv %.1f supply idd_ua %.3f
            headroom margin_mv %.1f
        } {
            lappend cells [figure $record $bench $name $format]
        }
        set devices [dict get $record devices]
        if {[dict get $devices status] eq "ok"} {
            lappend cells [dict get $devices name] [format %.1f [dict get $devices margin]]
        } else {
            lappend cells FAILED FAILED
        }
        lappend cells [verdict $record]
        lappend lines "| [join [lmap text $cells {cell $text}] { | }] |"
    }
    join $lines \n
}
