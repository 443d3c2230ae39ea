* ntap_piece: straight NWell-tie piece, 2.4 um by 0.6 um of tie in 3.64 um by 1.84 um of NWell
.subckt ntap_piece VDD
.ends
