# Reading and checking the amplifier's design source (design/baseband_amp.tcl)

source [file join [file dirname [info script]] pair.tcl]
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require vouch

namespace eval amp {
    # Each role's devices as name, drain, gate, source and bulk. M15 sits in the VDD well, so
    # its body effect makes VBDIFF; M19 sits in a well of its own, so VCN is one VSG above VSS.
    variable topology {
        pair                {M1 {d1 INP tail VSS} M2 {d2 INN tail VSS}}
        cascode_n           {M3 {o1 vcasc d1 VSS} M4 {x vcasc d2 VSS}}
        load                {M5 {p1 x VDD VDD} M6 {p2 x VDD VDD}}
        cascode_p           {M7 {o1 vbpc p1 VDD} M8 {x vbpc p2 VDD}}
        m9                  {M9 {OUT o1 VDD VDD}}
        m10                 {M10 {OUT IBIAS VSS VSS}}
        tail                {M11 {t1 IBIAS VSS VSS}}
        tail_cascode        {M12 {tail vcn t1 VSS}}
        reference           {M13 {r1 IBIAS VSS VSS}}
        reference_cascode   {M14 {IBIAS vcn r1 VSS}}
        vbdiff              {M15 {tail tail vcasc VDD}}
        vbdiff_source       {M16 {vcasc vbpc VDD VDD}}
        bias_p              {M17 {vbpc vbpc VDD VDD}}
        bias_p_sink         {M18 {vbpc IBIAS VSS VSS}}
        cascode_bias        {M19 {VSS VSS vcn vcn}}
        cascode_bias_source {M20 {vcn vbpc VDD VDD}}
    }

    # Device groups of the benches' reports
    variable groups {
        pair         {pair}
        cascode_n    {cascode_n}
        load         {load}
        cascode_p    {cascode_p}
        tail         {tail tail_cascode reference reference_cascode}
        second_stage {m9 m10}
        bias         {vbdiff vbdiff_source bias_p bias_p_sink cascode_bias cascode_bias_source}
    }

    # Roles on one gate net, whose currents follow their finger counts
    variable mirrors {
        {reference tail m10 bias_p_sink}
        {bias_p vbdiff_source cascode_bias_source}
    }

    # Roles that carry one current: pairs of roles, or a role and the design's ibias
    variable same_current {
        {pair cascode_n} {pair load} {pair cascode_p} {tail tail_cascode} {reference ibias}
        {reference reference_cascode} {m9 m10} {vbdiff vbdiff_source} {bias_p bias_p_sink}
        {cascode_bias cascode_bias_source}
    }

    variable role_keys {type w l fingers id}
    variable types {sg13_hv_nmos sg13_hv_pmos}
    variable passive_keys {cmim rhigh c3 c1 c2 r1}
    variable tolerance 1e-6
}

proc amp::load {path} {
    set design [pair::read_source $path amp]
    amp::check $path $design
    return $design
}

proc amp::roles {} {
    variable topology
    dict keys $topology
}

# A length, width or current above zero, plain or with a suffix (300n, 1u)
proc amp::value {path what text} {
    if {[catch {vouch::units::positive $text $what} value]} {
        pair::fail $path $value
    }
    return $value
}

proc amp::whole {path what text} {
    if {![string is integer -strict $text] || $text < 1} {
        pair::fail $path "$what must be a whole number of at least 1, not '$text'"
    }
    return $text
}

proc amp::check {path design} {
    variable topology
    variable role_keys
    variable types
    variable passive_keys
    if {[catch {dict size $design}]} {
        pair::fail $path "amp is not a dict"
    }
    foreach key [list ibias roles pattern {*}$passive_keys] {
        if {![dict exists $design $key]} {
            pair::fail $path "key '$key' is missing"
        }
    }
    amp::value $path ibias [dict get $design ibias]

    set roles [dict get $design roles]
    if {[catch {dict size $roles}]} {
        pair::fail $path "roles is not a dict"
    }
    foreach role [dict keys $roles] {
        if {![dict exists $topology $role]} {
            pair::fail $path "unknown role '$role'"
        }
    }
    foreach role [amp::roles] {
        if {![dict exists $roles $role]} {
            pair::fail $path "role '$role' is missing"
        }
        set sizes [dict get $roles $role]
        if {[catch {dict size $sizes}]} {
            pair::fail $path "role $role is not a dict"
        }
        foreach key $role_keys {
            if {![dict exists $sizes $key]} {
                pair::fail $path "role $role has no '$key'"
            }
        }
        foreach key [dict keys $sizes] {
            if {$key ni $role_keys} {
                pair::fail $path "role $role has an unknown key '$key'"
            }
        }
        set type [dict get $sizes type]
        if {$type ni $types} {
            pair::fail $path "role $role has the type '$type', not one of [join $types {, }]"
        }
        foreach key {w l} {
            amp::value $path "$key of role $role" [dict get $sizes $key]
        }
        amp::whole $path "fingers of role $role" [dict get $sizes fingers]
        amp::value $path "id of role $role" [dict get $sizes id]
    }
    amp::check_pattern $path $design
    amp::check_currents $path $design
    amp::check_passives $path $design
}

