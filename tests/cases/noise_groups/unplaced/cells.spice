* The cells of bench noise
* irnmc with a cell that the groups do not know
.subckt irnmc_bias_p in out source body
XMout_1 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_2 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_3 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_4 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_5 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_6 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_7 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_8 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_9 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_10 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMin_1 in in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMin_2 in in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_11 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_12 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_13 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_14 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_15 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_16 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_17 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_18 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_19 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMout_20 out in source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XD1 source source source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XD2 source source source body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
.ends irnmc_bias_p

.subckt irnmc_mb4 pcas vdd body
XMmb4_1 pcas pcas vdd body sky130_fd_pr__pfet_01v8_lvt l=2 w=1 nf=1 m=1
XD1 vdd vdd vdd body sky130_fd_pr__pfet_01v8_lvt l=2 w=1 nf=1 m=1
XD2 pcas pcas pcas body sky130_fd_pr__pfet_01v8_lvt l=2 w=1 nf=1 m=1
.ends irnmc_mb4

.subckt irnmc_mb5 ncas pbias vdd body
XMmb5_1 ncas pbias vdd body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XMmb5_2 ncas pbias vdd body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XD1 vdd vdd vdd body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
XD2 vdd vdd vdd body sky130_fd_pr__pfet_01v8 l=1 w=16 nf=1 m=1
.ends irnmc_mb5

.subckt irnmc_m18m19 in out source body
XMin_1 in in source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
XMin_2 in in source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
XMout_1 out in source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
XMout_2 out in source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
XMout_3 out in source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
XMout_4 out in source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
XMin_3 in in source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
XMin_4 in in source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
XD1 source source source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
XD2 source source source body sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 m=1
.ends irnmc_m18m19

.subckt irnmc_m7m8 in out source body gate
XMout_1 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_2 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_1 in gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_2 in gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_3 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_4 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_5 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_6 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_7 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_8 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_9 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_10 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_3 in gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_4 in gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_11 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_12 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XD1 source source source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XD2 source source source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
.ends irnmc_m7m8

.subckt irnmc_m10m9 in out source body gate
XMout_1 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_2 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_1 in gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_2 in gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_3 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_4 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_5 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_6 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_7 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_8 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_9 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_10 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_3 in gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_4 in gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_11 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_12 out gate source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XD1 source source source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
XD2 source source source body sky130_fd_pr__pfet_01v8_lvt l=2 w=2 nf=1 m=1
.ends irnmc_m10m9

.subckt irnmc_m11 y1 pcas x1 body
XMm11_1 y1 pcas x1 body sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=1 m=1
XMm11_2 y1 pcas x1 body sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=1 m=1
XD1 x1 x1 x1 body sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=1 m=1
XD2 x1 x1 x1 body sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=1 m=1
.ends irnmc_m11

.subckt irnmc_m12 n1 pcas x2 body
XMm12_1 n1 pcas x2 body sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=1 m=1
XMm12_2 n1 pcas x2 body sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=1 m=1
XD1 x2 x2 x2 body sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=1 m=1
XD2 x2 x2 x2 body sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=1 m=1
.ends irnmc_m12

.subckt irnmc_input inp inn dap dan dbp dbn tail body
XMap_1 dap inp tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMap_2 dap inp tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMbn_1 dbn inn tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMbn_2 dbn inn tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMbp_1 dbp inp tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMbp_2 dbp inp tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMan_1 dan inn tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMan_2 dan inn tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMan_3 dan inn tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMan_4 dan inn tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMbp_3 dbp inp tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMbp_4 dbp inp tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMbn_3 dbn inn tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMbn_4 dbn inn tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMap_3 dap inp tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XMap_4 dap inp tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XD1 tail tail tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XD2 tail tail tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XD3 tail tail tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
XD4 tail tail tail body sky130_fd_pr__nfet_01v8_lvt l=2 w=5 nf=1 m=1
.ends irnmc_input

.subckt irnmc_m13 y1 ncas z1 body
XMm13_1 y1 ncas z1 body sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 m=1
XD1 z1 z1 z1 body sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 m=1
XD2 y1 y1 y1 body sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 m=1
.ends irnmc_m13

.subckt irnmc_m14 n1 ncas z2 body
XMm14_1 n1 ncas z2 body sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 m=1
XD1 z2 z2 z2 body sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 m=1
XD2 n1 n1 n1 body sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 m=1
.ends irnmc_m14

.subckt irnmc_m15m16 in out source body gate
XMin_1 in gate source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_2 in gate source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_1 out gate source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_2 out gate source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_3 out gate source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
XMout_4 out gate source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_3 in gate source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
XMin_4 in gate source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
XD1 source source source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
XD2 source source source body sky130_fd_pr__nfet_01v8_lvt l=2 w=2 nf=1 m=1
.ends irnmc_m15m16

.subckt irnmc_core vdd vss inp inn tail n1 pcas ncas
xm7m8 d1 x1 vdd vdd d1 irnmc_m7m8
xm10m9 d2 x2 vdd vdd d2 irnmc_m10m9
xm11 y1 pcas x1 vdd irnmc_m11
xm12 n1 pcas x2 vdd irnmc_m12
xinput inp inn x2 x1 d1 d2 tail vss irnmc_input
xm13 y1 ncas z1 vss irnmc_m13
xm14 n1 ncas z2 vss irnmc_m14
xm15m16 z1 z2 vss vss y1 irnmc_m15m16
.ends irnmc_core

