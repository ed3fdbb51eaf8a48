magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 100 48
use flat_self  again
timestamp 1700000000
transform 1 0 200 0 1 0
box 0 0 100 48
<< end >>
