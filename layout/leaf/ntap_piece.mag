magic
tech ihp-sg13g2
timestamp 1798171599
<< nwell >>
rect -62 -62 302 122
<< hvnsubdiff >>
rect 0 38 240 60
rect 0 22 12 38
rect 228 22 240 38
rect 0 0 240 22
<< hvnsubdiffcont >>
rect 12 22 228 38
<< metal1 >>
rect 0 38 240 60
rect 0 22 12 38
rect 228 22 240 38
rect 0 0 240 22
<< labels >>
flabel metal1 0 0 240 60 0 FreeSans 80 0 0 0 VDD
port 1 nsew signal bidirectional
<< end >>
