magic
tech sky130A
magscale 1 2
timestamp 1700000000
use placed_leaf leaf_0
timestamp 1700000000
transform 0 1 0 -1 0 400
box 0 0 400 544
<< end >>
