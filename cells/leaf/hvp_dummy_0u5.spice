* hvp_dummy_0u5: the hvp_unit_0u5 finger with gate, source and drain tied together
.subckt hvp_dummy_0u5 T B
XM1 T T T B sg13_hv_pmos w=5u l=0.5u ng=1
.ends
