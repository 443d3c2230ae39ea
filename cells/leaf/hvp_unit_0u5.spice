* hvp_unit_0u5: one sg13_hv_pmos finger, W 5 um, L 0.5 um, in its own NWell with its well tie
.subckt hvp_unit_0u5 D G S B
XM1 D G S B sg13_hv_pmos w=5u l=0.5u ng=1
.ends
