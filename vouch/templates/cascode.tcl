# The circuit and hand figures that cascode_n and cascode_p share

# M1 with its source on RAIL, M2 above it, the bulk of both on RAIL
proc vouch::templates::cascode_subckt {name sized form rail} {
    list ".subckt $name out in casc $rail" \
        {*}[vouch::sweep::role_lines $form m1 [dict get $sized m1] mid in $rail $rail] \
        {*}[vouch::sweep::role_lines $form m2 [dict get $sized m2] out casc mid $rail] \
        ".ends $name"
}

# VB sets VBIAS from VSS (n) or from VDD (p); VC sets M2's gate VBDIFF further on
proc vouch::templates::cascode_bench {polarity name vdd vbdiff id load} {
    set lines [list "VDD vdd 0 $vdd"]
    if {$polarity eq "n"} {
        lappend lines "VB bias 0 0" "VIN in bias dc 0 ac 1" "VC casc bias $vbdiff" "I1 vdd out $id" \
            "Xstage out in casc 0 $name"
    } else {
        lappend lines "VB vdd bias 0" "VIN in bias dc 0 ac 1" "VC bias casc $vbdiff" "I1 out 0 $id" \
            "Xstage out in casc vdd $name"
    }
    if {$load > 0} {
        lappend lines "CL out 0 $load"
    }
    return $lines
}

# The reference thesis's equation 2.11 with gs2 = gmb2; GL is 0 for the ideal source.
# Rout is its denominator over gm1, and Cout the drain capacitance of M2 and the load.
proc vouch::templates::cascode_hand {op load} {
    set m1 [dict get $op m1]
    set m2 [dict get $op m2]
    set gain [expr {abs([vouch::sweep::equation_2_11 [dict get $m1 gm] [dict get $m1 gds] \
        [dict get $m2 gm] [dict get $m2 gmb] [dict get $m2 gds] 0.0])}]
    set rout [expr {([dict get $m2 gm] + [dict get $m2 gmb] + [dict get $m2 gds]) \
        / ([dict get $m1 gds] * [dict get $m2 gds])}]
    set cout [expr {[dict get $m2 cdd] + [dict get $m2 cjd] + [dict get $m2 cgdol] + $load}]
    dict create hand_gain $gain hand_bw [expr {1.0 / (2 * acos(-1) * $rout * $cout)}]
}
