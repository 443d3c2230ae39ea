# A short cut of the cascode grid at tt, run in CI
# The I0 table starts at 1 um, so the thesis rule starts there too.
template cascode_n
roles {
    m1 {type sg13_hv_nmos ic {0.3 30} length thesis lmin 1}
    m2 {type sg13_hv_nmos ic {0.3 300} length thesis lmin 1}
}
id 1u
vbdiff {0.3 1}
corner tt
rank {by gain top 10}
