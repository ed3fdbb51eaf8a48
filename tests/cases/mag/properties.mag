magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect 0 272 400 544
<< metal1 >>
rect -20 0 380 48
<< labels >>
flabel metal1 s 0 0 380 48 0 FreeSans 80 0 0 0 VSS
port 1 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 400 544
string GDS_FILE inv1.gds
<< end >>
