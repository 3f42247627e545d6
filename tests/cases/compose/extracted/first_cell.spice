* first_cell, as Magic extracts it with rc
.subckt first_cell drain gate source body
X0 drain__label0xt0 gate__label1xt0 source__label2xt0 body__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Rw0 drain drain__label0xt0 12.5
Rw1 gate gate__label1xt0 40.1
Rw2 source source__label2xt0 3.2
Rw3 body body__label3xt0 120.0
Cw0 drain__label0xt0 body 10f
Cw1 drain gate 5e-15
Cw2 drain__label0xt0 drain 3e-15
Cw3 gate__label1xt0 body 2.5e-15
.ends
