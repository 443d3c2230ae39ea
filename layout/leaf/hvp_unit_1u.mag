magic
tech ihp-sg13g2
timestamp 1798171599
<< nwell >>
rect -62 -80 252 655
<< hvpmos >>
rect 45 0 145 500
<< hvpdiff >>
rect 11 480 45 500
rect 11 20 18 480
rect 34 20 45 480
rect 11 0 45 20
rect 145 480 179 500
rect 145 20 156 480
rect 172 20 179 480
rect 145 0 179 20
<< hvpdiffc >>
rect 18 20 34 480
rect 156 20 172 480
<< hvnsubdiff >>
rect 0 576 190 593
rect 0 560 17 576
rect 173 560 190 576
rect 0 543 190 560
<< hvnsubdiffcont >>
rect 17 560 173 576
<< poly >>
rect 45 500 145 518
rect 45 -46 145 0
rect 45 -62 52 -46
rect 138 -62 145 -46
rect 45 -80 145 -62
<< polycont >>
rect 52 -62 138 -46
<< metal1 >>
rect 0 576 190 593
rect 0 560 17 576
rect 173 560 190 576
rect 0 553 190 560
rect 11 480 41 485
rect 11 20 18 480
rect 34 20 41 480
rect 11 15 41 20
rect 149 480 179 485
rect 149 20 156 480
rect 172 20 179 480
rect 149 15 179 20
rect 47 -46 143 -39
rect 47 -62 52 -46
rect 138 -62 143 -46
rect 47 -69 143 -62
<< labels >>
flabel metal1 149 15 179 485 0 FreeSans 80 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 47 -69 143 -39 0 FreeSans 80 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 11 15 41 485 0 FreeSans 80 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 0 553 190 593 0 FreeSans 80 0 0 0 B
port 4 nsew signal bidirectional
<< end >>
