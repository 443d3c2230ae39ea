magic
tech ihp-sg13g2
timestamp 1798171599
<< hvnmos >>
rect 90 0 1090 50
<< hvndiff >>
rect 35 33 90 50
rect 35 17 47 33
rect 63 17 90 33
rect 35 0 90 17
rect 1090 33 1145 50
rect 1090 17 1117 33
rect 1133 17 1145 33
rect 1090 0 1145 17
<< hvndiffc >>
rect 47 17 63 33
rect 1117 17 1133 33
<< hvpsubdiff >>
rect 0 143 1180 160
rect 0 127 17 143
rect 1163 127 1180 143
rect 0 110 1180 127
<< hvpsubdiffcont >>
rect 17 127 1163 143
<< poly >>
rect 90 50 1090 68
rect 90 -46 1090 0
rect 90 -62 97 -46
rect 1083 -62 1090 -46
rect 90 -80 1090 -62
<< polycont >>
rect 97 -62 1083 -46
<< metal1 >>
rect 0 143 1180 160
rect 0 127 17 143
rect 1163 127 1180 143
rect 0 120 1180 127
rect 40 33 70 45
rect 40 17 47 33
rect 63 17 70 33
rect 40 -39 70 17
rect 1110 33 1140 45
rect 1110 17 1117 33
rect 1133 17 1140 33
rect 1110 -39 1140 17
rect 40 -46 1140 -39
rect 40 -62 97 -46
rect 1083 -62 1140 -46
rect 40 -69 1140 -62
<< labels >>
flabel metal1 40 -69 1140 -39 0 FreeSans 80 0 0 0 T
port 1 nsew signal bidirectional
flabel metal1 0 120 1180 160 0 FreeSans 80 0 0 0 B
port 2 nsew signal bidirectional
<< end >>
