magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal3 >>
rect 0 0 60 1632
use wldrv_k1p5  driver0
timestamp 1700000000
transform 1 0 100 0 1 0
box 0 0 400 544
use wldrv_k1p5  driver1
timestamp 1700000000
transform 1 0 100 0 -1 1088
box 0 0 400 544
use wldrv_k1p5  driver2
timestamp 1700000000
transform 1 0 100 0 1 1089
box 0 0 400 544
<< end >>
