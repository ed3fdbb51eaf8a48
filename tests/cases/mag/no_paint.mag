magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< end >>
