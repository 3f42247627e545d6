* second_cell, as Magic extracts it with rc, its substrate untied
.subckt second_cell drain gate source
X0 drain__label0xt0 gate__label1xt0 source__label2xt0 source sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Rw0 drain drain__label0xt0 8.0
Rw1 gate gate__label1xt0 30.0
Rw2 source source__label2xt0 2.0
Cw0 gate__label1xt0 untied_substrate 4e-15
Cw1 gate drain__label0xt0 0.6f
Cw2 drain untied_substrate 7e-15
.ends
