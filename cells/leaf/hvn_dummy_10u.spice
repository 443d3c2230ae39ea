* hvn_dummy_10u: the hvn_unit_10u finger with gate, source and drain tied together
.subckt hvn_dummy_10u T B
XM1 T T T B sg13_hv_nmos w=0.5u l=10u ng=1
.ends
