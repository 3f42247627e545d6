* Composition case: one cell at the top and both one level down, as xschem writes them
.subckt amp vdd vss inp out
*.PININFO vdd:B vss:B inp:B out:B
xmid inp n1 vss vdd mid
xsecond out n1 vss second_cell
.ends

.subckt mid inp n1 gnd supply
*.PININFO inp:B n1:B gnd:B supply:B
xfirst d1 inp supply gnd first_cell
xsecond n1 d1 gnd second_cell
.ends

.subckt first_cell drain gate source body
XM1 drain gate source body sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends

.subckt second_cell drain gate source
XM1 drain gate source source sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
.ends
