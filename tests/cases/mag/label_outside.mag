magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 756 48
rlabel metal1 0 0 380 48 0 VSS
<< end >>