# The pair's fingers must fill whole patterns of its rows
proc amp::check_pattern {path design} {
    set fingers [dict get $design roles pair fingers]
    if {[catch {pair::check $path $fingers [dict get $design pattern]} message]} {
        error "$message (the pair's fingers must fill whole patterns)"
    }
}

proc amp::current {path design role} {
    if {$role eq "ibias"} {
        return [amp::value $path ibias [dict get $design ibias]]
    }
    amp::value $path "id of role $role" [dict get $design roles $role id]
}

proc amp::near {a b} {
    variable tolerance
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc amp::check_currents {path design} {
    variable same_current
    variable mirrors
    foreach {first second} [concat {*}$same_current] {
        set a [amp::current $path $design $first]
        set b [amp::current $path $design $second]
        if {![amp::near $a $b]} {
            pair::fail $path "$first carries [format %g $a] A and $second [format %g $b] A, which must be equal"
        }
    }

    set tail [amp::current $path $design tail]
    set needed [expr {2 * [amp::current $path $design pair] + [amp::current $path $design vbdiff]}]
    if {![amp::near $tail $needed]} {
        pair::fail $path "tail carries [format %g $tail] A, not the pair's two sides and the vbdiff branch ([format %g $needed] A)"
    }

    foreach group $mirrors {
        set first [lindex $group 0]
        set unit [dict get $design roles $first]
        set per_finger [expr {[amp::current $path $design $first] / [dict get $unit fingers]}]
        foreach role [lrange $group 1 end] {
            set sizes [dict get $design roles $role]
            foreach key {type w l} {
                if {[dict get $sizes $key] ne [dict get $unit $key]} {
                    pair::fail $path "role $role mirrors $first, so its $key must be [dict get $unit $key], not [dict get $sizes $key]"
                }
            }
            set share [expr {[amp::current $path $design $role] / [dict get $sizes fingers]}]
            if {![amp::near $share $per_finger]} {
                pair::fail $path "role $role mirrors $first at [format %g $share] A a finger, not [format %g $per_finger] A"
            }
        }
    }
}

proc amp::check_passives {path design} {
    foreach key {cmim rhigh} {
        set sizes [dict get $design $key]
        if {[catch {dict size $sizes}] || ![dict exists $sizes w] || ![dict exists $sizes l] || [dict size $sizes] != 2} {
            pair::fail $path "$key must give w and l alone"
        }
        foreach size {w l} {
            amp::value $path "$size of $key" [dict get $sizes $size]
        }
    }
    foreach key {c3 c1 c2} {
        amp::whole $path "units of $key" [dict get $design $key]
    }
    amp::whole $path "segments of r1" [dict get $design r1]
    amp::check_wiring $path $design
}

# The wiring allowance, when a design source gives one: a capacitance to VSS on nets of the
# schematic, which only Vouch's own decks add
proc amp::check_wiring {path design} {
    variable topology
    if {![dict exists $design wiring]} {
        return
    }
    set wiring [dict get $design wiring]
    if {[catch {dict size $wiring}]} {
        pair::fail $path "wiring is not a dict of nets and capacitances"
    }
    set nets {nz}
    dict for {role devices} $topology {
        foreach {device terminals} $devices {
            lappend nets {*}$terminals
        }
    }
    dict for {net value} $wiring {
        if {$net ni $nets || $net eq "VSS"} {
            pair::fail $path "wiring names '$net', which is no net of the schematic above VSS"
        }
        amp::value $path "wiring on $net" $value
    }
}

# Unit and dummy leaf of a device type and length (3 um gives hvn_unit_3u, 0.5 um hvp_unit_0u5)
proc amp::leaf_pair {type l} {
    set prefix [dict get {sg13_hv_nmos hvn sg13_hv_pmos hvp} $type]
    set length [format %g $l]
    if {[string first . $length] >= 0} {
        set length [string map {. u} $length]
    } else {
        append length u
    }
    list ${prefix}_unit_$length ${prefix}_dummy_$length
}

# The leaves that a design's roles and passives use, as its design source names them
proc amp::leaves_for {design} {
    variable types
    set leaves [dict create]
    foreach type $types {
        set lengths {}
        dict for {role sizes} [dict get $design roles] {
            if {[dict get $sizes type] eq $type} {
                lappend lengths [format %g [dict get $sizes l]]
            }
        }
        set entry {}
        foreach l [lsort -real -unique $lengths] {
            lappend entry $l [amp::leaf_pair $type $l]
        }
        dict set leaves $type $entry
    }
    dict set leaves cmim cmim_unit
    dict set leaves rhigh rhigh_segment
    return $leaves
}

# Each role's unit and dummy leaf as the design source names them, and the passives' leaves
proc amp::leaves {path design} {
    if {![dict exists $design leaves]} {
        pair::fail $path "key 'leaves' is missing"
    }
    set leaves [dict get $design leaves]
    if {[catch {dict size $leaves}]} {
        pair::fail $path "leaves is not a dict"
    }
    set result [dict create]
    foreach key {cmim rhigh} {
        if {![dict exists $leaves $key] || [llength [dict get $leaves $key]] != 1} {
            pair::fail $path "leaves must name one $key leaf"
        }
        dict set result $key [dict get $leaves $key]
    }
    dict for {role sizes} [dict get $design roles] {
        set type [dict get $sizes type]
        set l [dict get $sizes l]
        set found {}
        if {[dict exists $leaves $type] && [llength [dict get $leaves $type]] % 2 == 0} {
            foreach {length names} [dict get $leaves $type] {
                if {[string is double -strict $length] && [amp::near $length $l]} {
                    set found $names
                }
            }
        }
        if {[llength $found] != 2} {
            pair::fail $path "role $role ($type, L = $l um) has no unit and dummy leaf"
        }
        dict set result $role $found
    }
    return $result
}

# The current that the block draws from VDD at its sizes, the reference included
proc amp::supply {design} {
    set total 0.0
    foreach role {reference load load vbdiff_source bias_p cascode_bias_source m9} {
        set total [expr {$total + [amp::current design $design $role]}]
    }
    return $total
}

# Every finger as a list: instance name, role, type, drain, gate, source, bulk, w, l
proc amp::devices {design} {
    variable topology
    set devices {}
    foreach role [amp::roles] {
        set sizes [dict get $design roles $role]
        dict with sizes {}
        if {$role eq "pair"} {
            set nets [dict create]
            foreach {side device} {A M1 B M2} {
                dict set nets $side [dict get $topology pair $device]
            }
            dict set nets D {VSS VSS VSS VSS}
            foreach line [pair::instances [dict get $design pattern] {A XM1 B XM2 D XMD} $nets {}] {
                lassign $line name drain gate source bulk
                set owner [expr {[string match XMD_* $name] ? "dummy" : "pair"}]
                lappend devices [list $name $owner $type $drain $gate $source $bulk $w $l]
            }
            continue
        }
        foreach {device nets} [dict get $topology $role] {
            for {set finger 1} {$finger <= $fingers} {incr finger} {
                lappend devices [list X${device}_$finger $role $type {*}$nets $w $l]
            }
        }
    }
    return $devices
}

# The device group of each role
proc amp::group_of {role} {
    variable groups
    dict for {group roles} $groups {
        if {$role in $roles} {
            return $group
        }
    }
    error "role $role is in no device group"
}

# The views that cells/gen_baseband_amp.tcl writes, and Vouch's template writes for each
# point: the schematic and the benches' device list, as text. STAMP heads both.
proc amp::schematic {design stamp} {
    set lines {}
    lappend lines "* baseband_amp: $stamp"
    lappend lines "* [format {%.3f uA from VDD by the design's currents, IBIAS included} [expr {[amp::supply $design] * 1e6}]]"
    lappend lines ".subckt baseband_amp VDD VSS INP INN OUT IBIAS"
    foreach device [amp::devices $design] {
        lassign $device name role type drain gate source bulk w l
        lappend lines "$name $drain $gate $source $bulk $type w=${w}u l=${l}u ng=1"
    }

    set cmim [dict get $design cmim]
    set cap "cap_cmim w=[dict get $cmim w]u l=[dict get $cmim l]u"
    foreach {key plus minus} {c3 nz OUT c1 o1 VDD c2 x VDD} {
        for {set unit 1} {$unit <= [dict get $design $key]} {incr unit} {
            lappend lines "X[string toupper $key]_$unit $plus $minus $cap"
        }
    }

    # R1 runs from the first-stage output to C3 through its segments in series
    set rhigh [dict get $design rhigh]
    set segments [dict get $design r1]
    set top o1
    for {set segment 1} {$segment <= $segments} {incr segment} {
        set bottom [expr {$segment == $segments ? "nz" : "r1_$segment"}]
        lappend lines "XR1_$segment $top $bottom VSS rhigh w=[dict get $rhigh w]u l=[dict get $rhigh l]u"
        set top $bottom
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# An ngspice variable of NAMES, six to a line
proc amp::variable_lines {variable names} {
    set lines {}
    set chunk 6
    for {set first 0} {$first < [llength $names]} {incr first $chunk} {
        set part [lrange $names $first [expr {$first + $chunk - 1}]]
        if {$first == 0} {
            lappend lines "set $variable = ( [join $part] )"
        } else {
            lappend lines "set $variable = ( \$$variable [join $part] )"
        }
    }
    return $lines
}

# The OSDI instance path of a finger under the bench's xdut
proc amp::osdi_path {name type} {
    return "n.xdut.[string tolower $name].n$type"
}

# Device list: ngspice variables that name the probe decks' devices. Noise sources are named
# as ngspice names each one's output noise: every transistor, the dummies with the pair,
# and the kit's inner resistors of every cap_cmim unit and rhigh segment. amp_roles pairs
# each role with its first finger, for the role table.
proc amp::device_list {design stamp} {
    variable groups
    set devices [amp::devices $design]
    set pairs {}
    set noise {}
    set lists [dict create amp_m1 {} amp_m2 {} amp_m9 {} amp_m10 {} amp_load {}]
    set fingers {}
    foreach device $devices {
        lassign $device name role type
        set path [amp::osdi_path $name $type]
        if {$role eq "dummy"} {
            lappend noise pair onoise_$path
            continue
        }
        if {![dict exists $fingers $role]} {
            dict set fingers $role $path
        }
        set group [amp::group_of $role]
        lappend pairs $group $path
        lappend noise $group onoise_$path
        if {[string match XM1_* $name]} {
            dict lappend lists amp_m1 $path
        } elseif {[string match XM2_* $name]} {
            dict lappend lists amp_m2 $path
        } elseif {$role in {m9 m10 load}} {
            dict lappend lists amp_$role $path
        }
    }
    foreach key {c3 c1 c2} {
        set units {}
        for {set unit 1} {$unit <= [dict get $design $key]} {incr unit} {
            lappend units c.xdut.x${key}_$unit.c1
            lappend noise compensation onoise_r.xdut.x${key}_$unit.r1
        }
        dict set lists amp_$key $units
    }
    set segments {}
    for {set segment 1} {$segment <= [dict get $design r1]} {incr segment} {
        lappend segments n.xdut.xr1_$segment.nr1
        lappend noise compensation onoise_n.xdut.xr1_$segment.nr1
    }
    dict set lists amp_r1 $segments

    set lines {}
    lappend lines "* Devices of baseband_amp for the benches: $stamp"
    lappend lines ".control"
    lappend lines "set amp_groups = ( [dict keys $groups] )"
    lappend lines {*}[amp::variable_lines amp_devices $pairs]
    lappend lines "set amp_noise_groups = ( [dict keys $groups] compensation )"
    lappend lines {*}[amp::variable_lines amp_noise $noise]
    foreach variable {amp_m1 amp_m2 amp_m9 amp_m10 amp_c3} {
        lappend lines {*}[amp::variable_lines $variable [dict get $lists $variable]]
    }
    foreach variable {amp_load amp_c1 amp_c2 amp_r1} {
        lappend lines {*}[amp::variable_lines $variable [dict get $lists $variable]]
    }
    lappend lines {*}[amp::variable_lines amp_roles $fingers]
    lappend lines ".endc"
    return [join $lines \n]\n
}
