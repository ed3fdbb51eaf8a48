magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect -20 0 380 48
<< nwell >>
rect 0 272 400 544
<< end >>
