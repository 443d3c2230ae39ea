* ptap_piece cut off before its end
.subckt ptap_piece VSS
