* hvp_dummy_1u: the hvp_unit_1u finger with gate, source and drain tied together
.subckt hvp_dummy_1u T B
XM1 T T T B sg13_hv_pmos w=5u l=1u ng=1
.ends
