# The cascode grid at VBDIFF = 0 V, for the reference thesis's Table 3.2, at tt
# An exponential range never reaches 0 V, so this run holds VBDIFF fixed.
template cascode_n
roles {
    m1 {type sg13_hv_nmos ic {0.003 300} length thesis}
    m2 {type sg13_hv_nmos ic {0.003 300} length thesis}
}
id {0.1u 10u}
vbdiff 0
corner tt
rank {by gain top 20}
