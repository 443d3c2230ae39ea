magic
tech ihp-sg13g2
timestamp 1798171551
<< hvpsubdiff >>
rect 0 0 240 60
<< metal1 >>
rect 0 0 240 60
<< labels >>
flabel metal1 0 0 240 60 0 FreeSans 80 0 0 0 VSS
port 1 nsew signal bidirectional
<< end >>
