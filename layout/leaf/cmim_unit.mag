magic
tech ihp-sg13g2
timestamp 1798171599
<< metal5 >>
rect -60 -60 560 560
rect 150 -260 350 -60
<< mimcap >>
rect 0 480 500 500
rect 0 20 20 480
rect 480 20 500 480
rect 0 0 500 20
<< mimcapcontact >>
rect 20 20 480 480
<< metal6 >>
rect 150 480 350 760
<< labels >>
flabel metal6 150 560 350 760 0 FreeSans 80 0 0 0 PLUS
port 1 nsew signal bidirectional
flabel metal5 150 -260 350 -60 0 FreeSans 80 0 0 0 MINUS
port 2 nsew signal bidirectional
<< end >>
