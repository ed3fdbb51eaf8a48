magic
tech sky130A
timestamp 1700000000
<< metal1 >>
rect 0 0 400 48
magscale 1 2
<< end >>
