* Test input for benches/openloop.sp and benches/slew.sp: the instruments of the ideal baseband_amp cases
.control
set amp_m1 = ( n.xdut.xm1.nsg13_hv_nmos )
set amp_m2 = ( n.xdut.xm1.nsg13_hv_nmos )
set amp_m9 = ( n.xdut.xm9.nsg13_hv_pmos )
set amp_m10 = ( n.xdut.xm9.nsg13_hv_pmos )
set amp_c3 = ( c.xdut.xc3.c1 )
set amp_c1 = ( c.xdut.xc3.c1 )
set amp_c2 = ( c.xdut.xc3.c1 )
set amp_load = ( n.xdut.xm9.nsg13_hv_pmos )
set amp_r1 = ( n.xdut.xr1.nr1 )
.endc
