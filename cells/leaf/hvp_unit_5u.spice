* hvp_unit_5u: one sg13_hv_pmos finger, W 2 um, L 5 um, in its own NWell with its well tie
.subckt hvp_unit_5u D G S B
XM1 D G S B sg13_hv_pmos w=2u l=5u ng=1
.ends
