* hv pmos transfer curves, W = 10 um, VSD = 1.65 V
.lib cornerMOShv.lib mos_tt
.temp 27

VSG 0 g 0
VSD 0 d 1.65

XM1 d g 0 0 sg13_hv_pmos w=10u l=0.4u ng=1
XM2 d g 0 0 sg13_hv_pmos w=10u l=0.5u ng=1
XM3 d g 0 0 sg13_hv_pmos w=10u l=0.7u ng=1
XM4 d g 0 0 sg13_hv_pmos w=10u l=1u ng=1
XM5 d g 0 0 sg13_hv_pmos w=10u l=2u ng=1
XM6 d g 0 0 sg13_hv_pmos w=10u l=3u ng=1
XM7 d g 0 0 sg13_hv_pmos w=10u l=5u ng=1
XM8 d g 0 0 sg13_hv_pmos w=10u l=10u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

save @n.xm1.nsg13_hv_pmos[ids] @n.xm1.nsg13_hv_pmos[gm]
save @n.xm2.nsg13_hv_pmos[ids] @n.xm2.nsg13_hv_pmos[gm]
save @n.xm3.nsg13_hv_pmos[ids] @n.xm3.nsg13_hv_pmos[gm]
save @n.xm4.nsg13_hv_pmos[ids] @n.xm4.nsg13_hv_pmos[gm]
save @n.xm5.nsg13_hv_pmos[ids] @n.xm5.nsg13_hv_pmos[gm]
save @n.xm6.nsg13_hv_pmos[ids] @n.xm6.nsg13_hv_pmos[gm]
save @n.xm7.nsg13_hv_pmos[ids] @n.xm7.nsg13_hv_pmos[gm]
save @n.xm8.nsg13_hv_pmos[ids] @n.xm8.nsg13_hv_pmos[gm]
dc VSG 0 1.5 1m

wrdata sweep.dat
+ @n.xm1.nsg13_hv_pmos[ids] @n.xm1.nsg13_hv_pmos[gm]
+ @n.xm2.nsg13_hv_pmos[ids] @n.xm2.nsg13_hv_pmos[gm]
+ @n.xm3.nsg13_hv_pmos[ids] @n.xm3.nsg13_hv_pmos[gm]
+ @n.xm4.nsg13_hv_pmos[ids] @n.xm4.nsg13_hv_pmos[gm]
+ @n.xm5.nsg13_hv_pmos[ids] @n.xm5.nsg13_hv_pmos[gm]
+ @n.xm6.nsg13_hv_pmos[ids] @n.xm6.nsg13_hv_pmos[gm]
+ @n.xm7.nsg13_hv_pmos[ids] @n.xm7.nsg13_hv_pmos[gm]
+ @n.xm8.nsg13_hv_pmos[ids] @n.xm8.nsg13_hv_pmos[gm]
.endc
.end
