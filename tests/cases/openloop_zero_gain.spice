* Test input for benches/openloop.sp: an amplifier whose output is tied to 0 V
.subckt baseband_amp VDD VSS INP INN OUT IBIAS

* Instruments for the op figures
XM1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=3u ng=1
RM9 b9 VSS 1meg
XM9 b9 b9 VDD VDD sg13_hv_pmos w=5u l=1u ng=1
RC3 VDD c1 1meg
XC3 c1 VSS cap_cmim w=5u l=5u
RR1 VDD r1 1meg
XR1 r1 VSS VSS rhigh w=1u l=2.5u

* The deck's nodeset names o1, so a first stage stays
G1 0 o1 INP INN 1m
R1 o1 0 1meg
VOUT OUT 0 0
.ends
