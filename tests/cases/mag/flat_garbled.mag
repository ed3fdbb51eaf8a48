magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 100 48
use garbled_rect  bad
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 400 48
<< end >>
