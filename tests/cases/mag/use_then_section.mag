magic
tech sky130A
magscale 1 2
timestamp 1700000000
use placed_leaf leaf_0
timestamp 1700000000
transform 1 0 0 0 1 0
<< labels >>
rlabel metal1 0 0 380 48 0 VSS
port 1 nsew ground bidirectional
<< end >>
