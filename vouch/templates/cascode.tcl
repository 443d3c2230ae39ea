# Hand figures shared by cascode_n and cascode_p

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
