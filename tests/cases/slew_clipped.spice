* Test input for benches/slew.sp: an output current clipped at 0.603 uA up and 1.005 uA down into
* 2.01 pF (1 pF here, the bench's 1 pF load and 10 fF from the input), so 0.3 and 0.5 V/us
.subckt baseband_amp VDD VSS INP INN OUT IBIAS

* Instruments for the op figures
XM1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=3u ng=1
RM9 b9 VSS 1meg
XM9 b9 b9 VDD VDD sg13_hv_pmos w=5u l=1u ng=1
RC3 VDD c1 1meg
XC3 c1 VSS cap_cmim w=5u l=5u

BOUT 0 OUT I = max(-1.005u, min(0.603u, 10u * (v(INP) - v(INN))))
COUT OUT 0 1p
CFEED INP OUT 10f

* The node that the bench's node set names
RO1 o1 VSS 1meg
.ends
