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
rect 40 5 70 17
rect 1110 33 1140 45
rect 1110 17 1117 33
rect 1133 17 1140 33
rect 1110 5 1140 17
rect 92 -46 1088 -39
rect 92 -62 97 -46
rect 1083 -62 1088 -46
rect 92 -69 1088 -62
<< labels >>
flabel metal1 1110 5 1140 45 0 FreeSans 80 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 92 -69 1088 -39 0 FreeSans 80 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 40 5 70 45 0 FreeSans 80 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 0 120 1180 160 0 FreeSans 80 0 0 0 B
port 4 nsew signal bidirectional
<< end >>
