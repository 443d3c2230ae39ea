* baseband_amp cut to three devices for the crossing study's reader
.subckt baseband_amp VDD VSS INP INN OUT IBIAS
XM1_r1c1 d1 INP tail VSS sg13_hv_nmos w=5u l=3u ng=1
XM7_1 o1 vbpc p1 VDD sg13_hv_pmos w=5u l=0.5u ng=1
XM9_1 OUT o1 VDD VDD sg13_hv_pmos w=5u l=1u ng=1
.ends
