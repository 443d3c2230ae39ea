magic
tech ihp-sg13g2
timestamp 1798171599
<< nwell >>
rect -62 -80 1152 185
<< hvpmos >>
rect 45 0 1045 30
<< hvpdiff >>
rect 11 23 45 30
rect 11 7 18 23
rect 34 7 45 23
rect 11 0 45 7
rect 1045 23 1079 30
rect 1045 7 1056 23
rect 1072 7 1079 23
rect 1045 0 1079 7
<< hvpdiffc >>
rect 18 7 34 23
rect 1056 7 1072 23
<< hvnsubdiff >>
rect 0 106 1090 123
rect 0 90 17 106
rect 1073 90 1090 106
rect 0 73 1090 90
<< hvnsubdiffcont >>
rect 17 90 1073 106
<< poly >>
rect 45 30 1045 48
rect 45 -46 1045 0
rect 45 -62 52 -46
rect 1038 -62 1045 -46
rect 45 -80 1045 -62
<< polycont >>
rect 52 -62 1038 -46
<< metal1 >>
rect 0 106 1090 123
rect 0 90 17 106
rect 1073 90 1090 106
rect 0 83 1090 90
rect 11 23 41 31
rect 11 7 18 23
rect 34 7 41 23
rect 11 -1 41 7
rect 1049 23 1079 31
rect 1049 7 1056 23
rect 1072 7 1079 23
rect 1049 -1 1079 7
rect 47 -46 1043 -39
rect 47 -62 52 -46
rect 1038 -62 1043 -46
rect 47 -69 1043 -62
<< labels >>
flabel metal1 1049 -1 1079 31 0 FreeSans 80 0 0 0 D
port 1 nsew signal bidirectional
flabel metal1 47 -69 1043 -39 0 FreeSans 80 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 11 -1 41 31 0 FreeSans 80 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 0 83 1090 123 0 FreeSans 80 0 0 0 B
port 4 nsew signal bidirectional
<< end >>
