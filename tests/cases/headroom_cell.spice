* Test input: three kit devices at known bias behind an ideal follower, for the headroom deck
.subckt baseband_amp VDD VSS INP INN OUT IBIAS
EFOLLOW OUT VSS INP VSS 1
RBIAS IBIAS VSS 1meg
RO1 o1 VSS 1meg
VGATE gate VSS 0.6
VHIGH high VSS 1.5
VLOW low VSS 0.02
XSAT VDD gate VSS VSS sg13_hv_nmos w=5u l=3u ng=1
XLOW INP gate VSS VSS sg13_hv_nmos w=5u l=3u ng=1
XTRIODE low high VSS VSS sg13_hv_nmos w=5u l=3u ng=1
.ends
