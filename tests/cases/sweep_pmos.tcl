template cascode_p
roles {
    m1 {type sg13_hv_pmos ic {1 10} length thesis lmin 1}
    m2 {type sg13_hv_pmos ic {1 10} length thesis lmin 1}
}
id 1u
vbdiff 0.5
corner tt
