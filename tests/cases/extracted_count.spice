* pair_cascode in the form of a Magic extraction (ext2spice lvs). One INN finger is tied off as a dummy

.subckt hvn_unit_3u D G S B
X0 D G S B sg13_hv_nmos ad=2.75p pd=11.1u as=2.75p ps=11.1u w=5u l=3u
.ends

.subckt hvn_dummy_3u T B
X0 T T T B sg13_hv_nmos ad=2.75p pd=11.1u as=2.75p ps=11.1u w=5u l=3u
.ends

.subckt ptap_piece VSS
.ends

.subckt pair_cascode INP INN O1 X VCASC TAIL VSS
Xhvn_dummy_3u_0 VSS VSS hvn_dummy_3u
Xhvn_unit_3u_0 a_12_40# INP TAIL VSS hvn_unit_3u
Xhvn_unit_3u_1 a_60_40# INN TAIL VSS hvn_unit_3u
Xhvn_dummy_3u_1 VSS VSS hvn_dummy_3u
Xhvn_dummy_3u_2 VSS VSS hvn_dummy_3u
Xhvn_unit_3u_2 VSS VSS VSS VSS hvn_unit_3u
Xhvn_unit_3u_3 a_12_40# INP TAIL VSS hvn_unit_3u
Xhvn_dummy_3u_3 VSS VSS hvn_dummy_3u
Xhvn_dummy_3u_4 VSS VSS hvn_dummy_3u
Xhvn_unit_3u_4 O1 VCASC a_12_40# VSS hvn_unit_3u
Xhvn_unit_3u_5 X VCASC a_60_40# VSS hvn_unit_3u
Xhvn_dummy_3u_5 VSS VSS hvn_dummy_3u
Xptap_piece_0 VSS ptap_piece
.ends
