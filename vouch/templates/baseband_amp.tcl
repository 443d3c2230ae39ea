# The whole baseband amplifier built from sized roles, through the generator of
# cells/baseband_amp.spice

namespace eval vouch::templates::baseband_amp {
    # Sized roles and their types. mirror_n is the NMOS unit on the IBIAS gate (M10, the
    # tail, the reference and M18), bias_p the PMOS unit on VBPC (M17 and its copies M16
    # and M20), and diode_p the unit of the diodes M15 and M19; each unit carries 25 nA.
    variable roles {
        pair sg13_hv_nmos cascode_n sg13_hv_nmos load sg13_hv_pmos cascode_p sg13_hv_pmos
        m9 sg13_hv_pmos tail_cascode sg13_hv_nmos reference_cascode sg13_hv_nmos
        mirror_n sg13_hv_nmos bias_p sg13_hv_pmos diode_p sg13_hv_pmos
    }

    # One pattern of the pair: six fingers a side, ABBAAB over BAABBA
    variable pattern {ABBAAB BAABBA}
    variable pattern_fingers 6

    # Design roles of one PMOS unit each, by the sized role that sets them
    variable unit_roles_p {
        bias_p bias_p vbdiff_source bias_p cascode_bias_source bias_p vbdiff diode_p cascode_bias diode_p
    }

    # For each sized role, the design role whose first finger stands for it in the results
    # table: mirror_n is read at the tail and diode_p at the diode M15
    variable read_roles {
        pair pair cascode_n cascode_n load load cascode_p cascode_p m9 m9
        tail_cascode tail_cascode reference_cascode reference_cascode
        mirror_n tail bias_p bias_p diode_p vbdiff
    }

    # cap_cmim: the kit's area capacitance in F/um^2 at each cap corner (typ, and 0.9 and
    # 1.1 times it at bcs and wcs) and its edge capacitance in F/um
    variable cmim_area {typ 1.5e-15 bcs 1.35e-15 wcs 1.65e-15}
    variable cmim_edge 40e-18

    # rhigh: the kit's sheet resistance in ohms at each res corner, its width loss in um
    # (0.04 in the subcircuit and 0.04 more in the model's xw), and each end's resistance
    # times the width in ohm um (rzspec), the same at every corner
    variable rhigh_sheet {typ 1360 bcs 1020 wcs 1700}
    variable rhigh_narrowing 0.08
    variable rhigh_end 80
}

# design/amp.tcl, the generator's procedures, which load Vouch in turn, is read on first use
proc vouch::templates::baseband_amp::generator {} {
    if {[info commands ::amp::schematic] eq {}} {
        uplevel #0 [list source [file join $vouch::root design amp.tcl]]
    }
}

# The current of the pair a side, of M9, of the tail and of the reference, in A, from
# the pair's SPLIT, the design's current BUDGET from VDD (IBIAS included), IBIAS and the
# mirrors' UNIT. Each mirror's current must be a whole number of units.
proc vouch::templates::baseband_amp::currents {split budget ibias unit} {
    set tail [expr {2 * $split + $unit}]
    set m9 [expr {$budget - $ibias - 2 * $split - 3 * $unit}]
    if {$m9 <= 0} {
        error "off the mirror grid: the pair's [format %g $split] A a side leaves M9 no current of the [format %g $budget] A budget"
    }
    foreach {what current} [list tail $tail M9 $m9 IBIAS $ibias] {
        set units [expr {$current / $unit}]
        if {abs($units - round($units)) > 1e-6} {
            error "off the mirror grid: $what carries [format %g $current] A, not a whole number of [format %g $unit] A units"
        }
    }
    dict create pair $split m9 $m9 tail $tail reference $ibias
}

proc vouch::templates::baseband_amp::units {current unit} {
    expr {int(round($current / $unit))}
}

# One sized role as the design source holds it, with its sizing beside it
proc vouch::templates::baseband_amp::role_entry {sized current {fingers {}}} {
    if {$fingers eq {}} {
        set fingers [dict get $sized fingers]
    }
    dict create type [dict get $sized type] w [format %.6g [dict get $sized finger]] \
        l [format %.6g [dict get $sized l]] fingers $fingers id [format %.6g $current]
}

