tech sky130A
magscale 1 2
<< metal1 >>
rect 0 0 400 48
<< end >>
