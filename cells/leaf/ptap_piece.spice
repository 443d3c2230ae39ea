* ptap_piece: straight substrate-tie piece, 2.4 um by 0.6 um
.subckt ptap_piece VSS
.ends
