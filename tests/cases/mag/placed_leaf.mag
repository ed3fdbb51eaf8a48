magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< ndiff >>
rect 0 0 100 50
<< end >>
