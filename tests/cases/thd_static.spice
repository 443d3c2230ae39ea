* Test input for benches/thd.sp: a follower with out = in + 0.004 x^2 + 0.0032 x^3, x = in - VDD/2
.subckt baseband_amp VDD VSS INP INN OUT IBIAS
RIBIAS IBIAS VSS 1meg
BX x 0 V = v(INP) - v(VDD) / 2
BOUT OUT 0 V = v(INP) + 0.004 * v(x) * v(x) + 0.0032 * v(x) * v(x) * v(x)

* The node that the bench's node set names
RO1 o1 VSS 1meg
.ends
