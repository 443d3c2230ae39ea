* ptap_piece with a line the check does not read
.subckt ptap_piece VSS
.param width=2.4u
.ends
