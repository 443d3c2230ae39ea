template cascode_n
roles {
    m1 {type sg13_hv_nmos ic {1 10} length thesis
}
id 1u
