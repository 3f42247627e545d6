* The cells of bench noise
* irnmc, a planted flat extraction: renumbered devices, rc pieces, wire resistors
.subckt irnmc vdd vss inp inn out ibias
X0 xcore_x2__a_n1403_1762t18 inp__label2xt3 tail__label4xt10 vss__label1xt3 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X1 tail__label4xt7 inn__label3xt0 xcore_x1__a_n7558_9085t20 vss__label1xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X2 xcore_d1__a_n7958_8972t8 inp__label2xt7 tail__label4xt12 vss__label1xt8 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X3 tail__label4xt2 inn__label3xt4 xcore_d2__a_n487_1762t1 vss__label1xt12 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X4 vdd__label0xt59 xcore_d1__a_n7958_8972t6 xcore_d1__a_n7958_8972t7 vdd__label0xt58 sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X5 xcore_d2__a_n487_1762t5 xcore_d2__a_n487_1762t4 vdd__label0xt11 vdd__label0xt10 sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X6 xcore_x2__a_n1403_1762t8 xcore_d1__a_n7958_8972t15 vdd__label0xt47 vdd__label0xt46 sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X7 xcore_y1__a_n3177_378t2 pcas__label6xt0 xcore_x1__a_n7558_9085t3 vdd__label0xt84 sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=1
X8 n1__label5xt0 ncas__label7xt1 xcore_z2__a_n487_373t4 vss__label1xt21 sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X9 xcore_z1__a_n2861_378t0 xcore_y1__a_n3177_378t6 vss__label1xt2 vss__label1xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X10 m__a_n9210_310t1 n1__label5xt3 vss__label1xt40 vss__label1xt40 sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X11 n2__a_n9932_88t2 ibias__label5xt1 vss__label1xt41 vss__label1xt41 sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2
X12 out__label4xt1 n2__a_n9932_88t3 vss__label1xt42 vss__label1xt42 sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=0.5
X13 vdd__label0xt90 pbias__a_n120_9200t1 out__label4xt4 vdd__label0xt91 sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=1
X14 ibias__label5xt2 ibias__label5xt3 vss__label1xt43 vss__label1xt43 sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2
X15 pcas__label6xt2 pcas__label6xt3 vdd__label0xt92 vdd__label0xt92 sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2
X16 xcore_x1__a_n7558_9085t4 xcore_x1__a_n7558_9085t5 xcore_x1__a_n7558_9085t4 vdd__label0xt0 sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.29 as=0 ps=0 w=12 l=1
X17 vss__label1xt28 vss__label1xt26 vss__label1xt28 vss__label1xt27 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.5
X18 n1__label5xt9 out__label4xt5 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Rw0 xcore_x1 xcore_x1__a_n7558_9085t20 12.5
Rw1 vdd vdd__label0xt76 3.2
Rw2 n1 n1__label5xt0 41.7
Cw0 xcore_d1__a_n7958_8972n17 xcore_d2__a_n487_1762n18 1.54022e-15
Cw1 n1__label5xn0 out 2.1e-16
.ends irnmc
