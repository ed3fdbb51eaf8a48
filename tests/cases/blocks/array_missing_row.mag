magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal2 >>
rect 1800 0 1852 1088
use rowdec2  decoder
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 400 1088
use row_absent  row0
timestamp 1700000000
transform 1 0 400 0 1 0
box 0 0 1252 544
use row_absent  row1
timestamp 1700000000
transform 1 0 400 0 -1 1088
box 0 0 1252 544
<< labels >>
rlabel metal1 300 195 400 241 0 wl0
port 1 nsew signal bidirectional
rlabel metal1 300 847 400 893 0 wl1
port 2 nsew signal bidirectional
<< end >>
