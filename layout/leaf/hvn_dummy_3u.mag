magic
tech ihp-sg13g2
timestamp 1798171599
<< hvnmos >>
rect 90 0 390 500
<< hvndiff >>
rect 35 480 90 500
rect 35 20 47 480
rect 63 20 90 480
rect 35 0 90 20
rect 390 480 445 500
rect 390 20 417 480
rect 433 20 445 480
rect 390 0 445 20
<< hvndiffc >>
rect 47 20 63 480
rect 417 20 433 480
<< hvpsubdiff >>
rect 0 593 480 610
rect 0 577 17 593
rect 463 577 480 593
rect 0 560 480 577
<< hvpsubdiffcont >>
rect 17 577 463 593
<< poly >>
rect 90 500 390 518
rect 90 -46 390 0
rect 90 -62 97 -46
rect 383 -62 390 -46
rect 90 -80 390 -62
<< polycont >>
rect 97 -62 383 -46
<< metal1 >>
rect 0 593 480 610
rect 0 577 17 593
rect 463 577 480 593
rect 0 570 480 577
rect 40 480 70 485
rect 40 20 47 480
rect 63 20 70 480
rect 40 -39 70 20
rect 410 480 440 485
rect 410 20 417 480
rect 433 20 440 480
rect 410 -39 440 20
rect 40 -46 440 -39
rect 40 -62 97 -46
rect 383 -62 440 -46
rect 40 -69 440 -62
<< labels >>
flabel metal1 40 -69 440 -39 0 FreeSans 80 0 0 0 T
port 1 nsew signal bidirectional
flabel metal1 0 570 480 610 0 FreeSans 80 0 0 0 B
port 2 nsew signal bidirectional
<< end >>
