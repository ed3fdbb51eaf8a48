magic
tech sky130A
magscale 1 2
timestamp 1700000000
use placed_leaf leaf_0
timestamp 1700000000
transform 1 0 0 0 1 0
use placed_leaf leaf_1
timestamp 1700000000
transform -1 0 800 0 1 0
box 0 0 400 544
<< end >>
