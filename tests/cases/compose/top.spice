* Composition case: a two-cell top netlist in the form xschem writes
.subckt amp vdd vss inp out
*.PININFO vdd:B vss:B inp:B out:B
xfirst d1 inp vdd vss first_cell
xsecond out d1 vss second_cell
.ends

.subckt first_cell drain gate source body
XM1 drain gate source body sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends

.subckt second_cell drain gate source
XM1 drain gate source source sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 m=1
.ends
