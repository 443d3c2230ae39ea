* ptap_piece with a second port that the layout lacks
.subckt ptap_piece VSS SUB
.ends
