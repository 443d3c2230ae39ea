# The baseband amplifier's first cut, from single-role arithmetic before Vouch's search: roles,
# sizes and passives at tt. It is no longer the source of cells/baseband_amp.spice; the
# amplifier search runs it beside its points for the sizing report's comparison.
# Currents are per device, and the pair's fingers and current are per side. Each role
# was sized with vouch size; its command and output stand above it.

dict set amp ibias 100n
dict set amp pattern {ABBAAB BAABBA ABBAAB BAABBA}

# Input pair, two whole patterns a side, which halves its IC against one pattern for
# more gm and less flicker noise at the same current
# $ bin/vouch size -type sg13_hv_nmos -id 300n -ic 0.0625 -length 3 -finger 5
# type sg13_hv_nmos  corner tt  ID 3e-07 A  IC target 0.0625
# W = 60.000 um  L = 3.000 um  fingers = 12 x 5.000 um
# IC = 0.06252 after rounding  I0 = 239.92 nA  n = 1.3656
dict set amp roles pair {type sg13_hv_nmos w 5 l 3 fingers 12 id 300n}

# NMOS cascodes
# $ bin/vouch size -type sg13_hv_nmos -id 300n -ic 0.375 -length 3 -finger 5
# type sg13_hv_nmos  corner tt  ID 3e-07 A  IC target 0.375
# W = 10.000 um  L = 3.000 um  fingers = 2 x 5.000 um
# IC = 0.3751 after rounding  I0 = 239.92 nA  n = 1.3656
dict set amp roles cascode_n {type sg13_hv_nmos w 5 l 3 fingers 2 id 300n}

# PMOS load, in moderate inversion for a low gm; L = 5 um keeps the mirror pole
# above 2 MHz, where L = 10 um put it near the crossing
# $ bin/vouch size -type sg13_hv_pmos -id 300n -ic 2 -length 5 -finger 7
# type sg13_hv_pmos  corner tt  ID 3e-07 A  IC target 2
# W = 7.000 um  L = 5.000 um  fingers = 1 x 7.000 um
# IC = 1.972 after rounding  I0 = 108.64 nA  n = 1.5405
dict set amp roles load {type sg13_hv_pmos w 7 l 5 fingers 1 id 300n}

# Load cascodes, short and wide for a low VSG, which leaves the load its headroom
# $ bin/vouch size -type sg13_hv_pmos -id 300n -ic 0.065 -length 0.5 -finger 5
# type sg13_hv_pmos  corner tt  ID 3e-07 A  IC target 0.065
# W = 20.000 um  L = 0.500 um  fingers = 4 x 5.000 um
# IC = 0.06534 after rounding  I0 = 114.79 nA  n = 1.5086
dict set amp roles cascode_p {type sg13_hv_pmos w 5 l 0.5 fingers 4 id 300n}

# Second stage
# $ bin/vouch size -type sg13_hv_pmos -id 975n -ic 0.4 -length 1 -finger 5
# type sg13_hv_pmos  corner tt  ID 9.75e-07 A  IC target 0.4
# W = 20.000 um  L = 1.000 um  fingers = 4 x 5.000 um
# IC = 0.4094 after rounding  I0 = 119.07 nA  n = 1.5378
dict set amp roles m9 {type sg13_hv_pmos w 5 l 1 fingers 4 id 975n}

# NMOS mirror unit of 25 nA on the IBIAS gate: M10, the tail, the reference and M18.
# IC near 1 lifts the reference's VGS, so that the wide-swing cascode M14 stays
# saturated at ss and 125 C.
# $ bin/vouch size -type sg13_hv_nmos -id 25n -ic 1 -length 10 -finger 1
# type sg13_hv_nmos  corner tt  ID 2.5e-08 A  IC target 1
# W = 1.000 um  L = 10.000 um  fingers = 1 x 1.000 um
# IC = 1.129 after rounding  I0 = 221.43 nA  n = 1.3746
dict set amp roles m10 {type sg13_hv_nmos w 1 l 10 fingers 39 id 975n}
dict set amp roles tail {type sg13_hv_nmos w 1 l 10 fingers 25 id 625n}
dict set amp roles reference {type sg13_hv_nmos w 1 l 10 fingers 4 id 100n}
dict set amp roles bias_p_sink {type sg13_hv_nmos w 1 l 10 fingers 1 id 25n}

# Tail cascodes
# $ bin/vouch size -type sg13_hv_nmos -id 625n -ic 0.26 -length 3 -finger 5
# type sg13_hv_nmos  corner tt  ID 6.25e-07 A  IC target 0.26
# W = 30.000 um  L = 3.000 um  fingers = 6 x 5.000 um
# IC = 0.2605 after rounding  I0 = 239.92 nA  n = 1.3656
dict set amp roles tail_cascode {type sg13_hv_nmos w 5 l 3 fingers 6 id 625n}

# $ bin/vouch size -type sg13_hv_nmos -id 100n -ic 0.25 -length 3 -finger 5
# type sg13_hv_nmos  corner tt  ID 1e-07 A  IC target 0.25
# W = 5.000 um  L = 3.000 um  fingers = 1 x 5.000 um
# IC = 0.2501 after rounding  I0 = 239.92 nA  n = 1.3656
dict set amp roles reference_cascode {type sg13_hv_nmos w 5 l 3 fingers 1 id 100n}

# PMOS bias unit of 25 nA: M17 and its mirrors M16 and M20, and the diodes M15 and M19,
# all at the narrowest and longest finger for the largest VSG
# $ bin/vouch size -type sg13_hv_pmos -id 25n -ic 8 -length 10 -finger 0.3
# type sg13_hv_pmos  corner tt  ID 2.5e-08 A  IC target 8
# W = 0.300 um  L = 10.000 um  fingers = 1 x 0.300 um
# IC = 7.83 after rounding  I0 = 106.43 nA  n = 1.5396
dict set amp roles bias_p {type sg13_hv_pmos w 0.3 l 10 fingers 1 id 25n}
dict set amp roles vbdiff_source {type sg13_hv_pmos w 0.3 l 10 fingers 1 id 25n}
dict set amp roles cascode_bias_source {type sg13_hv_pmos w 0.3 l 10 fingers 1 id 25n}
dict set amp roles vbdiff {type sg13_hv_pmos w 0.3 l 10 fingers 1 id 25n}
dict set amp roles cascode_bias {type sg13_hv_pmos w 0.3 l 10 fingers 1 id 25n}

# Compensation: C3 of 65 units (2.49 pF at tt) and R1 of 21 segments in series. R1 sits
# in a narrow window between the phase margin at ss_hot_rcmin and the crossing at
# ff_cold_rcmax, which a longer R1 lifts onto the lead-zero plateau, so its segments are
# short. It was stepped one segment at a time on the openloop bench at the five corners.
dict set amp cmim {w 5 l 5}
dict set amp c3 65
dict set amp c1 1
dict set amp c2 1
dict set amp rhigh {w 1 l 2.5}
dict set amp r1 21
