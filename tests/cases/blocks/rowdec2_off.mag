magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 400 48
rect 300 195 400 241
rect 300 848 400 894
rect 0 1040 400 1088
<< labels >>
rlabel metal1 300 195 400 241 0 wl0
port 1 nsew signal bidirectional
rlabel metal1 300 848 400 894 0 wl1
port 2 nsew signal bidirectional
<< end >>
