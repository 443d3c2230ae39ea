* hvn_unit_10u: one sg13_hv_nmos finger, W 0.5 um, L 10 um, with its substrate tie
.subckt hvn_unit_10u D G S B
XM1 D G S B sg13_hv_nmos w=0.5u l=10u ng=1
.ends
