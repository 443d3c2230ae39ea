magic
tech ihp-sg13g2
timestamp 1798171551
<< nwell >>
rect -62 -62 302 122
<< hvnsubdiff >>
rect 0 0 240 60
<< metal1 >>
rect 0 0 240 60
<< labels >>
flabel metal1 0 0 240 60 0 FreeSans 80 0 0 0 VDD
port 1 nsew signal bidirectional
<< end >>
