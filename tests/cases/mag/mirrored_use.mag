magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -260 -260 1060 804
use leaf leaf_0
timestamp 1700000000
transform -1 0 800 0 1 0
box 0 0 400 544
use leaf leaf_1
timestamp 1700000000
transform 1 0 0 0 -1 544
box 0 0 400 544
<< end >>
