# 0.1 uA at IC = 300 and L = 1 um needs W = 1.2 nm
template cascode_n
roles {
    m1 {type sg13_hv_nmos ic 300 length 1}
    m2 {type sg13_hv_nmos ic 1 length 1}
}
id 0.1u
vbdiff 0.3
corner tt
