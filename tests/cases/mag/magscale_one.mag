magic
tech sky130A
magscale 1 1
timestamp 1700000000
<< metal1 >>
rect -20 0 380 48
<< end >>
