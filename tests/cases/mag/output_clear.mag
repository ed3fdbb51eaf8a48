magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 756 59
rect 0 485 756 544
rect 133 240 191 298
rect 586 134 642 400
rect 428 240 486 298
<< labels >>
rlabel metal1 142 240 182 298 0 A
port 1 nsew signal bidirectional
rlabel metal1 437 240 477 298 0 B
port 2 nsew signal bidirectional
rlabel metal1 586 240 642 298 0 Y
port 3 nsew signal bidirectional
<< end >>
