magic
tech ihp-sg13g2
timestamp 1798171599
<< nwell >>
rect -62 -62 122 122
<< hvnsubdiff >>
rect 0 38 60 60
rect 0 22 22 38
rect 38 22 60 38
rect 0 0 60 22
<< hvnsubdiffcont >>
rect 22 22 38 38
<< metal1 >>
rect 0 38 60 60
rect 0 22 22 38
rect 38 22 60 38
rect 0 0 60 22
<< labels >>
flabel metal1 0 0 60 60 0 FreeSans 80 0 0 0 VDD
port 1 nsew signal bidirectional
<< end >>
