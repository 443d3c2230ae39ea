* hvp_unit_10u: one sg13_hv_pmos finger, W 0.3 um, L 10 um, in its own NWell with its well tie
.subckt hvp_unit_10u D G S B
XM1 D G S B sg13_hv_pmos w=0.3u l=10u ng=1
.ends
