* ptap_corner: corner substrate-tie piece, 0.6 um by 0.6 um
.subckt ptap_corner VSS
.ends
