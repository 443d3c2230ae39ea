magic
tech ihp-sg13g2
timestamp 1798171599
<< nwell >>
rect -62 -80 652 355
<< hvpmos >>
rect 45 0 545 200
<< hvpdiff >>
rect 11 180 45 200
rect 11 20 18 180
rect 34 20 45 180
rect 11 0 45 20
rect 545 180 579 200
rect 545 20 556 180
rect 572 20 579 180
rect 545 0 579 20
<< hvpdiffc >>
rect 18 20 34 180
rect 556 20 572 180
<< hvnsubdiff >>
rect 0 276 590 293
rect 0 260 17 276
rect 573 260 590 276
rect 0 243 590 260
<< hvnsubdiffcont >>
rect 17 260 573 276
<< poly >>
rect 45 200 545 218
rect 45 -46 545 0
rect 45 -62 52 -46
rect 538 -62 545 -46
rect 45 -80 545 -62
<< polycont >>
rect 52 -62 538 -46
<< metal1 >>
rect 0 276 590 293
rect 0 260 17 276
rect 573 260 590 276
rect 0 253 590 260
rect 11 180 41 185
rect 11 20 18 180
rect 34 20 41 180
rect 11 15 41 20
rect 549 180 579 185
rect 549 20 556 180
rect 572 20 579 180
rect 549 15 579 20
rect 47 -46 543 -39
rect 47 -62 52 -46
rect 538 -62 543 -46
rect 47 -69 543 -62
<< labels >>
flabel metal1 549 15 579 185 0 FreeSans 80 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 47 -69 543 -39 0 FreeSans 80 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 11 15 41 185 0 FreeSans 80 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 0 253 590 293 0 FreeSans 80 0 0 0 B
port 4 nsew signal bidirectional
<< end >>
