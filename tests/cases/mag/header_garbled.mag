magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 272 400 544
<<metal1>>
rect -20 0 380 48
<< end >>
