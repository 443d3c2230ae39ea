magic
tech ihp-sg13g2
timestamp 1798171599
<< poly >>
rect 0 23 100 43
rect 0 7 7 23
rect 93 7 100 23
rect 0 0 100 7
rect 0 293 100 313
rect 0 313 7 329
rect 93 313 100 329
rect 0 329 100 336
<< polycont >>
rect 7 7 93 23
rect 7 313 93 329
<< psubdiff >>
rect 160 176 220 198
rect 160 160 182 176
rect 198 160 220 176
rect 160 138 220 160
<< psubdiffcont >>
rect 182 160 198 176
<< xpolyres >>
rect 0 43 100 293
<< metal1 >>
rect 0 23 100 30
rect 0 7 7 23
rect 93 7 100 23
rect 0 -20 100 7
rect 0 -50 10 -20
rect 90 -50 100 -20
rect 0 -60 100 -50
rect 0 306 100 313
rect 0 313 7 329
rect 93 313 100 329
rect 0 329 100 356
rect 0 356 10 386
rect 90 356 100 386
rect 0 386 100 396
rect 160 176 220 198
rect 160 160 182 176
rect 198 160 220 176
rect 160 138 220 160
<< via1 >>
rect 10 -50 90 -20
rect 10 356 90 386
<< metal2 >>
rect 0 -20 100 -10
rect 0 -50 10 -20
rect 90 -50 100 -20
rect 0 -60 100 -50
rect 0 346 100 356
rect 0 356 10 386
rect 90 356 100 386
rect 0 386 100 396
<< labels >>
flabel metal2 0 -60 100 -10 0 FreeSans 80 0 0 0 A
port 1 nsew signal bidirectional
flabel metal2 0 346 100 396 0 FreeSans 80 0 0 0 B
port 2 nsew signal bidirectional
flabel metal1 160 138 220 198 0 FreeSans 80 0 0 0 SUB
port 3 nsew signal bidirectional
<< end >>
