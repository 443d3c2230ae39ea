magic
tech ihp-sg13g2
timestamp 1798171599
<< hvnmos >>
rect 90 0 1090 100
<< hvndiff >>
rect 35 80 90 100
rect 35 20 47 80
rect 63 20 90 80
rect 35 0 90 20
rect 1090 80 1145 100
rect 1090 20 1117 80
rect 1133 20 1145 80
rect 1090 0 1145 20
<< hvndiffc >>
rect 47 20 63 80
rect 1117 20 1133 80
<< hvpsubdiff >>
rect 0 193 1180 210
rect 0 177 17 193
rect 1163 177 1180 193
rect 0 160 1180 177
<< hvpsubdiffcont >>
rect 17 177 1163 193
<< poly >>
rect 90 100 1090 118
rect 90 -46 1090 0
rect 90 -62 97 -46
rect 1083 -62 1090 -46
rect 90 -80 1090 -62
<< polycont >>
rect 97 -62 1083 -46
<< metal1 >>
rect 0 193 1180 210
rect 0 177 17 193
rect 1163 177 1180 193
rect 0 170 1180 177
rect 40 80 70 85
rect 40 20 47 80
rect 63 20 70 80
rect 40 -39 70 20
rect 1110 80 1140 85
rect 1110 20 1117 80
rect 1133 20 1140 80
rect 1110 -39 1140 20
rect 40 -46 1140 -39
rect 40 -62 97 -46
rect 1083 -62 1140 -46
rect 40 -69 1140 -62
<< labels >>
flabel metal1 40 -69 1140 -39 0 FreeSans 80 0 0 0 T
port 1 nsew signal bidirectional
flabel metal1 0 170 1180 210 0 FreeSans 80 0 0 0 B
port 2 nsew signal bidirectional
<< end >>
