magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 1200 48
use placed_leaf leaf_0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 400 544
use placed_leaf leaf_1
timestamp 1700000000
transform -1 0 800 0 1 0
box 0 0 400 544
use placed_leaf leaf_2
timestamp 1700000000
transform 1 0 800 0 -1 544
box 0 0 400 544
<< end >>
