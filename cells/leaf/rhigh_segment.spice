* rhigh_segment: one rhigh bar, W 1 um, L 1 um between the contact heads; SUB is the body terminal
.subckt rhigh_segment A B SUB
XR1 A B SUB rhigh w=1u l=1u
.ends
