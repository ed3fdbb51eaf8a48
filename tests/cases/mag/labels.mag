magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 756 48
rect 133 240 191 298
rect 586 134 642 400
<< labels >>
rlabel metal1 142 240 182 298 0 A
port 1 nsew signal bidirectional
flabel metal1 s 586 240 642 298 0 FreeSans 80 0 0 0 Y
port 2 nsew signal bidirectional
rlabel metal1 0 0 380 48 0 VSS
port 3 nsew ground bidirectional
rlabel metal1 380 0 756 48 0 VSS
port 3 nsew ground bidirectional
<< end >>