# The design source of a point: SPECS maps each sized role to its type, length, finger
# and IC; SETTINGS holds split, budget, ibias, unit, the passives (cmim, rhigh, c1, c2)
# and c3 and r1 in units. Returns {design sizing}, where sizing holds each sized role's
# vouch::size result.
proc vouch::templates::baseband_amp::design {specs settings table_path} {
    generator
    variable roles
    variable pattern
    variable pattern_fingers
    variable unit_roles_p
    dict with settings {}
    set current [currents $split $budget $ibias $unit]

    set role_current [dict create pair $split cascode_n $split load $split cascode_p $split \
        m9 [dict get $current m9] tail_cascode [dict get $current tail] reference_cascode $ibias \
        mirror_n $unit bias_p $unit diode_p $unit]
    set sizing {}
    dict for {role type} $roles {
        set spec [dict get $specs $role]
        set request [dict create type $type id [dict get $role_current $role] ic [dict get $spec ic] \
            length [dict get $spec length] finger [dict get $spec finger] corner tt]
        if {$role eq "pair"} {
            dict set request multiple $pattern_fingers
        }
        if {[catch {vouch::size::role $request $table_path} sized]} {
            error "$role: $sized"
        }
        dict set sizing $role $sized
    }
    if {[dict get $sizing mirror_n fingers] != 1} {
        error "off the mirror grid: the NMOS mirror unit must be one finger at [format %g $unit] A"
    }

    set design [dict create ibias [format %.6g $ibias]]
    set side [dict get $sizing pair fingers]
    set rows {}
    for {set copy 0} {$copy < $side / $pattern_fingers} {incr copy} {
        lappend rows {*}$pattern
    }
    dict set design pattern $rows
    foreach role {pair cascode_n load cascode_p m9 tail_cascode reference_cascode} {
        dict set design roles $role [role_entry [dict get $sizing $role] [dict get $role_current $role]]
    }
    set mirror_n [dict get $sizing mirror_n]
    foreach {role amount} [list m10 [dict get $current m9] tail [dict get $current tail] \
            reference $ibias bias_p_sink $unit] {
        dict set design roles $role [role_entry $mirror_n $amount [units $amount $unit]]
    }
    dict for {role source} $unit_roles_p {
        dict set design roles $role [role_entry [dict get $sizing $source] $unit]
    }
    # The design source lists roles in the generator's order
    set ordered {}
    foreach role [amp::roles] {
        dict set ordered $role [dict get $design roles $role]
    }
    dict set design roles $ordered
    foreach key {cmim c3 c1 c2 rhigh r1 wiring} {
        dict set design $key [dict get $settings $key]
    }
    amp::check template $design
    list $design $sizing
}

# gm of a sized role at a corner by the EKV interpolation, from the I0 table
proc vouch::templates::baseband_amp::hand_gm {sized current corner table} {
    set values [vouch::i0::at $table [dict get $sized type] [dict get $corner name] [dict get $sized l]]
    set ic [expr {$current * [dict get $sized l] / ([dict get $values i0] * [dict get $sized w])}]
    set ut [vouch::kit::thermal_voltage [dict get $corner temp]]
    expr {$current / ([dict get $values n] * $ut) * 2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic))}
}

