# M1 at IC = 3000 cannot carry 1 mA at any gate voltage up to VDD
template cascode_n
roles {
    m1 {type sg13_hv_nmos ic 3000 length 1}
    m2 {type sg13_hv_nmos ic 300 length 1}
}
id 1m
vbdiff 0.3
corner tt
