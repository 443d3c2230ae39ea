# The PMOS mirror image of cascode_n: M1 with its source at VDD and VSG = VBIAS,
# M2 below it at VSG + VBDIFF, an ideal current source from the output into VSS

namespace eval vouch::templates::cascode_p {
    variable roles {m1 sg13_hv_pmos m2 sg13_hv_pmos}
    variable ports {out in casc vdd}
    variable figures {gain gbw gbw_per_id}
    variable bias {v(vdd) - v(bias)}
}

proc vouch::templates::cascode_p::subckt {name sized {form fingers}} {
    variable ports
    list ".subckt $name $ports" \
        {*}[vouch::sweep::role_lines $form m1 [dict get $sized m1] mid in vdd vdd] \
        {*}[vouch::sweep::role_lines $form m2 [dict get $sized m2] out casc mid vdd] \
        ".ends $name"
}

proc vouch::templates::cascode_p::bench {name vdd vbdiff id load} {
    set lines [list "VDD vdd 0 $vdd" "VB vdd bias 0" "VIN in bias dc 0 ac 1" "VC bias casc $vbdiff" \
        "I1 out 0 $id" "Xstage out in casc vdd $name"]
    if {$load > 0} {
        lappend lines "CL out 0 $load"
    }
    return $lines
}

proc vouch::templates::cascode_p::hand {op load} {
    vouch::templates::cascode_hand $op $load
}
