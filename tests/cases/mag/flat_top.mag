magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -260 -260 1060 1348
<< metal2 >>
rect 10 20 30 40
use flat_leaf  right
timestamp 1700000000
transform -1 0 800 0 1 0
box 0 0 400 544
use flat_leaf  upper
timestamp 1700000000
transform 1 0 0 0 -1 1088
box 0 0 400 544
<< end >>
