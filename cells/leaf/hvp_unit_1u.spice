* hvp_unit_1u: one sg13_hv_pmos finger, W 5 um, L 1 um, in its own NWell with its well tie
.subckt hvp_unit_1u D G S B
XM1 D G S B sg13_hv_pmos w=5u l=1u ng=1
.ends
