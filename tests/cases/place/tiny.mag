magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -300 -300 500 400
<< ndiff >>
rect 0 0 200 100
<< metal1 >>
rect -20 -60 220 -2
<< metal2 >>
rect 0 150 200 214
<< labels >>
rlabel metal2 0 150 200 214 0 d
port 1 nsew
rlabel metal1 -20 -60 220 -2 0 body
port 2 nsew
<< end >>
