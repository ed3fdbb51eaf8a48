magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal3 >>
rect 0 0 60 1632
use predec3to8_n1  predecoder0
timestamp 1700000000
transform 1 0 0 0 1 1732
box 0 0 600 4352
use predec3to8_n1  predecoder1
timestamp 1700000000
transform 1 0 0 0 1 6184
box 0 0 600 4352
<< end >>
