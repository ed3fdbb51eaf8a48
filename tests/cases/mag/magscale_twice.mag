magic
tech sky130A
magscale 1 2
magscale 1 1
timestamp 1700000000
<< metal1 >>
rect 0 0 400 48
<< end >>
