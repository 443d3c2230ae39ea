# The PMOS mirror image of cascode_n: M1 with its source at VDD and VSG = VBIAS,
# M2 below it at VSG + VBDIFF, an ideal current source from the output into VSS

namespace eval vouch::templates::cascode_p {
    variable roles {m1 sg13_hv_pmos m2 sg13_hv_pmos}
    variable figures {gain gbw gbw_per_id}
    variable bias {v(vdd) - v(bias)}
}

proc vouch::templates::cascode_p::subckt {name sized {form fingers}} {
    vouch::templates::cascode_subckt $name $sized $form vdd
}

proc vouch::templates::cascode_p::bench {name vdd vbdiff id load} {
    vouch::templates::cascode_bench p $name $vdd $vbdiff $id $load
}

proc vouch::templates::cascode_p::hand {op load} {
    vouch::templates::cascode_hand $op $load
}
