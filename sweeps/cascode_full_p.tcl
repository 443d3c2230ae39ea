# The reference thesis's cascode grid re-based on two points per decade, on hv PMOS at tt
# VBDIFF ends at 1 V, because M2's gate must stay within VDD of VSS.
template cascode_p
roles {
    m1 {type sg13_hv_pmos ic {0.003 300} length thesis}
    m2 {type sg13_hv_pmos ic {0.003 300} length thesis}
}
id {0.1u 10u}
vbdiff {0.01 1}
corner tt
rank {by gain top 20}