.subckt irnmc_m17 m n1 vss body
XMm17_1 m n1 vss body sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 m=1
XMm17_2 m n1 vss body sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 m=1
XD1 vss vss vss body sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 m=1
XD2 vss vss vss body sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 m=1
.ends irnmc_m17

.subckt irnmc_m21 out n2 vss body
XMm21_1 out n2 vss body sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=1 m=1
XMm21_2 out n2 vss body sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=1 m=1
XMm21_3 out n2 vss body sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=1 m=1
XMm21_4 out n2 vss body sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=1 m=1
XMm21_5 out n2 vss body sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=1 m=1
XMm21_6 out n2 vss body sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=1 m=1
XD1 vss vss vss body sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=1 m=1
XD2 vss vss vss body sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=1 m=1
.ends irnmc_m21

.subckt irnmc_caps c1top c1bot c2top c2bot dummy
XCD_1 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_2 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_3 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_4 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_5 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_6 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_7 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_8 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_9 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_10 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_11 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_12 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_13 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_14 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_15 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_16 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_17 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_18 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_19 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_20 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_21 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_22 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_23 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_1 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC2_1 c2top c2bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_24 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_25 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC2_2 c2top c2bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_2 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_3 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_4 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_5 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_6 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_7 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_8 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_9 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_10 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_11 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_26 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_27 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_12 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_13 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_14 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_15 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_16 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_17 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_18 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_19 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_20 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_21 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_22 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_28 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_29 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_23 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_24 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_25 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_26 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_27 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_28 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_29 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_30 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_31 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_32 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_33 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_30 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_31 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_34 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_35 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_36 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_37 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_38 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC2_3 c2top c2bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_39 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_40 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_41 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_42 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_43 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_32 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_33 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_44 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_45 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_46 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_47 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_48 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_49 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_50 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_51 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_52 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_53 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_54 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_34 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_35 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_55 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_56 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_57 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_58 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_59 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC2_4 c2top c2bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_60 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_61 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_62 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_63 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_64 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_36 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_37 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_65 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_66 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_67 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_68 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_69 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_70 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_71 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_72 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_73 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_74 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_75 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_38 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_39 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_76 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_77 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_78 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_79 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_80 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_81 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_82 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_83 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_84 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_85 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_86 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_40 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_41 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_87 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_88 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_89 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_90 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_91 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_92 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_93 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_94 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_95 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_96 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC2_5 c2top c2bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_42 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_43 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC2_6 c2top c2bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XC1_97 c1top c1bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_44 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_45 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_46 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_47 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_48 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_49 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_50 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_51 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_52 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_53 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_54 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_55 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_56 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_57 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_58 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_59 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_60 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_61 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_62 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_63 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_64 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_65 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
XCD_66 dummy dummy sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1
.ends irnmc_caps

.subckt irnmc_bias_n in out1 out2 out3 out4 source body
XMout3_1 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_2 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout1_1 out1 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout1_2 out1 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_3 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_4 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMin_1 in in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMin_2 in in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout2_1 out2 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout2_2 out2 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout4_1 out4 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout4_2 out4 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_5 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_6 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout1_3 out1 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout1_4 out1 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_7 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_8 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_9 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_10 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout1_5 out1 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout1_6 out1 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_11 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_12 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout4_3 out4 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout4_4 out4 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout2_3 out2 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout2_4 out2 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMin_3 in in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMin_4 in in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_13 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_14 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout1_7 out1 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout1_8 out1 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_15 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XMout3_16 out3 in source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XD1 source source source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
XD2 source source source body sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 m=1
.ends irnmc_bias_n

.subckt irnmc_mb6 ncas vss body
XMmb6_1 ncas ncas vss body sky130_fd_pr__nfet_01v8_lvt l=2 w=0.5 nf=1 m=1
XMmb6_2 ncas ncas vss body sky130_fd_pr__nfet_01v8_lvt l=2 w=0.5 nf=1 m=1
XMmb6_3 ncas ncas vss body sky130_fd_pr__nfet_01v8_lvt l=2 w=0.5 nf=1 m=1
XMmb6_4 ncas ncas vss body sky130_fd_pr__nfet_01v8_lvt l=2 w=0.5 nf=1 m=1
XMmb6_5 ncas ncas vss body sky130_fd_pr__nfet_01v8_lvt l=2 w=0.5 nf=1 m=1
XMmb6_6 ncas ncas vss body sky130_fd_pr__nfet_01v8_lvt l=2 w=0.5 nf=1 m=1
XD1 vss vss vss body sky130_fd_pr__nfet_01v8_lvt l=2 w=0.5 nf=1 m=1
XD2 vss vss vss body sky130_fd_pr__nfet_01v8_lvt l=2 w=0.5 nf=1 m=1
.ends irnmc_mb6

.subckt irnmc_m99 y1 ncas z1 body
XMm99_1 y1 ncas z1 body sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 m=1
.ends irnmc_m99

.subckt irnmc vdd vss inp inn out ibias
xbias_p pbias out vdd vdd irnmc_bias_p
xmb4 pcas vdd vdd irnmc_mb4
xmb5 ncas pbias vdd vdd irnmc_mb5
xm18m19 m n2 vdd vdd irnmc_m18m19
xcore vdd vss inp inn tail n1 pcas ncas irnmc_core
xm17 m n1 vss vss irnmc_m17
xm21 out n2 vss vss irnmc_m21
xcaps n1 out n2 out vss irnmc_caps
xbias_n ibias tail n2 pbias pcas vss vss irnmc_bias_n
xmb6 ncas vss vss irnmc_mb6
xm99 out ncas n2 vss irnmc_m99
.ends irnmc