proc vouch::templates::baseband_amp::cmim_unit {cmim corner} {
    variable cmim_area
    variable cmim_edge
    set kind [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set w [dict get $cmim w]
    set l [dict get $cmim l]
    expr {[dict get $cmim_area $kind] * $w * $l + $cmim_edge * 2 * ($w + $l)}
}

# One rhigh segment at 27 C with its two ends
proc vouch::templates::baseband_amp::rhigh_segment {rhigh corner} {
    variable rhigh_sheet
    variable rhigh_narrowing
    variable rhigh_end
    set kind [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set w [dict get $rhigh w]
    expr {[dict get $rhigh_sheet $kind] * [dict get $rhigh l] / ($w - $rhigh_narrowing) + 2.0 * $rhigh_end / $w}
}

# C3 in cmim units from the unity-gain budget: gm1/(2 pi C3) at TARGET Hz at the CORNER
proc vouch::templates::baseband_amp::hand_c3 {sizing split cmim corner target table} {
    set gm1 [hand_gm [dict get $sizing pair] $split $corner $table]
    set c3 [expr {$gm1 / (2 * acos(-1) * $target)}]
    expr {max(1, int(round($c3 / [cmim_unit $cmim $corner])))}
}

# R1 in rhigh segments from the zero: R1 = 1/gm9 + 1/(4 gm1) at tt, which puts the lead
# zero 1/(2 pi C3 (R1 - 1/gm9)) at four times gm1/(2 pi C3)
proc vouch::templates::baseband_amp::hand_r1 {sizing split m9 rhigh corner table} {
    set gm1 [hand_gm [dict get $sizing pair] $split $corner $table]
    set gm9 [hand_gm [dict get $sizing m9] $m9 $corner $table]
    set r1 [expr {1.0 / $gm9 + 1.0 / (4.0 * $gm1)}]
    expr {max(1, int(round($r1 / [rhigh_segment $rhigh $corner])))}
}

# The schematic and the device list of a design, as text, for Vouch's own decks: the
# design's wiring allowance goes in as capacitors to VSS, and those on o1 and x count in the
# openloop bench's CI and CX. The committed schematic holds none of them.
proc vouch::templates::baseband_amp::views {design stamp} {
    generator
    set cell [amp::schematic $design $stamp]
    set devices [amp::device_list $design $stamp]
    if {![dict exists $design wiring]} {
        return [list $cell $devices]
    }
    set lines {}
    set names {}
    dict for {net value} [dict get $design wiring] {
        lappend lines "CW_$net $net VSS $value"
        dict set names $net c.xdut.cw_[string tolower $net]
    }
    if {![regsub {\n\.ends\n$} $cell "\n[join $lines \n]\n.ends\n" cell]} {
        error "the schematic of the design does not end in .ends"
    }
    set extra {}
    foreach {net variable} {o1 amp_c1 x amp_c2} {
        if {[dict exists $names $net]} {
            lappend extra "set $variable = ( \$$variable [dict get $names $net] )"
        }
    }
    if {[llength $extra]} {
        if {![regsub {\n\.endc\n$} $devices "\n[join $extra \n]\n.endc\n" devices]} {
            error "the device list of the design does not end in .endc"
        }
    }
    list $cell $devices
}

# The hand offset sigma in mV of the pair and load, from the noise bench's op values
proc vouch::templates::baseband_amp::hand_offset {design figures} {
    if {[info commands ::hand::offset] eq {}} {
        uplevel #0 [list source [file join $vouch::root benches hand.tcl]]
    }
    dict get [hand::offset $design $figures] sigma_mv
}

# The printed gm/ID of one finger of ROLE over the EKV figure 2/(n UT (1 + sqrt(1 + 4 IC)))
# at the role's IC as built, with n and I0 at the corner from the I0 table; FIGURES hold
# the probe noise deck's role table
proc vouch::templates::baseband_amp::gm_ratio {design role figures corner table} {
    set values {}
    foreach key {gm_us id_na} {
        set name op_${role}_$key
        if {![dict exists $figures $name]} {
            error "the role table holds no $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "the role table's $name is '$value', not a number above 0"
        }
        dict set values $key $value
    }
    set sizes [dict get $design roles $role]
    set current [vouch::units::number [dict get $sizes id] "current of $role"]
    set sized [dict create type [dict get $sizes type] l [dict get $sizes l] \
        w [expr {[dict get $sizes w] * [dict get $sizes fingers]}]]
    set hand [expr {[hand_gm $sized $current $corner $table] / $current}]
    expr {[dict get $values gm_us] * 1e-6 / ([dict get $values id_na] * 1e-9) / $hand}
}

