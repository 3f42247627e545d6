magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -300 -300 500 400
<< end >>
