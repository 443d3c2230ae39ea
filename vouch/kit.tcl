# SG13G2 thick-oxide devices as Vouch uses them

namespace eval vouch::kit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # Model range of the kit's PSP cards, in um
    variable devices {
        sg13_hv_nmos {polarity n lmin 0.45 lmax 10.0 wmin 0.3 wmax 10.0}
        sg13_hv_pmos {polarity p lmin 0.4 lmax 10.0 wmin 0.3 wmax 10.0}
    }

    # The shared list of lengths after each type's minimum: the I0 table and the leaf fingers, in um
    variable lengths {0.5 0.7 1 2 3 5 10}
}

proc vouch::kit::types {} {
    variable devices
    dict keys $devices
}

proc vouch::kit::device {type} {
    variable devices
    if {![dict exists $devices $type]} {
        error "unknown device type '$type' (known: [join [types] {, }])"
    }
    dict get $devices $type
}

proc vouch::kit::lengths {type} {
    variable lengths
    list [dict get [device $type] lmin] {*}$lengths
}

proc vouch::kit::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

# Refuses a finger the model cannot draw; lengths and widths in um
proc vouch::kit::check_range {type length finger_width} {
    set device [device $type]
    dict with device {}
    if {$length < $lmin || $length > $lmax} {
        error "out of model range: $type L = [format %.4g $length] um lies outside $lmin to $lmax um"
    }
    if {$finger_width < $wmin || $finger_width > $wmax} {
        error "out of model range: $type W per finger = [format %.4g $finger_width] um lies outside $wmin to $wmax um"
    }
}
