* Test input for benches/thd.sp: a linear follower
.subckt baseband_amp VDD VSS INP INN OUT IBIAS
RIBIAS IBIAS VSS 1meg
BOUT OUT 0 V = v(INP)

* The node that the bench's node set names
RO1 o1 VSS 1meg
.ends
