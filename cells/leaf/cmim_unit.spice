* cmim_unit: one cap_cmim of 5 um by 5 um, top plate PLUS on TopMetal1, bottom plate MINUS on Metal5
.subckt cmim_unit PLUS MINUS
XC1 PLUS MINUS cap_cmim w=5u l=5u
.ends
