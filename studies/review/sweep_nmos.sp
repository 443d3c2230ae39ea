* hv nmos transfer curves, W = 10 um, VDS = 1.65 V
.lib cornerMOShv.lib mos_tt
.temp 27

VGS g 0 0
VDS d 0 1.65

XM1 d g 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
XM2 d g 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
XM3 d g 0 0 sg13_hv_nmos w=10u l=0.7u ng=1
XM4 d g 0 0 sg13_hv_nmos w=10u l=1u ng=1
XM5 d g 0 0 sg13_hv_nmos w=10u l=2u ng=1
XM6 d g 0 0 sg13_hv_nmos w=10u l=3u ng=1
XM7 d g 0 0 sg13_hv_nmos w=10u l=5u ng=1
XM8 d g 0 0 sg13_hv_nmos w=10u l=10u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

save @n.xm1.nsg13_hv_nmos[ids] @n.xm1.nsg13_hv_nmos[gm]
save @n.xm2.nsg13_hv_nmos[ids] @n.xm2.nsg13_hv_nmos[gm]
save @n.xm3.nsg13_hv_nmos[ids] @n.xm3.nsg13_hv_nmos[gm]
save @n.xm4.nsg13_hv_nmos[ids] @n.xm4.nsg13_hv_nmos[gm]
save @n.xm5.nsg13_hv_nmos[ids] @n.xm5.nsg13_hv_nmos[gm]
save @n.xm6.nsg13_hv_nmos[ids] @n.xm6.nsg13_hv_nmos[gm]
save @n.xm7.nsg13_hv_nmos[ids] @n.xm7.nsg13_hv_nmos[gm]
save @n.xm8.nsg13_hv_nmos[ids] @n.xm8.nsg13_hv_nmos[gm]
dc VGS 0 1.5 1m

wrdata sweep.dat
+ @n.xm1.nsg13_hv_nmos[ids] @n.xm1.nsg13_hv_nmos[gm]
+ @n.xm2.nsg13_hv_nmos[ids] @n.xm2.nsg13_hv_nmos[gm]
+ @n.xm3.nsg13_hv_nmos[ids] @n.xm3.nsg13_hv_nmos[gm]
+ @n.xm4.nsg13_hv_nmos[ids] @n.xm4.nsg13_hv_nmos[gm]
+ @n.xm5.nsg13_hv_nmos[ids] @n.xm5.nsg13_hv_nmos[gm]
+ @n.xm6.nsg13_hv_nmos[ids] @n.xm6.nsg13_hv_nmos[gm]
+ @n.xm7.nsg13_hv_nmos[ids] @n.xm7.nsg13_hv_nmos[gm]
+ @n.xm8.nsg13_hv_nmos[ids] @n.xm8.nsg13_hv_nmos[gm]
.endc
.end
