* Test input for benches/openloop.sp: ideal two-pole amplifier, 130 dB, poles at 0.32 Hz and 1.99 MHz
.subckt baseband_amp VDD VSS INP INN OUT IBIAS

* Instruments for the op figures
XM1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=3u ng=1
RM9 b9 VSS 1meg
XM9 b9 b9 VDD VDD sg13_hv_pmos w=5u l=1u ng=1
RC3 VDD c1 1meg
XC3 c1 VSS cap_cmim w=5u l=5u
RR1 VDD r1 1meg
XR1 r1 VSS VSS rhigh w=1u l=2.5u

* First stage, 120 dB
G1 0 o1 INP INN 1m
R1 o1 0 1G
C1 o1 0 500p

* Second stage, 0 dB
G2 0 o2 o1 0 1m
R2 o2 0 1k
C2 o2 0 80p

EOUT OUT 0 o2 0 3.16227766
.ends
