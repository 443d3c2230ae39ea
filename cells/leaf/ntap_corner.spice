* ntap_corner: corner NWell-tie piece, 0.6 um by 0.6 um of tie in 1.84 um by 1.84 um of NWell
.subckt ntap_corner VDD
.ends
