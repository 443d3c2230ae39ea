* Test input for benches/cmrr.sp: 130 dB differential gain with a pole at 1 Hz, and a common-mode gain 40 dB under it with the same pole
.subckt baseband_amp VDD VSS INP INN OUT IBIAS
RIBIAS IBIAS VSS 1meg

GD 0 o1 INP INN 1m
RD o1 0 3.16227766e9
CD o1 0 50.3292121p

BC 0 c I = 1m * ((v(INP) + v(INN)) / 2 - v(VDD) / 2)
RC c 0 3.16227766e7
CC c 0 5.03292121n

BOUT OUT 0 V = v(o1) + v(c)
.ends
