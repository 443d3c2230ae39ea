* hvn_dummy_3u: the hvn_unit_3u finger with gate, source and drain tied together
.subckt hvn_dummy_3u T B
XM1 T T T B sg13_hv_nmos w=5u l=3u ng=1
.ends
