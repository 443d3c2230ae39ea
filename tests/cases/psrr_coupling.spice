* Test input for benches/psrr.sp: a 120 dB follower whose input sees 1e-4 of VDD, rising from 1 kHz
.subckt baseband_amp VDD VSS INP INN OUT IBIAS
RIBIAS IBIAS VSS 1meg

* v(lead) is VDD's rate of change times 1/(2 pi 1 kHz): the current of 159.155 uF, read across 1 ohm
CLEAD VDD sense 159.154943u
VSENSE sense 0 0
HLEAD lead 0 VSENSE 1

BOUT OUT 0 V = 1e6 * (v(INP) - v(INN) + 1e-4 * (v(VDD) + v(lead)))

* The node that the bench's node set names
RO1 o1 VSS 1meg
.ends
