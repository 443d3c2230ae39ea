magic
tech ihp-sg13g2
timestamp 1798171599
<< poly >>
rect 0 23 100 43
rect 0 7 7 23
rect 93 7 100 23
rect 0 0 100 7
rect 0 143 100 163
rect 0 163 7 179
rect 93 163 100 179
rect 0 179 100 186
<< polycont >>
rect 7 7 93 23
rect 7 163 93 179
<< psubdiff >>
rect 160 101 220 123
rect 160 85 182 101
rect 198 85 220 101
rect 160 63 220 85
<< psubdiffcont >>
rect 182 85 198 101
<< xpolyres >>
rect 0 43 100 143
<< metal1 >>
rect 0 23 100 30
rect 0 7 7 23
rect 93 7 100 23
rect 0 -20 100 7
rect 0 -50 10 -20
rect 90 -50 100 -20
rect 0 -60 100 -50
rect 0 156 100 163
rect 0 163 7 179
rect 93 163 100 179
rect 0 179 100 206
rect 0 206 10 236
rect 90 206 100 236
rect 0 236 100 246
rect 160 101 220 123
rect 160 85 182 101
rect 198 85 220 101
rect 160 63 220 85
<< via1 >>
rect 10 -50 90 -20
rect 10 206 90 236
<< metal2 >>
rect 0 -20 100 -10
rect 0 -50 10 -20
rect 90 -50 100 -20
rect 0 -60 100 -50
rect 0 196 100 206
rect 0 206 10 236
rect 90 206 100 236
rect 0 236 100 246
<< labels >>
flabel metal2 0 -60 100 -10 0 FreeSans 80 0 0 0 A
port 1 nsew signal bidirectional
flabel metal2 0 196 100 246 0 FreeSans 80 0 0 0 B
port 2 nsew signal bidirectional
flabel metal1 160 63 220 123 0 FreeSans 80 0 0 0 SUB
port 3 nsew signal bidirectional
<< end >>
