magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 272 400 544
<< metal1 >>
rect -20 0 380 48
<< labels >>
rlabel metal1 0 0 380 48 0 VSS
port 1 nsew ground bidirectional
<< end >>

<< metal2 >>
rect 0 0 4000 4000
use leaf leaf_9
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 400 544
