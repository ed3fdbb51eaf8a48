magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 1200 48
use placed_leaf leaf_0
timestamp 1700000000
transform 1 0 0 0 1 0
