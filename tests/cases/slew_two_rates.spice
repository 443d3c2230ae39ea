* Test input for benches/slew.sp: the rising current steps from 0.201 uA to 1.206 uA at 1.5 V, so
* 0.1 V/us below and 0.6 V/us above on 2.01 pF; falling stays at 1.005 uA, 0.5 V/us
.subckt baseband_amp VDD VSS INP INN OUT IBIAS

* Instruments for the op figures
XM1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=3u ng=1
RM9 b9 VSS 1meg
XM9 b9 b9 VDD VDD sg13_hv_pmos w=5u l=1u ng=1
RC3 VDD c1 1meg
XC3 c1 VSS cap_cmim w=5u l=5u

BOUT 0 OUT I = max(-1.005u, min(v(OUT) < 1.5 ? 0.201u : 1.206u, 10u * (v(INP) - v(INN))))
COUT OUT 0 1p
CFEED INP OUT 10f

* The node that the bench's node set names
RO1 o1 VSS 1meg
.ends
