* hvp_dummy_10u: the hvp_unit_10u finger with gate, source and drain tied together
.subckt hvp_dummy_10u T B
XM1 T T T B sg13_hv_pmos w=0.3u l=10u ng=1
.ends
