v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IRNMC first stage, written by design/irnmc/schematic.tcl from the role cells} -200 -260 0 0 0.5 0.5 {}
C {iopin.sym} -420 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -420 40 0 1 {name=p2 lab=vss}
C {iopin.sym} -420 80 0 1 {name=p3 lab=inp}
C {iopin.sym} -420 120 0 1 {name=p4 lab=inn}
C {iopin.sym} -420 160 0 1 {name=p5 lab=tail}
C {iopin.sym} -420 200 0 1 {name=p6 lab=n1}
C {iopin.sym} -420 240 0 1 {name=p7 lab=pcas}
C {iopin.sym} -420 280 0 1 {name=p8 lab=ncas}
C {irnmc_m7m8.sym} 400 0 0 0 {name=xm7m8}
C {lab_pin.sym} 320 0 0 0 {name=l1 lab=d1}
C {lab_pin.sym} 320 20 0 0 {name=l2 lab=x1}
C {lab_pin.sym} 320 40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 60 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 320 80 0 0 {name=l5 lab=d1}
C {irnmc_m10m9.sym} 800 0 0 0 {name=xm10m9}
C {lab_pin.sym} 720 0 0 0 {name=l6 lab=d2}
C {lab_pin.sym} 720 20 0 0 {name=l7 lab=x2}
C {lab_pin.sym} 720 40 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 720 60 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 720 80 0 0 {name=l10 lab=d2}
C {irnmc_m11.sym} 400 320 0 0 {name=xm11}
C {lab_pin.sym} 320 320 0 0 {name=l11 lab=y1}
C {lab_pin.sym} 320 340 0 0 {name=l12 lab=pcas}
C {lab_pin.sym} 320 360 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 320 380 0 0 {name=l14 lab=vdd}
C {irnmc_m12.sym} 800 320 0 0 {name=xm12}
C {lab_pin.sym} 720 320 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 720 340 0 0 {name=l16 lab=pcas}
C {lab_pin.sym} 720 360 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 720 380 0 0 {name=l18 lab=vdd}
C {irnmc_input.sym} 0 320 0 0 {name=xinput}
C {lab_pin.sym} -80 320 0 0 {name=l19 lab=inp}
C {lab_pin.sym} -80 340 0 0 {name=l20 lab=inn}
C {lab_pin.sym} -80 360 0 0 {name=l21 lab=x2}
C {lab_pin.sym} -80 380 0 0 {name=l22 lab=x1}
C {lab_pin.sym} -80 400 0 0 {name=l23 lab=d1}
C {lab_pin.sym} -80 420 0 0 {name=l24 lab=d2}
C {lab_pin.sym} -80 440 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -80 460 0 0 {name=l26 lab=vss}
C {irnmc_m13.sym} 400 640 0 0 {name=xm13}
C {lab_pin.sym} 320 640 0 0 {name=l27 lab=y1}
C {lab_pin.sym} 320 660 0 0 {name=l28 lab=ncas}
C {lab_pin.sym} 320 680 0 0 {name=l29 lab=z1}
C {lab_pin.sym} 320 700 0 0 {name=l30 lab=vss}
C {irnmc_m14.sym} 800 640 0 0 {name=xm14}
C {lab_pin.sym} 720 640 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 720 660 0 0 {name=l32 lab=ncas}
C {lab_pin.sym} 720 680 0 0 {name=l33 lab=z2}
C {lab_pin.sym} 720 700 0 0 {name=l34 lab=vss}
C {irnmc_m15m16.sym} 400 960 0 0 {name=xm15m16}
C {lab_pin.sym} 320 960 0 0 {name=l35 lab=z1}
C {lab_pin.sym} 320 980 0 0 {name=l36 lab=z2}
C {lab_pin.sym} 320 1000 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 320 1020 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 1040 0 0 {name=l39 lab=y1}
