template cascode_n
roles {
    m1 {type sg13_hv_nmos ic {1 10} length thesis lmin 1
}
id 1u
