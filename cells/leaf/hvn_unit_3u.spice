* hvn_unit_3u: one sg13_hv_nmos finger, W 5 um, L 3 um, with its substrate tie
.subckt hvn_unit_3u D G S B
XM1 D G S B sg13_hv_nmos w=5u l=3u ng=1
.ends
