magic
tech ihp-sg13g2
timestamp 1798171599
<< nwell >>
rect -62 -80 202 655
<< hvpmos >>
rect 45 0 95 500
<< hvpdiff >>
rect 11 480 45 500
rect 11 20 18 480
rect 34 20 45 480
rect 11 0 45 20
rect 95 480 129 500
rect 95 20 106 480
rect 122 20 129 480
rect 95 0 129 20
<< hvpdiffc >>
rect 18 20 34 480
rect 106 20 122 480
<< hvnsubdiff >>
rect 0 576 140 593
rect 0 560 17 576
rect 123 560 140 576
rect 0 543 140 560
<< hvnsubdiffcont >>
rect 17 560 123 576
<< poly >>
rect 45 500 95 518
rect 45 -46 95 0
rect 45 -62 52 -46
rect 88 -62 95 -46
rect 45 -80 95 -62
<< polycont >>
rect 52 -62 88 -46
<< metal1 >>
rect 0 576 140 593
rect 0 560 17 576
rect 123 560 140 576
rect 0 553 140 560
rect 11 480 41 485
rect 11 20 18 480
rect 34 20 41 480
rect 11 -39 41 20
rect 99 480 129 485
rect 99 20 106 480
rect 122 20 129 480
rect 99 -39 129 20
rect 11 -46 129 -39
rect 11 -62 52 -46
rect 88 -62 129 -46
rect 11 -69 129 -62
<< labels >>
flabel metal1 11 -69 129 -39 0 FreeSans 80 0 0 0 T
port 1 nsew signal bidirectional
flabel metal1 0 553 140 593 0 FreeSans 80 0 0 0 B
port 2 nsew signal bidirectional
<< end >>
