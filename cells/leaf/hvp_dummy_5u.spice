* hvp_dummy_5u: the hvp_unit_5u finger with gate, source and drain tied together
.subckt hvp_dummy_5u T B
XM1 T T T B sg13_hv_pmos w=2u l=5u ng=1
.ends
