* Test input for benches/openloop.sp: the two-pole amplifier with an inverting band-pass path peaking at 5 MHz
.subckt baseband_amp VDD VSS INP INN OUT IBIAS

* Instruments for the op figures
XM1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=3u ng=1
RM9 b9 VSS 1meg
XM9 b9 b9 VDD VDD sg13_hv_pmos w=5u l=1u ng=1
RC3 VDD c1 1meg
XC3 c1 VSS cap_cmim w=5u l=5u
RR1 VDD r1 1meg
XR1 r1 VSS VSS rhigh w=1u l=2.5u

* Two-pole path
G1 0 o1 INP INN 1m
R1 o1 0 1G
C1 o1 0 500p
G2 0 o2 o1 0 1m
R2 o2 0 1k
C2 o2 0 80p

* Band-pass path, Q of 2, inverting
G3 o3 0 INP INN 1m
R3 o3 0 1k
L3 o3 0 16u
C3 o3 0 64p

* Sum of both paths
EBAND band 0 o3 0 2
EOUT OUT band o2 0 3.16227766
.ends
