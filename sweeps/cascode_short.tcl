# A short cut of the cascode grid at tt, run in CI
template cascode_n
roles {
    m1 {type sg13_hv_nmos ic {0.3 30} length thesis}
    m2 {type sg13_hv_nmos ic {0.3 300} length thesis}
}
id 1u
vbdiff {0.3 1}
corner tt
rank {by gain top 10}
