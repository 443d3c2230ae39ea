* Test input for benches/cmrr.sp: 130 dB differential gain with a pole at 1 Hz, and a flat common-mode gain of 1e-3
.subckt baseband_amp VDD VSS INP INN OUT IBIAS
RIBIAS IBIAS VSS 1meg

GD 0 o1 INP INN 1m
RD o1 0 3.16227766e9
CD o1 0 50.3292121p

BOUT OUT 0 V = v(o1) + 1e-3 * ((v(INP) + v(INN)) / 2 - v(VDD) / 2)
.ends
