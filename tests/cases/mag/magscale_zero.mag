magic
tech sky130A
magscale 0 2
timestamp 1700000000
<< metal1 >>
rect 0 0 400 48
<< end >>
