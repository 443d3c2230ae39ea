template cascode_n
roles {
    m1 {type sg13_hv_pmos ic {1 10} length thesis}
    m2 {type sg13_hv_nmos ic {1 10} length thesis}
}
id 1u
vbdiff 0.5
corner tt
