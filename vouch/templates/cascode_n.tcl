# The reference thesis's cascode stage (its Figure 3.1) on hv NMOS: M1 at VBIAS,
# M2 on top at VBIAS + VBDIFF, an ideal current source from VDD into the output

namespace eval vouch::templates::cascode_n {
    variable roles {m1 sg13_hv_nmos m2 sg13_hv_nmos}
    variable figures {gain gbw gbw_per_id}

    # The DC search sweeps VB; this is VBIAS in the dc plot
    variable bias {v(bias)}
}

proc vouch::templates::cascode_n::subckt {name sized {form fingers}} {
    vouch::templates::cascode_subckt $name $sized $form vss
}

proc vouch::templates::cascode_n::bench {name vdd vbdiff id load} {
    vouch::templates::cascode_bench n $name $vdd $vbdiff $id $load
}

proc vouch::templates::cascode_n::hand {op load} {
    vouch::templates::cascode_hand $op $load
}
