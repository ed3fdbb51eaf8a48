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
rect 0 48 1200 96
<< end >>
