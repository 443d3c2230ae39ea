* ptap_piece with its port under another name
.subckt ptap_piece GND
.ends
