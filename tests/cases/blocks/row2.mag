magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 1252 48
rect 0 195 1252 241
rect 0 496 1252 544
use bit  cell0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 626 544
use bit  cell1
timestamp 1700000000
transform -1 0 1252 0 1 0
box 0 0 626 544
<< labels >>
rlabel metal1 0 195 168 241 0 WL
port 1 nsew signal bidirectional
rlabel metal1 0 0 1252 48 0 VSS
port 2 nsew ground bidirectional
<< end >>
