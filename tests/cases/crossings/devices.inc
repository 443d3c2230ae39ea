* Devices of the three-device baseband_amp
.control
set amp_groups = ( pair cascode_p second_stage )
set amp_devices = ( pair n.xdut.xm1_r1c1.nsg13_hv_nmos cascode_p n.xdut.xm7_1.nsg13_hv_pmos )
set amp_devices = ( $amp_devices second_stage n.xdut.xm9_1.nsg13_hv_pmos )
.endc
