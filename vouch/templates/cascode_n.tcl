# The reference thesis's cascode stage (its Figure 3.1) on hv NMOS: M1 at VBIAS,
# M2 on top at VBIAS + VBDIFF, an ideal current source from VDD into the output

namespace eval vouch::templates::cascode_n {
    variable roles {m1 sg13_hv_nmos m2 sg13_hv_nmos}
    variable ports {out in casc vss}
    variable figures {gain gbw gbw_per_id}

    # The DC search sweeps VB; this is VBIAS in the dc plot
    variable bias {v(bias)}
}

proc vouch::templates::cascode_n::subckt {name sized {form fingers}} {
    variable ports
    list ".subckt $name $ports" \
        {*}[vouch::sweep::role_lines $form m1 [dict get $sized m1] mid in vss vss] \
        {*}[vouch::sweep::role_lines $form m2 [dict get $sized m2] out casc mid vss] \
        ".ends $name"
}

proc vouch::templates::cascode_n::bench {name vdd vbdiff id load} {
    set lines [list "VDD vdd 0 $vdd" "VB bias 0 0" "VIN in bias dc 0 ac 1" "VC casc bias $vbdiff" \
        "I1 vdd out $id" "Xstage out in casc 0 $name"]
    if {$load > 0} {
        lappend lines "CL out 0 $load"
    }
    return $lines
}

proc vouch::templates::cascode_n::hand {op load} {
    vouch::templates::cascode_hand $op $load
}
